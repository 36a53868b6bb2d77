* sopra-delay bias: constant-gm core currents on a cascoded mirror, reference-fed vbn, replica vcm

* Replica of one core half at 1/12 of its widths and currents, with the same level shift
* between port and gate (rep_shift, 12 x rshift). Keep these in step with the half: the load
* (L=0.7) and feed with trim (L=0.35) are pfet_01v8 on vbp, m1 and ind nfet_01v8 (L=0.15).
* rep_w_m1 is 5.0 rather than 4.4 because its single finger needs more gate voltage than the
* 8.8 um fingers of M1; it was set for no input offset at tt, and the servos take the rest.
* rep_w_feed is 21.7 rather than the 21.0 of 1/12, set in the same way, so that the trim
* gates sit on vbp at tt.
.param rep_w_load=28 rep_nf_load=4
.param rep_w_feed=21.7 rep_nf_feed=3
.param rep_w_m1=5 rep_nf_m1=1
.param rep_w_ind=7.77 rep_nf_ind=1

* Junction geometry: W/nf fingers with 0.29 um of diffusion on each strip, perimeter
* 2 (W/nf + 0.29) a strip. Even nf puts the drain on the nf/2 inner strips, odd nf (and
* nf=1) splits the strips evenly.

.subckt bias iref en vbp vbn vcm vdd vss

* enable inverter
Xen_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic only
Xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only

* reference input
Xref_switch ref_tail en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 3 mV at 40 uA, cuts the pin
Xref_diode iref iref ref_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 20 uA at 10 uA/um, two fingers so that the layout can cross them with ref_copy
Xref_copy ref_pgate iref ref_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 1:1, 20 uA, two fingers as ref_diode
Xref_pdiode ref_pgate ref_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 uA at 4 uA/um
Xref_pgate_off ref_pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up only

* vbn line
Xvbn_feed vbn ref_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=27.5 l=0.5 nf=5 ad=4.785 as=4.785 pd=34.74 ps=34.74 $ 1:5.5, 100 uA once its lower drain voltage is counted
Xvbn_diode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ buffer sink density, 10 uA/um
Xvbn_off vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only

* constant-gm cell
* cell_nwide runs at 1/32 of the density of cell_ndiode, so the resistor drops about 160 mV
* and the pair's offset moves the cell current by under 2% (1 sigma). The pair stays at L=0.15
* and the core's 18 uA/um so that gm R tracks M1. The resistor is six 2.85 um units of the
* same length-to-width as R1, which keeps its head share, and so its temperature drift, the
* same as R1's.
* The layout ends the pair's array and the resistor row in dummies with every terminal on
* vss. LVS drops shorted devices, so they have no lines here.
Xcell_pdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=0.5 nf=20 ad=15.66 as=17.23 pd=113.8 ps=125.2 $ drives the vbp line
Xcell_pmirror cell_mirror vbp vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=0.5 nf=20 ad=15.66 as=17.23 pd=113.8 ps=125.2 $ 1:1 with cell_pdiode
Xcell_pcascode cell_gate pcascode_gate cell_mirror vdd sky130_fd_pr__pfet_01v8 w=432 l=0.5 nf=48 ad=62.64 as=65.25 pd=445.9 ps=464.5 $ wide for a low VSG, holds cell_pmirror under vdd
Xcell_casa cell_gate vcas drain_a vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ same as cell_casb
Xcell_ndiode drain_a cell_gate vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
Xcell_casb vbp vcas drain_b vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ long and wide, saturated with vbp at 0.43 V
Xcell_nwide drain_b cell_gate cell_source vss sky130_fd_pr__nfet_01v8 w=768 l=0.15 nf=128 ad=111.4 as=113.1 pd=805.1 ps=817.7
Xcell_res_0_0 cell_source cell_res_0_1 vss sky130_fd_pr__res_high_po_2p85 l=0.94
Xcell_res_0_1 cell_res_0_1 cell_res_0_2 vss sky130_fd_pr__res_high_po_2p85 l=0.94
Xcell_res_0_2 cell_res_0_2 vss vss sky130_fd_pr__res_high_po_2p85 l=0.94
Xcell_res_1_0 cell_source cell_res_1_1 vss sky130_fd_pr__res_high_po_2p85 l=0.94
Xcell_res_1_1 cell_res_1_1 cell_res_1_2 vss sky130_fd_pr__res_high_po_2p85 l=0.94
Xcell_res_1_2 cell_res_1_2 vss vss sky130_fd_pr__res_high_po_2p85 l=0.94
Xcell_gate_off cell_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only
Xvbp_off vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts the 15 pF line

* vbp decoupling
* MOS capacitors from vbp to vdd hold the load and feed VSG above the cell's own bandwidth.
* With 9 pF vbp still trailed vdd by 4.6% at 100 MHz, and the feeds turned that into a tap
* current that a sample's mismatch made differential. Three of them (about 27 pF) halve the lag
* and lift the worst sample by about 3 to 4.5 dB. The line starts from vdd, so the start-up
* kick is sized to charge them within the time that 9 pF took.
Xvbp_decap_a vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=20 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 $ about 9 pF, inverted at the vbp level
Xvbp_decap_b vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=20 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 $ about 9 pF, inverted at the vbp level
Xvbp_decap_c vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=20 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 $ about 9 pF, inverted at the vbp level

