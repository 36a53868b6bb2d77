* sopra-delay line driver: a section's drains to the next section's inputs, at vcm behind about 50 ohm

* The inputs sit at vcm, so a follower alone cannot give vcm back. We take gain in an NMOS
* pair whose loads hang from a shared node, drop the level through a resistor that a MIM
* bypasses, and drive the next section from PMOS followers whose wells ride on their sources.
* The follower's source then sits one VSG above its gate, and a common-mode loop moves the
* shared load node until the output common mode equals vcm. The stage inverts (inp to outp).
* The code pins are not used.

.subckt line_driver inp inn outp outn d2 d1 d0 en vcm vbp vbn vdd vss

* gain pair
* The cascodes keep the pair's Miller capacitance off the section's drains.
Xpair_p cas_p inp tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ about 16 mS at 1.2 mA
Xpair_n cas_n inn tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ about 16 mS at 1.2 mA
Xcascode_p gain_p vdd cas_p vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as the pair
Xcascode_n gain_n vdd cas_n vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as the pair
Xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ 2.4 mA at the 10 uA/um of vbn
Xload_p load_top gain_p vss sky130_fd_pr__res_high_po_2p85 l=1.1 $ sets the gain at tt
Xload_n load_top gain_n vss sky130_fd_pr__res_high_po_2p85 l=1.1 $ sets the gain at tt

* level shift
* The sink's output resistance against the shift resistor, and the gate's capacitance
* against the bypass, form two dividers. The sink is long so that the two stay close, which
* keeps the step between them, and its group delay at 0.1 GHz, small.
Xshift_p gain_p shift_p vss sky130_fd_pr__res_high_po_0p69 l=8 $ about 0.9 V at tt
Xshift_n gain_n shift_n vss sky130_fd_pr__res_high_po_0p69 l=8 $ about 0.9 V at tt
Xbypass_p_a gain_p shift_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xbypass_p_b gain_p shift_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xbypass_n_a gain_n shift_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xbypass_n_b gain_n shift_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xsink_p shift_p vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ about 150 uA, long for its output resistance
Xsink_n shift_n vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ about 150 uA, long for its output resistance

* output followers
Xfollower_p vss shift_p outp outp sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ 1/gm near 50 ohm at 1.7 mA
Xfollower_n vss shift_n outn outn sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ 1/gm near 50 ohm at 1.7 mA
Xsource_p outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=816 l=0.7 nf=48 ad=118.3 as=123.2 pd=829.9 ps=864.5 $ the core load's density and length, at the same drain voltage
Xsource_n outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=816 l=0.7 nf=48 ad=118.3 as=123.2 pd=829.9 ps=864.5 $ the core load's density and length, at the same drain voltage

* common-mode loop
* load_top is a virtual ground for the difference, so the top device moves only the
* common mode. It works in triode, as a resistor under the loop's control.
Xtop load_top ctl vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ about 0.15 V at 2.4 mA at tt
Xsense_p outp cm_sense vss sky130_fd_pr__res_high_po_0p35 l=21 $ about 20 k, light on the 50 ohm output
Xsense_n outn cm_sense vss sky130_fd_pr__res_high_po_0p35 l=21 $ about 20 k, light on the 50 ohm output
Xerr_sense mirror cm_sense err_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xerr_ref ctl vcm err_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xerr_tail err_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA
Xmirror_in mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xmirror_out ctl mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* power-down
* ctl low holds load_top, the gain and shift nodes at vdd with no current, and the outputs
* are pulled to vss, so the next section's inputs carry nothing into its core.
Xen_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
Xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only
Xctl_off ctl en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only
Xpark_p outp en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down only
Xpark_n outn en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down only

.ends line_driver
