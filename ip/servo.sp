* sopra-delay servo: holds each half's DC across R1 at zero, common mode fast and difference slow

* One amplifier a half senses that half's DC across R1 and integrates onto its own trim gate,
* so at DC each half nulls at its own amplifier's offset and nothing can integrate against
* anything else. The speed of each mode is set by the capacitors alone. Every capacitor that
* only the difference sees is floating between the halves, so the common mode (the replica's
* error in vcm) gets a fast loop and the difference (the halves' mismatch) a slow one.

.subckt servo inp inn drain_p drain_n trim_p trim_n en vbp vbn vdd vss

* sense low-pass, p half
Xfilter_in_p inp in_m_p vss sky130_fd_pr__res_high_po_0p35 l=37.2 $ 35 k, light on the drain and the input
Xfilter_drain_p drain_p drain_m_p vss sky130_fd_pr__res_high_po_0p35 l=37.2 $ 35 k
Xfilter_in_f_p in_m_p in_f_p vss sky130_fd_pr__res_high_po_0p35 l=37.2 $ 35 k
Xfilter_drain_f_p drain_m_p drain_f_p vss sky130_fd_pr__res_high_po_0p35 l=37.2 $ 35 k

* sense low-pass, n half
Xfilter_in_n inn in_m_n vss sky130_fd_pr__res_high_po_0p35 l=37.2 $ 35 k
Xfilter_drain_n drain_n drain_m_n vss sky130_fd_pr__res_high_po_0p35 l=37.2 $ 35 k
Xfilter_in_f_n in_m_n in_f_n vss sky130_fd_pr__res_high_po_0p35 l=37.2 $ 35 k
Xfilter_drain_f_n drain_m_n drain_f_n vss sky130_fd_pr__res_high_po_0p35 l=37.2 $ 35 k

* difference filter capacitors
* Floating between the halves, so only the difference sees them. They hold its poles near 1
* and 7 MHz, as the grounded 0.85 pF of one servo a half did, while the common mode sees
* little more than the pair's gates (a pole near 5 MHz). Each pair is mirrored, so both
* halves see the same bottom plate.
Xdiff_in_m_a in_m_p in_m_n sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5 $ 0.43 pF
Xdiff_in_m_b in_m_n in_m_p sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
Xdiff_drain_m_a drain_m_p drain_m_n sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
Xdiff_drain_m_b drain_m_n drain_m_p sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
Xdiff_in_f_a in_f_p in_f_n sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
Xdiff_in_f_b in_f_n in_f_p sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
Xdiff_drain_f_a drain_f_p drain_f_n sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
Xdiff_drain_f_b drain_f_n drain_f_p sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5

* amplifiers
Xamp_p in_f_p drain_f_p int_p preset vbp vbn vdd vss servo_amp
Xamp_n in_f_n drain_f_n int_n preset vbp vbn vdd vss servo_amp

* integrator
* The grounded part returns to vdd, so the trim gates follow vdd above the crossover. The
* floating part is what the difference alone sees.
Xint_p vdd int_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1.0 pF, inverted at the trim level
Xint_n vdd int_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xint_diff_a int_p int_n sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF
Xint_diff_b int_n int_p sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* trim gate pole
* A sense filter light enough for the drains keeps only one common-mode pole, so the second
* one sits here, near 10 MHz, and a common-mode input step moves the trims as t^3 at first.
* The trim gate is a high-impedance node that the supply reaches through any wiring to
* another net, and the drawn servo put about 1.5 fF more of it on trim_p than on trim_n, which
* cost 16 dB of supply rejection at tt. A third of the resistance and three times the
* capacitance keep the pole and cut that share threefold.
Xgate_p int_p trim_p vss sky130_fd_pr__res_high_po_0p35 l=14.2 $ 13.3 k
Xgate_n int_n trim_n vss sky130_fd_pr__res_high_po_0p35 l=14.2 $ 13.3 k
Xgate_cap_p vdd trim_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 0.4 pF beside the trim source's gate
Xgate_cap_n vdd trim_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* preset
* Both integrators are held on vbp in power-down and for about 110 ns after en rises, which
* covers vbp settling, so the loops start from the nominal trim and not from a rail.
Xhold_up hold en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhold_down hold_tail en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The 170 k resistor is five series units: the kit's generator draws no bend, and one
* 182 um strip would set the height of its row. Each unit's ends add about 350 ohm, so the
* units come to 180 um in all (a unit of 36.1 um left its end vias off Magic's grid).
Xhold_res_0 hold hold_1 vss sky130_fd_pr__res_high_po_0p35 l=36.0
Xhold_res_1 hold_1 hold_2 vss sky130_fd_pr__res_high_po_0p35 l=36.0
Xhold_res_2 hold_2 hold_3 vss sky130_fd_pr__res_high_po_0p35 l=36.0
Xhold_res_3 hold_3 hold_4 vss sky130_fd_pr__res_high_po_0p35 l=36.0
Xhold_res_4 hold_4 hold_tail vss sky130_fd_pr__res_high_po_0p35 l=36.0
Xhold_cap vss hold vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 pF
Xrelease_p release hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrelease_n release hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpreset_p preset release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpreset_n preset release vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xswitch_n_p int_p preset vbp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xswitch_p_p int_p release vbp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ keeps the integrator within a few mV of vbp while it settles
Xswitch_n_n int_n preset vbp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xswitch_p_n int_n release vbp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends servo

* folded-cascode transconductor, one a half
.subckt servo_amp in_f drain_f trim preset vbp vbn vdd vss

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
* The mirror pair has two fingers each for its common-centroid placement.
Xmirror_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ strong inversion, low gm for offset
Xmirror_out trim mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 130 k, about 0.4 V, as four series units for the same reason as the preset's hold resistor
Xcascode_drop_0 vdd drop_1 vss sky130_fd_pr__res_high_po_0p35 l=34.5
Xcascode_drop_1 drop_1 drop_2 vss sky130_fd_pr__res_high_po_0p35 l=34.5
Xcascode_drop_2 drop_2 drop_3 vss sky130_fd_pr__res_high_po_0p35 l=34.5
Xcascode_drop_3 drop_3 cascode_top vss sky130_fd_pr__res_high_po_0p35 l=34.5
Xcascode_diode cascode_gate cascode_gate cascode_top vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcascode_sink cascode_gate vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the tail

* mirror precharge
* The long mirror pair holds about 0.5 pF and starts from ground after power-down, and once
* the folds are up it took about 90 ns to charge at the fold current, while mirror_out stayed
* off and the whole fold current ran into the integrator. During the preset the mirror sits
* on vbn, within 0.1 V of its working point at every corner.
Xprecharge mirror preset vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, on only during the preset

.ends servo_amp
