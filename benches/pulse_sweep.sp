* sopra-delay pulse_sweep: the pulse bench's monocycle at each of the eight codes
.include benches/lib/fixture.sp

* Each code gets its own short transient from the operating point, with en held high as
* in the ac bench, so the delays are the settled ones. The pulse bench pulses while the
* servos are still settling after wake, and reads 1 to 4 ps off these at codes 4, 0 and 7.
.param code=4
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vd2 d2 0 {vdd*floor(code/4)}
Vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd0 d0 0 {vdd*(code-2*floor(code/2))}

* monocycle at 10 ns, in a 20 ns record like each window of the pulse bench
.param sigma=200p
.func mono(t0) {41.2m*((time-t0)/sigma)*exp(-0.5*((time-t0)/sigma)^2)}
Ecm cm 0 vcm 0 1
Bsig_p srcp cm v = mono(10n)
Bsig_n srcn cm v = -mono(10n)

.control
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  tran 5p 20n 0 5p
  let vin = v(srcp) - v(srcn)
  let vout = v(outp) - v(outn)
  linearize vin vout
  wrdata pulse_code{$k}.txt vin vout
end
.endc
.end
