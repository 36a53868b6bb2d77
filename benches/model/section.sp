* sopra-delay model bench: section and macro transfer at the eight codes, supply steps, power-down
.include benches/lib/surroundings.sp

.param code=4 supply_step=0 enable=1
Vdd vdd 0 {vdd + supply_step}
Ven en 0 {enable * (vdd + supply_step)}
Vd2 d2 0 {vdd*floor(code/4)}
Vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd0 d0 0 {vdd*(code-2*floor(code/2))}

* The driving stage holds its operating common mode through power-down, as in the power
* bench, so cm is vcm while enabled and the enabled vcm, held, in power-down.
Ecm cm held_cm vcm 0 {enable}
Vheld held_cm 0 dc 0
Vsig_p srcp cm dc 0 ac 0.5
Vsig_n srcn cm dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames

* operating point that the bank runs at, p half, code 4
op
let port_v = v(xdut.xcore.port_p)
let vbp_v = v(xdut.vbp)
let trim_v = v(xdut.trim_p)
echo "operating_point port_v $&port_v vbp_v $&vbp_v trim_v $&trim_v"
let vcm_enabled = v(vcm)

* codes
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  ac dec 50 10meg 3g
  let source = v(srcp) - v(srcn)
  let h_out = (v(outp) - v(outn)) / source
  let h_section = (v(xdut.drain_p) - v(xdut.drain_n)) / (v(inp) - v(inn))
  wrdata section_code{$k}.txt real(h_out) imag(h_out) real(h_section) imag(h_section)
end

* supply steps at code 4
* measure/model_bench.py sets supply_low and supply_high, 30 mV each way and inside the
* specified supply range.
alterparam code=4
alterparam supply_step=$supply_low
reset
ac dec 50 10meg 3g
let h_out = (v(outp) - v(outn)) / (v(srcp) - v(srcn))
wrdata supply_low.txt real(h_out) imag(h_out)
alterparam supply_step=$supply_high
reset
ac dec 50 10meg 3g
let h_out = (v(outp) - v(outn)) / (v(srcp) - v(srcn))
wrdata supply_high.txt real(h_out) imag(h_out)

* power-down at code 4
alterparam supply_step=0
alterparam enable=0
reset
alter @vheld[dc] = op1.vcm_enabled
ac dec 50 10meg 3g
let h_out = (v(outp) - v(outn)) / (v(srcp) - v(srcn))
wrdata powerdown.txt real(h_out) imag(h_out)
.endc
