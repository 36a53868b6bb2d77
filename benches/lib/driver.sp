* sopra-delay bench driver: 100 ohm differential source and the reference feed

* source resistance
* The deck puts the open-circuit signal between cm and srcp, srcn; figures are taken
* from v(srcp) - v(srcn) to the output.
.subckt driver srcp srcn inp inn
Rsource_p srcp inp 50
Rsource_n srcn inn 50
.ends driver

* reference feed
* A 1:1 mirror of an ideal 20 uA source on a bench supply of its own, so the mirror's
* input branch never counts in the macro's supply current.
.subckt iref_feed iref vbench
Iref_ideal mirror 0 20u
Xmirror_in mirror mirror vbench vbench sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmirror_out iref mirror vbench vbench sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The pin node has nothing but off devices in power-down, and without the route's own
* capacitance the transient stalled there (timestep too small).
Croute iref 0 0.5p
.ends iref_feed
