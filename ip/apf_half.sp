* sopra-delay all-pass half: M1 with R1 feedback, PMOS load, port MIM to the active inductor

.subckt apf_half in out port vbp vdd vss

* all-pass transistor
* M1 sits in its own p-well (deep n-well on vdd) with the body on its source, so its
* threshold carries no body effect from the port. The well junction hangs on the port and
* comes from the extraction (layout/junctions.py), not from this file, because LVS takes kit
* devices only and the kit's pw2dn diode stops the supply-ramp transient at its first step.
Xm1 out in port port sky130_fd_pr__nfet_01v8 w=52.8 l=0.15 nf=6 ad=7.656 as=10.21 pd=54.54 ps=72.72 $ gm1 about 9 mS at tt

* balance resistor
* The hand value is 2/gm1 + 50 ohm of source, about 240 ohm. The extracted port, the load's
* output resistance and the buffer move the balance, so R1 was set on the extracted pair at
* the five corners, and again once the larger feed had raised gm_i.
Xr1 in out vss sky130_fd_pr__res_high_po_2p85 l=0.85 $ 240 ohm

* current-source load
Xload out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=336 l=0.7 nf=21 ad=51.04 as=51.04 pd=358.4 ps=358.4 $ L = 0.7 for its output resistance at ss_cold_rc_low

* port capacitor
* Two halves, so the layout can mirror them about the pair's axis. The MIM is the one
* part of the port that the drawn core is re-centred with.
Xmim_a port vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xmim_b port vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends apf_half
