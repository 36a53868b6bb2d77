* sopra-delay servo_drawn_loop: the servo's two loops at code 4, for the drawn servo's own configuration
* The servo's configuration lists servo alone, so the blocks around it come in here from
* their schematics. The loops are measured as in the macro's servo_loop bench.
.include ip/bias.sp
.include ip/apf_pair.sp
.include ip/apf_half.sp
.include ip/active_inductor.sp
.include ip/out_buffer.sp
.include benches/lib/driver.sp

* macro with both trim gates opened
* The break needs nodes at this level, so the deck carries its own copy of the top-level
* wiring of sopra_delay, with each trim gate split into the servo's side and the core's side.
.subckt sopra_delay_open inp inn outp outn d2 d1 d0 en iref vcm vdd vss
+ servo_p core_p servo_n core_n
Xbias iref en vbp vbn vcm vdd vss bias
Xcore inp inn drain_p drain_n d2 d1 d0 en vbp core_p core_n vdd vss apf_pair
Xservo inp inn drain_p drain_n servo_p servo_n en vbp vbn vdd vss servo
Xbuffer_p drain_n outp vbn vdd vss out_buffer
Xbuffer_n drain_p outn vbn vdd vss out_buffer
Xpark_p outp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpark_n outn en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wires between the blocks, as in the macro
* Lengths are the floorplan's (make floorplan), pin to pin, at the 0.05 fF/um that the core's
* own tracks extract to. The blocks' own wiring is in their extractions.
Cwire_vbp vbp vss 20f $ 404 um, bias to core and servo
Cwire_vbn vbn vss 30.5f $ 610 um, bias to servo and both buffers
Cwire_drain_p drain_p vss 16.8f $ 335 um, core to servo and buffer_n
Cwire_drain_n drain_n vss 15.6f $ 313 um, core to servo and buffer_p
Cwire_inp inp vss 13.1f $ 262 um, core to servo
Cwire_inn inn vss 13.1f $ 262 um, core to servo
Cwire_outp outp vss 8f $ about 160 um, buffer to the macro's pin
Cwire_outn outn vss 8f $ about 160 um, buffer to the macro's pin
Cwire_trim_p core_p vss 5.9f $ 119 um, servo to core
Cwire_trim_n core_n vss 5.9f $ 118 um, servo to core
.ends sopra_delay_open

Vbench vbench 0 1.8
Xdut inp inn outp outn d2 d1 d0 en iref_pin vcm vdd 0 servo_p core_p servo_n core_n sopra_delay_open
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
Ecm cm_driver 0 vcm 0 1
Vshift cm cm_driver dc 0
Vsig_p srcp cm 0
Vsig_n srcn cm 0

* injection
* The series sources carry no DC, so the loops keep their own operating point. Both gates
* are driven alike for the common loop and in opposition for the difference loop, and the
* ratios are read on the p side.
Vinject_p core_p servo_p dc 0 ac 1
Vinject_n core_n servo_n dc 0 ac 1
Iinject_p 0 servo_p dc 0 ac 0
Iinject_n 0 servo_n dc 0 ac 0

.control
foreach k 0 1
  set mode = cm
  if $k = 1
    set mode = dm
    alter vinject_n acphase=180
    alter iinject_n acphase=180
  end

  * voltage injection
  alter vinject_p acmag=1
  alter vinject_n acmag=1
  alter iinject_p acmag=0
  alter iinject_n acmag=0
  ac dec 40 1k 300meg
  let voltage_ratio = -v(servo_p) / v(core_p)
  set voltage_plot = $curplot

  * current injection
  alter vinject_p acmag=0
  alter vinject_n acmag=0
  alter iinject_p acmag=1
  alter iinject_n acmag=1
  ac dec 40 1k 300meg
  let current_ratio = -(1 + i(vinject_p)) / i(vinject_p)
  let tv = {$voltage_plot}.voltage_ratio
  let loop = (tv * current_ratio - 1) / (tv + current_ratio + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)

  meas ac crossover when loop_db=0 fall=1
  meas ac phase_at_crossover find loop_phase at=$&crossover
  let crossover_mhz = crossover / 1e6
  let phase_margin_deg = 180 + phase_at_crossover
  echo "{$mode}_crossover_mhz = $&crossover_mhz"
  echo "{$mode}_phase_margin_deg = $&phase_margin_deg"

  * slope a decade above three times the crossover
  let upper = 3 * crossover
  let top = 30 * crossover
  meas ac gain_upper find loop_db at=$&upper
  meas ac gain_top find loop_db at=$&top
  let slope_db_per_decade = gain_top - gain_upper
  echo "{$mode}_slope_db_per_decade = $&slope_db_per_decade"
  meas ac gain_dc find loop_db at=1e3
  echo "{$mode}_dc_gain_db = $&gain_dc"
end

.endc
.end
