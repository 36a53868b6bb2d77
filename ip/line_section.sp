* sopra-line section: the drawn pair with its servo, two tap buffers and their parks

.subckt line_section inp inn tapp tapn drain_p drain_n d2 d1 d0 en vbp vbn vdd vss

Xcore inp inn drain_p drain_n d2 d1 d0 en vbp trim_p trim_n vdd vss apf_pair
Xservo inp inn drain_p drain_n trim_p trim_n en vbp vbn vdd vss servo

* tap buffers
* The section inverts at low frequency, so each half drives the opposite tap pin, as in
* the macro.
Xbuffer_p drain_n tapp vbn vdd vss out_buffer
Xbuffer_n drain_p tapn vbn vdd vss out_buffer

* tap park
Xpark_p tapp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only has to win against leakage
Xpark_n tapn en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only has to win against leakage

* wires inside the section
* The macro's floorplan wires (make floorplan), since a section is laid out as the macro is.
Cwire_drain_p drain_p vss 16.8f $ 335 um, core to servo and buffer_n
Cwire_drain_n drain_n vss 15.6f $ 313 um, core to servo and buffer_p
Cwire_inp inp vss 13.1f $ 262 um, core to servo
Cwire_inn inn vss 13.1f $ 262 um, core to servo
Cwire_tapp tapp vss 8f $ about 160 um, buffer to the tap pin
Cwire_tapn tapn vss 8f $ about 160 um, buffer to the tap pin
Cwire_trim_p trim_p vss 5.9f $ 119 um, servo to core
Cwire_trim_n trim_n vss 5.9f $ 118 um, servo to core

.ends line_section
