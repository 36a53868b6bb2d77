* sopra-delay pulse: woken by the sequencer, then a Gaussian monocycle at codes 4, 0 and 7
.include benches/lib/fixture.sp
.include benches/lib/seq.sp

Vdd vdd 0 {vdd}

* code 4 until 420 ns, code 0 until 520 ns, then code 7
* One transient carries all three codes, because a reset restarts the co-simulator
* and Icarus cannot be loaded twice in one ngspice process.
Vd2 d2 0 pwl(0 {vdd} 420n {vdd} 420.1n 0 520n 0 520.1n {vdd})
Vd1 d1 0 pwl(0 0 520n 0 520.1n {vdd})
Vd0 d0 0 pwl(0 0 520n 0 520.1n {vdd})

Vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Vwake wake 0 pwl(0 0 50n 0 50.1n {vdd})
Xseq clk rst_n wake en ready vdd 0 seq supply={vdd}

* monocycles
* First derivative of a Gaussian with sigma 200 ps and a 50 mV differential peak, at 400,
* 500 and 600 ns. Its energy sits between 0.1 and 1.5 GHz. The first pulse comes after
* ready at any settle count up to 30 (ready about 375 ns after t=0).
.param sigma=200p
.func mono(t0) {41.2m*((time-t0)/sigma)*exp(-0.5*((time-t0)/sigma)^2)}
Ecm cm 0 vcm 0 1
Bsig_p srcp cm v = mono(400n) + mono(500n) + mono(600n)
Bsig_n srcn cm v = -(mono(400n) + mono(500n) + mono(600n))

.control
set wr_singlescale
set wr_vecnames
* The max step is 10 ps because ngspice's smallest step is 1e-11 of it. At 5 ps that falls
* under the spacing of doubles after about 240 ns and stops the run at ready's edge. linearize
* still gives the 5 ps grid (tran's first argument) that the windows count in.
tran 5p 620n 390n 10p
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
linearize vin vout
set record = $curplot

* one 20 ns window round each pulse, on the 5 ps grid from 390 ns
let window = 0
foreach code 4 0 7
  let first = 20000 * window
  let last = first + 4000
  let window = window + 1
  set first = $&first
  set last = $&last
  setplot new
  let time = {$record}.time[$first,$last]
  let vin = {$record}.vin[$first,$last]
  let vout = {$record}.vout[$first,$last]
  setscale time
  wrdata pulse_code{$code}.txt vin vout
  setplot $record
end
.endc
.end
