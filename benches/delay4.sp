* sopra-delay delay4: low-frequency group delay at code 4, for mismatch samples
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
op
let cell_drop_mv = 1000 * v(xdut.xbias.cell_source)
echo "cell_drop_mv = $&cell_drop_mv"

set wr_singlescale
set wr_vecnames
ac dec 100 10meg 3g
let h = (v(outp) - v(outn)) / (v(srcp) - v(srcn))
wrdata ac_code4.txt real(h) imag(h)
.endc
.end
