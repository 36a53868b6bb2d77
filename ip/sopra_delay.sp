* sopra-delay macro: bias, all-pass pair, servo and output buffers

.subckt sopra_delay inp inn outp outn d2 d1 d0 en iref vcm vdd vss

Xbias iref en vbp vbn vcm vdd vss bias
Xcore inp inn drain_p drain_n d2 d1 d0 en vbp trim_p trim_n vdd vss apf_pair

Xservo inp inn drain_p drain_n trim_p trim_n en vbp vbn vdd vss servo

* buffers
* The section inverts at low frequency, so each half drives the opposite pin.
Xbuffer_p drain_n outp vbn vdd vss out_buffer
Xbuffer_n drain_p outn vbn vdd vss out_buffer

* output park
* In power-down the followers' gates still sit at the driver's common mode through R1,
* and at ff_hot they leaked 5.6 uA each from vdd. Pulling the outputs to vdd turns the
* followers fully off.
Xpark_p outp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only has to win against leakage
Xpark_n outn en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only has to win against leakage

* wires between the blocks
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
Cwire_trim_p trim_p vss 5.9f $ 119 um, servo to core
Cwire_trim_n trim_n vss 5.9f $ 118 um, servo to core

.ends sopra_delay
