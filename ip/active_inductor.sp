* sopra-delay grounded active inductor: Mind, level-shift resistor, feed and switched R_P bank

.subckt active_inductor port gate d2 d1 d0 en vbp trim vdd vss

* inductor transistor
Xind port gate vss vss sky130_fd_pr__nfet_01v8 w=88 l=0.15 nf=16 ad=12.76 as=14.35 pd=92.64 ps=104.2 $ 1.6 mA at 18 uA/um, gm_i about 19 mS

* level shift and feed
* The feed enters at tap, so its 1 mA flows back to the port through rshift alone and holds
* the port 0.25 V under the gate. The bank carries no DC, so the shift is the same at every
* code, and M1's drain gains the headroom that two stacked thresholds otherwise take.
Xrshift port tap vss sky130_fd_pr__res_high_po w=3 l=1.14 $ 250 ohm, fixed part of R_P
Xfeed tap vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=209.8 ps=231 $ 0.8 mA at 4 uA/um on vbp
Xtrim tap trim vdd vdd sky130_fd_pr__pfet_01v8 w=67 l=0.5 nf=5 ad=11.66 as=11.66 pd=82.14 ps=82.14 $ 0.25 mA with trim at vbp, the servo's share of the feed

* R_P bank
* Parallel branches from tap to gate, each with a series switch, so no switch carries the
* whole bank. A set code bit opens its branch: R_P(code) = 250 + 1/(G_en + (7 - code) G_0).
* The switches sit at the tap end, where rshift keeps their channel charge off the gate.
* Their bodies are in isolated wells on the branch side, which keeps the threshold low
* enough to switch at about 0.85 V of source at ss_cold. The wells' junctions are linear
* estimates at the operating bias, because the kit's pw2dn diode on these four nodes stops
* every transient at its first step (timestep too small).
Xsw_en tap en node_en node_en sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 70 ohm on a 1.3 k branch
Csw_en_well node_en vdd 19f $ well junction, 43 um2 at 0.45 fF/um2
Xr_en node_en gate vss sky130_fd_pr__res_high_po w=1 l=2.618 $ 1.23 k, with the switch 1.3 k
Xsw2 tap drive2 node2 node2 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 110 ohm on 3 k
Csw2_well node2 vdd 13f $ well junction, 30 um2 at 0.45 fF/um2
Xr2 node2 gate vss sky130_fd_pr__res_high_po w=1 l=7.726 $ 2.89 k, with the switch 3 k, 4 G_0
Xsw1 tap drive1 node1 node1 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 210 ohm on 6 k
Csw1_well node1 vdd 9f $ well junction, 20 um2 at 0.45 fF/um2
Xr1 node1 gate vss sky130_fd_pr__res_high_po w=1 l=16.649 $ 5.79 k, with the switch 6 k, 2 G_0
Xsw0 tap drive0 node0 node0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 430 ohm on 12 k
Csw0_well node0 vdd 6f $ well junction, 14 um2 at 0.45 fF/um2
Xr0 node0 gate vss sky130_fd_pr__res_high_po w=1 l=34.434 $ 11.57 k, with the switch 12 k, G_0

* power-down pull-down
Xgate_off gate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns Mind off, small on the gate

* code decode
* drive_k = en and not d_k, a NOR of en_b and d_k.
Xinv_en_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
Xinv_en_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
Xnor2_pa nor2_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the nfet
Xnor2_pb drive2 d2 nor2_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
Xnor2_na drive2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
Xnor2_nb drive2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
Xnor1_pa nor1_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the nfet
Xnor1_pb drive1 d1 nor1_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
Xnor1_na drive1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
Xnor1_nb drive1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
Xnor0_pa nor0_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the nfet
Xnor0_pb drive0 d0 nor0_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
Xnor0_na drive0 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
Xnor0_nb drive0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

.ends active_inductor
