* sopra-line noise: noise figure at tap 1 and tap 4 against the 100 ohm source, code 4 in every section
.include benches/lib/line_surroundings.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

Ecm cm 0 vcm 0 1
Vsig_p srcp cm dc 0 ac 0.5
Vsig_n srcn cm dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames

* Every device's share is kept, as in the macro's noise bench. Each run leaves a spectrum plot
* and an integrated one, so the second spectrum is noise3.
noise v(tap1p, tap1n) vsig_p lin 15 100meg 1.5g 1
setplot noise1
wrdata noise_tap1.txt all
noise v(tap4p, tap4n) vsig_p lin 15 100meg 1.5g 1
setplot noise3
wrdata noise_tap4.txt all
.endc
.end
