* sopra-line wakeup: whole line woken by the co-simulated sequencer, 0.5 GHz sine, read at tap 4
* Run by measure/wakeup_bench.py --line behind the sign-off header and netlist, which also
* sets record_ns and points the sequencer's include at a copy with $ROOT filled in.
.include benches/lib/line_surroundings.sp
.include benches/lib/seq.sp

Vdd vdd 0 {vdd}

* bench clock, power-on reset and wake request
Vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Vwake wake 0 pwl(0 0 50n 0 50.1n {vdd})
Xseq clk rst_n wake en ready vdd 0 seq supply={vdd}

Ecm cm 0 vcm 0 1
Vsig_p srcp cm sin(0 25m 0.5g)
Vsig_n srcn cm sin(0 -25m 0.5g)

.control
set wr_singlescale
set wr_vecnames
save srcp srcn tap4p tap4n ready
+ xdut.xsection1.trim_p xdut.xsection1.trim_n xdut.xsection2.trim_p xdut.xsection2.trim_n
+ xdut.xsection3.trim_p xdut.xsection3.trim_n xdut.xsection4.trim_p xdut.xsection4.trim_n
tran 20p {$record_ns}n 0 20p
let vin = v(srcp) - v(srcn)
let vout = v(tap4p) - v(tap4n)
let flag = v(ready)
wrdata wake.txt vin vout flag

* trim gates at the end, for the AC run's operating point
let last = length(time) - 1
foreach s 1 2 3 4
  let trim_p = v(xdut.xsection{$s}.trim_p)[last]
  let trim_n = v(xdut.xsection{$s}.trim_n)[last]
  echo "wake_end_section{$s} trim_p $&trim_p trim_n $&trim_n"
end
.endc
