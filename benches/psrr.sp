* sopra-delay psrr: differential gain over supply-to-differential gain, code 4
.include ip/apf_pair.sp
.include ip/sopra_delay.sp
.include benches/lib/driver.sp

Vdd vdd 0 dc {vdd} ac 0
Vbench vbench 0 1.8
Ven en 0 {vdd}
Vd2 d2 0 {vdd}
Vd1 d1 0 0
Vd0 d0 0 0

Xdut inp inn outp outn d2 d1 d0 en iref vcm vdd 0 sopra_delay
Xref iref vbench iref_feed

* The driver's common mode follows vcm, so supply ripple reaches the inputs as the
* driving stage would pass it on.
Ecm cm 0 vcm 0 1
Vsig_p srcp cm dc 0 ac 0.5
Vsig_n srcn cm dc 0 ac 0.5 180
Xdrv srcp srcn inp inn driver
Cload_p outp 0 150f
Cload_n outn 0 150f

.control
ac dec 20 1meg 100meg
let signal_gain = mag((v(outp) - v(outn)) / (v(srcp) - v(srcn)))
alter vsig_p acmag=0
alter vsig_n acmag=0
alter vdd acmag=1
ac dec 20 1meg 100meg
let supply_gain = mag(v(outp) - v(outn))
let rejection = db(ac1.signal_gain / supply_gain)
let psrr_min_db = vecmin(rejection)
echo "psrr_min_db = $&psrr_min_db"
.endc
.end
