* sopra-delay all-pass half: M1 with R1 feedback, PMOS load, port to the active inductor

.subckt apf_half in out port vbp vdd vss

* all-pass transistor
* M1 sits in its own p-well (deep n-well on vdd) with the body on its source, so its
* threshold carries no body effect from the port. The well junction hangs on the port. It is
* a linear estimate at the operating bias, because the kit's pw2dn diode near zero bias
* stops the supply-ramp transient at its first step.
Xm1 out in port port sky130_fd_pr__nfet_01v8 w=33 l=0.15 nf=6 ad=4.785 as=6.38 pd=34.74 ps=46.32 $ 0.6 mA at 18 uA/um, gm1 about 7 mS
Cm1_well port vdd 20f $ M1 well, 47 um2 with 1 um enclosure, pw2dn at 1.25 V reverse

* balance resistor
* R1 = 2/gm1 + 50 ohm of source. The optimum was found on the pair, since the load's finite
* output resistance and the buffer move it away from the hand value of 330 ohm, to 340 ohm.
Xr1 in out vss sky130_fd_pr__res_high_po w=2 l=0.926 $ 340 ohm

* current-source load
Xload out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=15 ad=23.2 as=23.2 pd=164.6 ps=164.6 $ 0.6 mA at 4 uA/um on vbp

.ends apf_half
