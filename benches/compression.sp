* sopra-delay compression: gain of a 0.5 GHz sine against its amplitude, code 4
.include benches/lib/fixture.sp

.param amp_mv=20
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vd2 d2 0 {vdd}
Vd1 d1 0 0
Vd0 d0 0 0

* differential EMF of amp_mv peak about the replica common mode
Ecm cm 0 vcm 0 1
Vsig_p srcp cm dc 0 sin(0 {amp_mv*0.5m} 500meg)
Vsig_n srcn cm dc 0 sin(0 {-amp_mv*0.5m} 500meg)

.control
set wr_singlescale
set wr_vecnames
* Each record starts from the enabled operating point, where the servo has settled.
foreach mv 20 100 200 250 300 350 400 600 1000
  alterparam amp_mv=$mv
  reset
  tran 5p 24n 0 10p
  let emf = v(srcp) - v(srcn)
  let out = v(outp) - v(outn)
  let trim_p = v(xdut.trim_p)
  let trim_n = v(xdut.trim_n)
  wrdata compression_{$mv}mv.txt emf out trim_p trim_n
end
.endc
.end
