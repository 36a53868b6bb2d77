* sopra-delay delay4: low-frequency group delay at code 4, for mismatch samples
.include ip/apf_pair.sp
.include ip/sopra_delay.sp
.include benches/lib/driver.sp

Vdd vdd 0 {vdd}
Vbench vbench 0 1.8
Ven en 0 {vdd}
Vd2 d2 0 {vdd}
Vd1 d1 0 0
Vd0 d0 0 0

Xdut inp inn outp outn d2 d1 d0 en iref vcm vdd 0 sopra_delay
Xref iref vbench iref_feed

Ecm cm 0 vcm 0 1
Vsig_p srcp cm dc 0 ac 0.5
Vsig_n srcn cm dc 0 ac 0.5 180
Xdrv srcp srcn inp inn driver
Cload_p outp 0 150f
Cload_n outn 0 150f

.control
set wr_singlescale
set wr_vecnames
ac dec 100 10meg 3g
let h = (v(outp) - v(outn)) / (v(srcp) - v(srcn))
wrdata ac_code4.txt real(h) imag(h)
.endc
.end
