* seq: sopra_seq co-simulated in Icarus, outputs buffered by CMOS inverters on vdd

* Icarus image, built by make cosim
* The model stays outside the subcircuit because ngspice lowercases model strings
* inside one, which breaks a path with capitals. The sign-off tool replaces $ROOT
* with the project root, and plain ngspice does not, so scratch runs substitute it first.
.model sequencer_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sopra_seq.vvp"] delay=300p

.subckt seq clk rst_n wake en ready vdd vss supply=1.8

* inputs to logic
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(wake vss)] [clk_logic rst_n_logic wake_logic] input_bridge
.model input_bridge adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=50p fall_delay=50p

* sequencer
asequencer [clk_logic rst_n_logic wake_logic] [en_logic ready_logic] sequencer_image

* logic to analog
aoutputs [en_logic ready_logic] [en_drive ready_drive] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={supply} out_undef={supply/2}
+ t_rise=100p t_fall=100p input_load=1f

* output drivers
* The bridges swing a fixed 0 to supply, so two inverters on vdd give en and ready
* that follow the real supply while it ramps.
xen_first_n en_bar en_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, bridge load only
xen_first_p en_bar en_drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for mobility
xen_last_n en en_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives en gates, 100 ps edges
xen_last_p en en_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice n for mobility
xready_first_n ready_bar ready_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, bridge load only
xready_first_p ready_bar ready_drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for mobility
xready_last_n ready ready_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bench flag, light load
xready_last_p ready ready_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice n for mobility

.ends seq
