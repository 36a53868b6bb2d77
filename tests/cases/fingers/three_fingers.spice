* a small extraction in Magic's form: three fingers of one device, swapped in turn, a lone device and a resistor
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=6.0 as=0.5 ps=3.0 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.0 as=0 ps=0 w=2 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2.0 as=0.75 ps=4.0 w=2 l=0.15
X3 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 a b vss sky130_fd_pr__res_high_po_0p69 l=3.0
X5 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.0 as=0.5 ps=3.0 w=3 l=0.15
C0 a vss 1.5e-15
.ends
