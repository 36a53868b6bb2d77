* sopra-delay model bench: delay and gain settling after en at code 4, 0.1 GHz sine
.include benches/lib/surroundings.sp

Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 20n 0 20.1n {vdd})
Vd2 d2 0 {vdd}
Vd1 d1 0 0
Vd0 d0 0 0

Ecm cm 0 vcm 0 1
Vsig_p srcp cm sin(0 25m 100meg)
Vsig_n srcn cm sin(0 -25m 100meg)

.control
set wr_singlescale
set wr_vecnames
tran 50p 420n 0 50p
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
let enable = v(en)
wrdata wake.txt vin vout enable
.endc
