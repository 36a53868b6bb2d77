* sopra-delay servo: holds the DC across R1 at zero through the half's trim source

.subckt servo in drain trim en vbp vbn vdd vss

* sense low-pass
* The sense carries more than the source signal, so both sides are filtered before the
* integrator. Two RC sections put the loop's second and third poles near 1 and 7 MHz, so
* the drift that a differential step starts grows as t^3 and stays under 0.3% in the step
* row's window.
Xfilter_in in in_m vss sky130_fd_pr__res_high_po_0p35 l=74.4 $ 70 k
Xfilter_drain drain drain_m vss sky130_fd_pr__res_high_po_0p35 l=74.4 $ 70 k
Xcap_in_m vss in_m vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.85 pF, inverted at the input level
Xcap_drain_m vss drain_m vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xfilter_in_f in_m in_f vss sky130_fd_pr__res_high_po_0p35 l=74.4 $ 70 k
Xfilter_drain_f drain_m drain_f vss sky130_fd_pr__res_high_po_0p35 l=74.4 $ 70 k
Xcap_in vss in_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.85 pF
Xcap_drain vss drain_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair
Xpair_in fold_a in_f tail vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ weak inversion, large for offset
Xpair_drain fold_b drain_f tail vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 3 uA

* folded cascode
* The input sits within 0.3 V of vdd at ss_cold, which leaves no room for a PMOS mirror
* under the pair, so the pair folds into PMOS cascodes. Their gate sits one cascode VSG
* under a drop of about 0.4 V from vdd, which keeps the sources saturated at every corner.
Xsource_a fold_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4.7 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ about 5 uA on vbp, above the whole tail
Xsource_b fold_b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4.7 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ about 5 uA on vbp
Xcascode_a mirror cascode_gate fold_a vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low density, VSG under that of cascode_diode
Xcascode_b trim cascode_gate fold_b vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xmirror_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong inversion, low gm for offset
Xmirror_out trim mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcascode_drop vdd cascode_top vss sky130_fd_pr__res_high_po_0p35 l=139.2 $ 130 k, about 0.4 V
Xcascode_diode cascode_gate cascode_gate cascode_top vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcascode_sink cascode_gate vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the tail

* integrator
* The capacitor returns to vdd, so the trim gate follows vdd above the loop's crossover.
Xintegrator vdd trim vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=20 nf=8 ad=6.09 as=7.612 pd=44.32 ps=55.4 $ about 7 pF, inverted at the trim level

* preset
* The trim gate is held on vbp in power-down and for about 110 ns after en rises, which
* covers vbp settling, so the loop starts from its nominal point and not from a rail.
Xhold_up hold en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhold_down hold_tail en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhold_res hold hold_tail vss sky130_fd_pr__res_high_po_0p35 l=182.0 $ 170 k
Xhold_cap vss hold vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 pF
Xrelease_p release hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_n release hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpreset_p preset release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpreset_n preset release vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xswitch_n trim preset vbp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xswitch_p trim release vbp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ keeps the 7 pF trim gate within a few mV of vbp while it settles

.ends servo
