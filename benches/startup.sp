* sopra-delay startup: supply ramped in 1 us with the wake request held
.include benches/lib/fixture.sp
.include benches/lib/seq.sp

Vdd vdd 0 pwl(0 0 1u {vdd})
Vd2 d2 0 pwl(0 0 1u {vdd})
Vd1 d1 0 0
Vd0 d0 0 0

* The power-on reset holds rst_n low until 50 ns after the supply is good.
Vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Vrst rst_n 0 pwl(0 0 1.05u 0 1.0501u {vdd})
Vwake wake 0 pwl(0 0 1u {vdd})
Xseq clk rst_n wake en ready vdd 0 seq supply={vdd}

Ecm cm 0 vcm 0 1
Vsig_p srcp cm sin(0 25m 1g)
Vsig_n srcn cm sin(0 -25m 1g)

.control
set wr_singlescale
set wr_vecnames
tran 10p 1650n 0 50p
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
let flag = v(ready)
wrdata startup.txt vin vout flag
.endc
.end
