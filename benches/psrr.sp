* sopra-delay psrr: differential gain over supply-to-differential gain, code 4
.include benches/lib/fixture.sp

Vdd vdd 0 dc {vdd} ac 0
Ven en 0 {vdd}
Vd2 d2 0 {vdd}
Vd1 d1 0 0
Vd0 d0 0 0

* The driver's common mode follows vcm, so supply ripple reaches the inputs as the
* driving stage would pass it on.
Ecm cm 0 vcm 0 1
Vsig_p srcp cm dc 0 ac 0.5
Vsig_n srcn cm dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 100meg
let signal_gain = mag((v(outp) - v(outn)) / (v(srcp) - v(srcn)))
alter vsig_p acmag=0
alter vsig_n acmag=0
alter vdd acmag=1
ac dec 20 1meg 100meg
let supply_gain = mag(v(outp) - v(outn))
let rejection = db(ac1.signal_gain / supply_gain)
let psrr_min_db = vecmin(rejection)
wrdata psrr.txt rejection
echo "psrr_min_db = $&psrr_min_db"
.endc
.end
