* sopra-delay all-pass pair: two halves, two active inductors, Cgd neutralisation

.subckt apf_pair inp inn outp outn d2 d1 d0 en vbp trim_p trim_n vdd vss

* halves
* outp and outn here are the drains of M1 on the p and n sides, before the buffers.
Xhalf_p inp outp port_p vbp vdd vss apf_half
Xhalf_n inn outn port_n vbp vdd vss apf_half
Xind_p port_p gate_p d2 d1 d0 en vbp trim_p vdd vss active_inductor
Xind_n port_n gate_n d2 d1 d0 en vbp trim_n vdd vss active_inductor

* neutralisation
* A dummy with source and drain on one port and its gate on the other half's gate gives
* Cgd-like overlap that tracks Mind's own Cgd over corners, which a MIM would not. For the
* differential signal it cancels the port-to-gate coupling. It is 0.55 of Mind's width rather
* than half: in a sweep on the extracted core the slight over-neutralisation left a little
* less ripple at ff_hot_rc_high (2.39 against 2.46 dB).
Xcn_p port_p gate_n port_p vss sky130_fd_pr__nfet_01v8 w=51.3 l=0.15 nf=8 ad=7.438 as=9.298 pd=53.62 ps=67.02 $ two overlaps
Xcn_n port_n gate_p port_n vss sky130_fd_pr__nfet_01v8 w=51.3 l=0.15 nf=8 ad=7.438 as=9.298 pd=53.62 ps=67.02 $ two overlaps

* power-down park
* With Mind off and the feed cut the port has no DC path left, so it drifted to 1.8 V at
* ff_hot and forward-biased M1's well onto its drain. Tying each port to its own input in
* power-down holds M1 at zero gate voltage and every core node at a defined level.
Xpark_p port_p en inp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, carries leakage only
Xpark_n port_n en inn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, carries leakage only

.ends apf_pair
