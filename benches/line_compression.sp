* sopra-line compression: gain of a 0.5 GHz sine at tap 4 against its amplitude, code 4 in every section
.include benches/lib/line_surroundings.sp

.param amp_mv=20
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

Ecm cm 0 vcm 0 1
Vsig_p srcp cm dc 0 sin(0 {amp_mv*0.5m} 500meg)
Vsig_n srcn cm dc 0 sin(0 {-amp_mv*0.5m} 500meg)

.control
set wr_singlescale
set wr_vecnames
foreach mv 20 50 100 150 200 250 300 400 600
  alterparam amp_mv=$mv
  reset
  tran 5p 24n 0 10p
  let emf = v(srcp) - v(srcn)
  let out = v(tap4p) - v(tap4n)
  let trim1_p = v(xdut.xsection1.trim_p)
  let trim1_n = v(xdut.xsection1.trim_n)
  let trim4_p = v(xdut.xsection4.trim_p)
  let trim4_n = v(xdut.xsection4.trim_n)
  wrdata compression_{$mv}mv.txt emf out trim1_p trim1_n trim4_p trim4_n
end
.endc
.end
