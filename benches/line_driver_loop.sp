* sopra-delay line_driver_loop: the driver's common-mode loop at code 4, and its start from power-down
.include benches/lib/stage.sp

Vdd vdd 0 {vdd}
* en is high at the operating point and rises at 20 ns in the transient
Ven en 0 dc {vdd} pwl(0 0 20n 0 21n {vdd})
Vd2 d2 0 {vdd}
Vd1 d1 0 0
Vd0 d0 0 0

Ecm cm 0 vcm 0 1
Vsig_p srcp cm 0
Vsig_n srcn cm 0

* injection
* The loop is inside the block, so it is read from outside: a source in series with the
* driver's vcm pin moves the error amplifier's reference, and the output common mode answers
* with T / (1 + T), since the sense sees the output at unity. The sense resistors' pole sits
* near 1 GHz, far above the crossover, so the reference and the sense paths match there.
Vinject vcm_driver vcm dc 0 ac 1

.control
* loop gain at the enabled operating point
op
let out_cm_mv = 1000 * ((v(in2_p) + v(in2_n)) / 2 - v(vcm))
echo "out_cm_mv = $&out_cm_mv"
ac dec 40 100k 3g
let closed = (v(in2_p) + v(in2_n)) / 2 / v(vcm_driver, vcm)
let loop = closed / (1 - closed)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac margin find loop_phase at=crossover
meas ac dc_gain find loop_db at=100k
let crossover_mhz = crossover / 1e6
let phase_margin_deg = 180 + margin
echo "crossover_mhz = $&crossover_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "dc_loop_gain_db = $&dc_gain"

* start from power-down
* en is low for the first 20 ns, which gives the driver's power-down current as well.
tran 20p 400n
let out_cm = (v(in2_p) + v(in2_n)) / 2
let error_mv = 1000 * (out_cm - v(vcm))
meas tran error_end avg error_mv from=350n to=400n
let band = abs(error_mv - error_end)
meas tran last_out when band=2 cross=last
meas tran driver_end avg i(vdd_driver) from=350n to=400n
meas tran driver_off avg i(vdd_driver) from=5n to=19n
let settle_ns = 1e9 * last_out - 21
let driver_ma = -1000 * driver_end
let driver_pd_ua = -1e6 * driver_off
echo "settle_ns = $&settle_ns"
echo "error_end_mv = $&error_end"
echo "driver_ma = $&driver_ma"
echo "driver_pd_ua = $&driver_pd_ua"
.endc
.end
