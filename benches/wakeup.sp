* sopra-delay wakeup: whole macro woken by the co-simulated sequencer, 1 GHz sine
.include benches/lib/fixture.sp
.include benches/lib/seq.sp

Vdd vdd 0 {vdd}
Vd2 d2 0 {vdd}
Vd1 d1 0 0
Vd0 d0 0 0

* bench clock, power-on reset and wake request
Vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Vwake wake 0 pwl(0 0 50n 0 50.1n {vdd})
Xseq clk rst_n wake en ready vdd 0 seq supply={vdd}

Ecm cm 0 vcm 0 1
Vsig_p srcp cm sin(0 25m 1g)
Vsig_n srcn cm sin(0 -25m 1g)

.control
set wr_singlescale
set wr_vecnames
tran 10p 600n 0 10p
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
let flag = v(ready)
wrdata wake.txt vin vout flag
.endc
.end
