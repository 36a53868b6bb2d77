* sopra-delay compression under a continuous sine: gain once the servo has settled, code 4
.include benches/lib/fixture.sp

.param amp_mv=20
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vd2 d2 0 {vdd}
Vd1 d1 0 0
Vd0 d0 0 0

Ecm cm 0 vcm 0 1
Vsig_p srcp cm dc 0 sin(0 {amp_mv*0.5m} 500meg)
Vsig_n srcn cm dc 0 sin(0 {-amp_mv*0.5m} 500meg)

.control
set wr_singlescale
set wr_vecnames
* The servo answers a large sine by moving both trims, which lowers the gain further. Its common
* loop settles within about 300 ns, so each record runs to 500 ns and the post fits the last 200.
foreach mv 20 100 150 200 250
  alterparam amp_mv=$mv
  reset
  tran 5p 500n 0 10p
  let emf = v(srcp) - v(srcn)
  let out = v(outp) - v(outn)
  let trim_p = v(xdut.trim_p)
  let trim_n = v(xdut.trim_n)
  wrdata compression_{$mv}mv.txt emf out trim_p trim_n
end
.endc
.end
