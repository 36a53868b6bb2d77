* out_buffer: NMOS source follower with mirrored current sink

* Junctions: wf = W/nf, nf even, drain on the nf/2 inner strips and source on the
* other nf/2+1, every strip 0.29 um long (area wf*0.29, perimeter 2*(wf+0.29)).

.subckt out_buffer in out vbn vdd vss

* follower
* The body sits in its own p-well tied to the source, so the gain stays near 1 and
* most of Cgs is bootstrapped. That puts the p-well to deep n-well junction on out. The
* schematic leaves it out, since LVS takes no ideal element, and the extracted netlist
* carries it as a linear capacitor to vdd: the kit's pw2dn diode here stalls the power-down
* transient once the outputs are parked at vdd.
xfollower vdd in out out sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12
+ ad=8.7 as=10.15 pd=63.48 ps=74.06 ; gm 16 mS at 1.45 mA, wider only adds Cgd

* sink
xsink out vbn vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=30
+ ad=21.75 as=23.2 pd=158.7 ps=169.28 ; 15 x the 10 uA/um bias unit, 1.45 mA at tt

.ends out_buffer
