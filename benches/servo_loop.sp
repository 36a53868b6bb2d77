* sopra-delay servo_loop: loop gain of the p-side servo by Middlebrook's double injection, code 4
.include ip/apf_pair.sp
.include benches/lib/driver.sp

* macro with the p-side loop opened
* The break needs a node at this level, so the deck carries its own copy of the top-level
* wiring of sopra_delay, with trim_p split into the servo's side and the core's side.
.subckt sopra_delay_open inp inn outp outn d2 d1 d0 en iref vcm vdd vss trim_servo trim_core
Xbias iref en vbp vbn vcm vdd vss bias
Xcore inp inn drain_p drain_n d2 d1 d0 en vbp trim_core trim_n vdd vss apf_pair
Xservo_p inp drain_p trim_servo en vbp vbn vdd vss servo
Xservo_n inn drain_n trim_n en vbp vbn vdd vss servo
Xbuffer_p drain_n outp vbn vdd vss out_buffer
Xbuffer_n drain_p outn vbn vdd vss out_buffer
Xpark_p outp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpark_n outn en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_outp outp vss 8f
Cwire_outn outn vss 8f
.ends sopra_delay_open

Vbench vbench 0 1.8
Xdut inp inn outp outn d2 d1 d0 en iref_pin vcm vdd 0 trim_servo trim_core sopra_delay_open
Xref iref vbench iref_feed
Viref_meter iref iref_pin 0
Xdrv srcp srcn inp inn driver
Cload_p outp 0 150f
Cload_n outn 0 150f

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vd2 d2 0 {vdd}
Vd1 d1 0 0
Vd0 d0 0 0
Ecm cm 0 vcm 0 1
Vsig_p srcp cm 0
Vsig_n srcn cm 0

* injection
* The series source carries no DC, so the loop keeps its own operating point.
Vinject trim_core trim_servo dc 0 ac 1
Iinject 0 trim_servo dc 0 ac 0

.control
ac dec 40 1k 100meg
let voltage_ratio = -v(trim_servo) / v(trim_core)

alter vinject acmag=0
alter iinject acmag=1
ac dec 40 1k 100meg
let current_ratio = -(1 + i(vinject)) / i(vinject)
let tv = ac1.voltage_ratio
let loop = (tv * current_ratio - 1) / (tv + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)

meas ac crossover when loop_db=0 fall=1
meas ac phase_at_crossover find loop_phase at=$&crossover
let crossover_mhz = crossover / 1e6
let phase_margin_deg = 180 + phase_at_crossover
echo "crossover_mhz = $&crossover_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* slope a decade above three times the crossover
let upper = 3 * crossover
let top = 30 * crossover
meas ac gain_upper find loop_db at=$&upper
meas ac gain_top find loop_db at=$&top
let slope_db_per_decade = gain_top - gain_upper
echo "slope_db_per_decade = $&slope_db_per_decade"
meas ac gain_dc find loop_db at=1e3
echo "dc_gain_db = $&gain_dc"
.endc
.end
