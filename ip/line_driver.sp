* sopra-delay line driver: a section's drains to the next section's inputs, at vcm behind about 50 ohm

.subckt line_driver inp inn outp outn d2 d1 d0 en vcm vbp vbn vdd vss

* bias
* The pair's current is a copy of the core's constant-gm current, so gm times the load
* resistor holds over the res_high_po corners. vbn comes from the reference and would not.
Xbias_feed bias_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.7 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ the core load's density, about 100 uA
Xbias_diode bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* bias_n carries about 4.5 pF of tail and sink gates and would take some 40 ns to charge
* from the feed alone. kick rises with en and lifts it most of the way at once.
Xbias_kick bias_n kick sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ about 2.6 pF, sets bias_n near 0.6 V at en

* gain pair
* The driver inverts from inp to outp. The cascodes keep the pair's Miller capacitance off
* the section's drains.
Xpair_p cas_p inp tail_p vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ about 14 mS at 1.2 mA
Xpair_n cas_n inn tail_n vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ about 14 mS at 1.2 mA
Xcascode_p gain_p vdd cas_p vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as the pair
Xcascode_n gain_n vdd cas_n vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as the pair
Xtail_p tail_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ 12 x bias_diode, 1.2 mA at tt
Xtail_n tail_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ 12 x bias_diode, 1.2 mA at tt
Xload_p load_top gain_p vss sky130_fd_pr__res_high_po_2p85 l=3.2 $ sets the gain at tt
Xload_n load_top gain_n vss sky130_fd_pr__res_high_po_2p85 l=3.2 $ sets the gain at tt
* The bleeds carry part of the pair's current, so that the load's drop leaves room for the
* cascodes at ff_hot and for the loop at ss_cold_rc_low.
Xbleed_p gain_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=76 l=0.35 nf=10 ad=11.02 as=13.22 pd=79.16 ps=95 $ the feed's density, about 0.5 mA
Xbleed_n gain_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=76 l=0.35 nf=10 ad=11.02 as=13.22 pd=79.16 ps=95 $ the feed's density, about 0.5 mA

* peaking
* The degeneration's zero moves with R times C, as the sections' own roll-off does. Codes 0
* to 3 need about 0.7 dB more at 1.5 GHz than codes 4 to 7, so d2 low adds capacitance from
* each source to vss. d1 and d0 are not used.
Xdegen tail_p tail_n vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ set with degen_c on the stage's flatness at tt
Xdegen_c tail_p tail_n sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ set with degen on the stage's flatness at tt
Xlow_code_c_p tail_p low_code_p sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ as degen_c
Xlow_code_c_n tail_n low_code_n sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ as degen_c
Xlow_code_sw_p low_code_p d2_b vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ about 20 ohm on
Xlow_code_sw_n low_code_n d2_b vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ about 20 ohm on
Xlow_code_hold_p low_code_p vss vss sky130_fd_pr__res_high_po_0p35 l=40 $ holds the node with the switch open
Xlow_code_hold_n low_code_n vss vss sky130_fd_pr__res_high_po_0p35 l=40 $ holds the node with the switch open
Xd2_inv_p d2_b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
Xd2_inv_n d2_b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only

* level shift
* The sink's output resistance against the shift resistor, and the gate's capacitance
* against the bypass, form two dividers. The sink is long so that the two stay close, which
* keeps the step between them, and its group delay at 0.1 GHz, small. The sink's current
* follows vbp, so the drop is about the same at every corner.
Xshift_p gain_p shift_p vss sky130_fd_pr__res_high_po_0p69 l=13 $ about 0.7 V
Xshift_n gain_n shift_n vss sky130_fd_pr__res_high_po_0p69 l=13 $ about 0.7 V
Xbypass_p_a gain_p shift_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ the generator's largest, two a side against the gate's 0.2 pF
Xbypass_p_b gain_p shift_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xbypass_n_a gain_n shift_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xbypass_n_b gain_n shift_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xsink_p shift_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as bias_diode, long for its output resistance
Xsink_n shift_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as bias_diode, long for its output resistance

* output followers
* A PMOS follower whose well rides on its source gives vcm back from a gate about 0.8 V
* lower. An NMOS follower would need its gate above vdd.
Xfollower_p vss shift_p outp outp sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ about 18 mS at 1.7 mA
Xfollower_n vss shift_n outn outn sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ about 18 mS at 1.7 mA
Xsource_p outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=816 l=0.7 nf=48 ad=118.3 as=123.2 pd=829.9 ps=864.5 $ the core load's density and length, at the same drain voltage
Xsource_n outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=816 l=0.7 nf=48 ad=118.3 as=123.2 pd=829.9 ps=864.5 $ the core load's density and length, at the same drain voltage

* common-mode loop
* load_top is a virtual ground for the difference, so the top device moves only the
* common mode. It works in triode, as a resistor under the loop's control, and the
* output common mode follows the error amplifier's reference, vcm.
Xtop load_top ctl vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=60 ad=87 as=89.9 pd=617.4 ps=638 $ wide, for the range at ss_cold_rc_low
Xsense_p outp cm_sense vss sky130_fd_pr__res_high_po_0p35 l=21 $ about 20 k, light on the 50 ohm output
Xsense_n outn cm_sense vss sky130_fd_pr__res_high_po_0p35 l=21 $ about 20 k, light on the 50 ohm output
Xerr_sense mirror cm_sense err_tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ long for the loop gain
Xerr_ref ctl vcm err_tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ long for the loop gain
Xerr_tail err_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA
Xmirror_in mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, so the pair keeps its drain voltage at ss_cold
Xmirror_out ctl mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as mirror_in
* The compensation hangs from kick rather than vdd. kick is held at vss in power-down and
* rises with en, so ctl starts near its operating level instead of slewing up from 0 V on
* the error amplifier's 20 uA. Once enabled, kick is vdd through the buffer's PMOS.
Xcompensation ctl kick sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, the dominant pole; its kick sets ctl near 0.9 V at tt

* power-down
* ctl low holds load_top, the gain and shift nodes at vdd with no current, and the outputs
* are pulled to vss, so the next section's inputs carry nothing into its core.
Xen_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
Xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only
Xkick_p kick en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the two kick capacitors in a few ns
Xkick_n kick en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xctl_off ctl en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only
Xpark_p outp en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down only
Xpark_n outn en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down only

.ends line_driver
