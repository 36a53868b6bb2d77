* sopra-delay wakeup: whole macro woken by the co-simulated sequencer, 1 GHz sine
* Run by measure/wakeup_bench.py behind the sign-off header and netlist, which also sets
* record_ns and points the sequencer's include at a copy with $ROOT filled in.
.include benches/lib/surroundings.sp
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
save srcp srcn outp outn ready xdut.trim_p xdut.trim_n
tran 10p {$record_ns}n 0 10p
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
let flag = v(ready)
wrdata wake.txt vin vout flag

* trim gates at the end, for the AC run's operating point
let last = length(time) - 1
let trim_p = v(xdut.trim_p)[last]
let trim_n = v(xdut.trim_n)[last]
echo "wake_end trim_p $&trim_p trim_n $&trim_n"
.endc