* cascode bias
* cell_pmirror alone moved the cell current with its drain voltage, which follows vdd. Its
* cascode gate sits one VSG under a 0.5 V drop from vdd, so cell_mirror stays a fixed
* distance under vdd.
Xpcascode_drop vdd pcascode_top vss sky130_fd_pr__res_high_po_0p69 l=25.4 $ 12.5 k, 0.5 V at 40 uA
Xpcascode_diode pcascode_gate pcascode_gate pcascode_top vdd sky130_fd_pr__pfet_01v8 w=35 l=0.5 nf=4 ad=5.075 as=7.612 pd=36.16 ps=54.24 $ density of cell_pcascode
Xpcascode_sink pcascode_gate vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 uA from the reference, which settles the line in a few ns

* The NMOS cascodes hold drain_a and drain_b together near the drop on cas_res. Without them
* cell_nwide sits at the vbp level, and at L=0.15 its drain-induced barrier lowering moved
* the cell current by 60% over 0.45 V, which swamped the tracking. Half of the vcas current
* comes from the reference, because a vcas fed from vbp alone held the cell off at start.
Xcas_feed vcas ref_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 uA from the reference, so vcas is up before the cell runs
Xcas_track vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 uA that follow the cell
Xcas_diode vcas vcas cas_source vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ cascode density
Xcas_res cas_source vss vss sky130_fd_pr__res_high_po_0p69 l=10.0 $ 5.2 k, 0.21 V at 40 uA

* start-up
* start_source lifts start with about 7 uA of the reference until start_sense, driven by a
* small copy of the vbp current, sinks several times that. The kick therefore pulls vbp down
* only while vbp carries little current, which also covers a supply ramp with en held high.
Xstart_source start ref_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 7 uA from the reference
Xstart_copy running vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 8 uA with the cell running
Xstart_load running running vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xstart_sense start running vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ wins over start_source once the copy carries a quarter of its final current
Xstart_kick vbp start vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ six times the first cut, so vbp settles about 60 ns after en with 27 pF
Xstart_off start en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the kick off in power-down

* replica half
Xrep_load vcm vbp vdd vdd sky130_fd_pr__pfet_01v8 w={rep_w_load} l=0.7 nf={rep_nf_load}
+ ad={ceil(rep_nf_load/2)*rep_w_load/rep_nf_load*0.29} as={(floor(rep_nf_load/2)+1)*rep_w_load/rep_nf_load*0.29}
+ pd={ceil(rep_nf_load/2)*2*(rep_w_load/rep_nf_load+0.29)} ps={(floor(rep_nf_load/2)+1)*2*(rep_w_load/rep_nf_load+0.29)} $ 1/12 of the 0.70 mA load
Xrep_m1 vcm vcm rep_port rep_port sky130_fd_pr__nfet_01v8 w={rep_w_m1} l=0.15 nf={rep_nf_m1}
+ ad={ceil(rep_nf_m1/2)*rep_w_m1/rep_nf_m1*0.29} as={(floor(rep_nf_m1/2)+1)*rep_w_m1/rep_nf_m1*0.29}
+ pd={ceil(rep_nf_m1/2)*2*(rep_w_m1/rep_nf_m1+0.29)} ps={(floor(rep_nf_m1/2)+1)*2*(rep_w_m1/rep_nf_m1+0.29)} $ 1/12 of M1, body on source
Xrep_feed rep_tap vbp vdd vdd sky130_fd_pr__pfet_01v8 w={rep_w_feed} l=0.35 nf={rep_nf_feed}
+ ad={ceil(rep_nf_feed/2)*rep_w_feed/rep_nf_feed*0.29} as={(floor(rep_nf_feed/2)+1)*rep_w_feed/rep_nf_feed*0.29}
+ pd={ceil(rep_nf_feed/2)*2*(rep_w_feed/rep_nf_feed+0.29)} ps={(floor(rep_nf_feed/2)+1)*2*(rep_w_feed/rep_nf_feed+0.29)} $ 1/12 of the feed and trim, 1.68 mA at tt
Xrep_ind rep_port rep_tap vss vss sky130_fd_pr__nfet_01v8 w={rep_w_ind} l=0.15 nf={rep_nf_ind}
+ ad={ceil(rep_nf_ind/2)*rep_w_ind/rep_nf_ind*0.29} as={(floor(rep_nf_ind/2)+1)*rep_w_ind/rep_nf_ind*0.29}
+ pd={ceil(rep_nf_ind/2)*2*(rep_w_ind/rep_nf_ind+0.29)} ps={(floor(rep_nf_ind/2)+1)*2*(rep_w_ind/rep_nf_ind+0.29)} $ 1/12 of Mind
Xrep_shift_a rep_port rep_shift_1 vss sky130_fd_pr__res_high_po_0p69 l=0.922 $ three in series, 12 x rshift with its share of head resistance
Xrep_shift_b rep_shift_1 rep_shift_2 vss sky130_fd_pr__res_high_po_0p69 l=0.922
Xrep_shift_c rep_shift_2 rep_tap vss sky130_fd_pr__res_high_po_0p69 l=0.922
Xvcm_off vcm en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only

.ends bias
