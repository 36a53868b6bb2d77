* sopra-delay pair_delay4: low-frequency group delay at code 4 around the drawn pair
* The pair's own configuration lists apf_pair alone, so the rest of the macro comes in here.
.include ip/bias.sp
.include ip/out_buffer.sp
.include ip/servo.sp
.include benches/lib/fixture.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vd2 d2 0 {vdd}
Vd1 d1 0 0
Vd0 d0 0 0

Ecm cm 0 vcm 0 1
Vsig_p srcp cm dc 0 ac 0.5
Vsig_n srcn cm dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
ac dec 100 10meg 3g
let h = (v(outp) - v(outn)) / (v(srcp) - v(srcn))
wrdata ac_code4.txt real(h) imag(h)
.endc
.end
