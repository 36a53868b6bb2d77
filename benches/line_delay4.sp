* sopra-line delay4: tap-4 delay near 0.1 GHz at code 4, for mismatch samples
.include benches/lib/line_surroundings.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

Ecm cm 0 vcm 0 1
Vsig_p srcp cm dc 0 ac 0.5
Vsig_n srcn cm dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
ac lin 21 90meg 110meg
let h4 = (v(tap4p) - v(tap4n)) / (v(srcp) - v(srcn))
wrdata delay4_tap4.txt real(h4) imag(h4)
.endc
.end
