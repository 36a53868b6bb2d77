* sopra-delay grounded active inductor: Mind, level-shift resistor, feed and switched R_P bank

.subckt active_inductor port gate d2 d1 d0 en vbp trim vdd vss

* inductor transistor
Xind port gate vss vss sky130_fd_pr__nfet_01v8 w=93.3 l=0.15 nf=16 ad=13.53 as=15.22 pd=97.94 ps=110.2 $ gm_i about 3.7 g_e at tt

* level shift and feed
* The feed enters at tap, so its current flows back to the port through rshift alone and
* holds the port about 0.4 V under the gate at tt. The bank carries no DC, so the shift is the
* same at every code, and M1's drain gains the headroom that two stacked thresholds take.
* The shift is raised by current rather than by rshift, because rshift is part of R_P and so
* sets the span. Each extra mA into the tap lowers the drain by 0.15 to 0.18 V.
Xrshift port tap vss sky130_fd_pr__res_high_po_2p85 l=0.85 $ fixed part of R_P
Xfeed tap vbp vdd vdd sky130_fd_pr__pfet_01v8 w=215.18 l=0.35 nf=29 ad=32.277 as=32.277 pd=231.3 ps=231.3 $ 1.43 mA at tt, for 120 mV over VDSsat on the load at 1.71 V, -20 C
Xtrim tap trim vdd vdd sky130_fd_pr__pfet_01v8 w=37.1 l=0.35 nf=5 ad=6.455 as=6.455 pd=46.26 ps=46.26 $ the servo's share of the feed

* R_P bank
* Parallel branches from tap to gate, each with a series switch, so no switch carries the
* whole bank. A set code bit opens its branch: R_P(code) = rshift + 1/(G_en + (7 - code) G_0).
* The branches were made 15% longer when the tap current rose from 1.2 to 1.7 mA, because the
* larger gm_i had cut L, the delay and the span.
* The switches are nfets in isolated wells on the branch side, which keeps their threshold
* low at about 0.85 V of source at ss_cold. A pfet beside each one gave under 2% of the
* nfet's conductance at ff_hot and 0.1% at ss_cold (body on vdd, source at the tap), and
* only added capacitance to the tap, so the bank has no pfet halves. The well junctions
* come from the extraction (layout/junctions.py).
Xsw_en tap en node_en node_en sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ isolated well
Xr_en node_en gate vss sky130_fd_pr__res_high_po_5p73 l=6.014 $ G_en
Xsw_2 tap drive2 node_2 node_2 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ isolated well
Xr_2 node_2 gate vss sky130_fd_pr__res_high_po_5p73 l=3.154 $ 4 G_0
Xsw_1 tap drive1 node_1 node_1 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ isolated well
Xr_1 node_1 gate vss sky130_fd_pr__res_high_po_2p85 l=3.169 $ 2 G_0
Xsw_0 tap drive0 node_0 node_0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ isolated well
Xr_0 node_0 gate vss sky130_fd_pr__res_high_po_1p41 l=3.173 $ G_0

* power-down pull-down
Xgate_off gate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns Mind off, small on the gate

* code decode
* drive_k = en and not d_k, a NOR of en_b and d_k.
Xinv_en_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
Xinv_en_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
Xnor2_pa nor2_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
Xnor2_pb drive2 d2 nor2_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
Xnor2_na drive2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
Xnor2_nb drive2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
Xnor1_pa nor1_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
Xnor1_pb drive1 d1 nor1_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
Xnor1_na drive1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
Xnor1_nb drive1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
Xnor0_pa nor0_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
Xnor0_pb drive0 d0 nor0_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
Xnor0_na drive0 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
Xnor0_nb drive0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

.ends active_inductor
