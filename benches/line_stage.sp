* sopra-delay line stage: section, line driver, section, with a tap after each
.include benches/lib/stage.sp

.param code=4
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vd2 d2 0 {vdd*floor(code/4)}
Vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd0 d0 0 {vdd*(code-2*floor(code/2))}
Vdriver_cm vcm_driver vcm 0

* source around the replica common mode
Ecm cm 0 vcm 0 1
Vsig_p srcp cm dc 0 ac 0.5
Vsig_n srcn cm dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
op
let driver_ma = -1000 * i(vdd_driver)
let out_cm_mv = 1000 * ((v(in2_p) + v(in2_n)) / 2 - v(vcm))
let in_cm_mv = 1000 * ((v(drain1_p) + v(drain1_n)) / 2 - v(vcm))
let vcm_v = v(vcm)
echo "driver_ma = $&driver_ma"
echo "out_cm_mv = $&out_cm_mv"
echo "in_cm_mv = $&in_cm_mv"
echo "vcm_v = $&vcm_v"
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  ac dec 100 10meg 3g
  let h1 = (v(tap1_p) - v(tap1_n)) / (v(srcp) - v(srcn))
  let h2 = (v(tap2_p) - v(tap2_n)) / (v(srcp) - v(srcn))
  wrdata tap1_code{$k}.txt real(h1) imag(h1)
  wrdata tap2_code{$k}.txt real(h2) imag(h2)
end
.endc
.end
