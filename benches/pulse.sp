* sopra-delay pulse: woken by the sequencer, then a Gaussian monocycle at codes 4, 0 and 7
.include benches/lib/fixture.sp
.include benches/lib/seq.sp

Vdd vdd 0 {vdd}

* code 4 until 320 ns, code 0 until 420 ns, then code 7
* One transient carries all three codes, because a reset restarts the co-simulator
* and Icarus cannot be loaded twice in one ngspice process.
Vd2 d2 0 pwl(0 {vdd} 320n {vdd} 320.1n 0 420n 0 420.1n {vdd})
Vd1 d1 0 pwl(0 0 420n 0 420.1n {vdd})
Vd0 d0 0 pwl(0 0 420n 0 420.1n {vdd})

Vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Vwake wake 0 pwl(0 0 50n 0 50.1n {vdd})
Xseq clk rst_n wake en ready vdd 0 seq supply={vdd}

* monocycles
* First derivative of a Gaussian with sigma 200 ps and a 50 mV differential peak, at 300,
* 400 and 500 ns, well after ready. Its energy sits between 0.1 and 1.5 GHz.
.param sigma=200p
.func mono(t0) {41.2m*((time-t0)/sigma)*exp(-0.5*((time-t0)/sigma)^2)}
Ecm cm 0 vcm 0 1
Bsig_p srcp cm v = mono(300n) + mono(400n) + mono(500n)
Bsig_n srcn cm v = -(mono(300n) + mono(400n) + mono(500n))

.control
set wr_singlescale
set wr_vecnames
tran 5p 520n 290n 5p
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
linearize vin vout
set record = $curplot

* one 20 ns window round each pulse, on the 5 ps grid from 290 ns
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
