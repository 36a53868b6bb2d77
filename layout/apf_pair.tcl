# apf_pair core layout: the kit's devices placed by hand, with bars, band tracks and rails

set out_gds apf_pair.gds
if {[info exists ::env(APF_PAIR_GDS)]} {set out_gds $::env(APF_PAIR_GDS)}

set pad 0.4
set dnwell_margin 1.03
set power_nets {vdd vss vbp}

proc on_grid {v} {return [expr {round($v * 200.0) / 200.0}]}
proc um {v} {return [format %.3fum [on_grid $v]]}
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ---------------------------------------------------------------- parts

# Each part: name, kit model, nets (drain gate source body, or the two ends and the body, or
# the two plates), size (finger width, length, fingers; a resistor's length; a MIM's width and
# length), origin x and y, mirrored (1 for the upper row, which faces the band upside down),
# and a riser column per net, as an offset from the origin.
# The upper row reads: each half's bank, load and R1, with the M1 group in the middle. The
# lower row reads from the ends inwards: decode, trim and feed, switch wells, rshift and gate
# pull-down, then parks, MIM halves, and the Mind and Cn group in the middle.
set parts {
    {xind_p_xr_0 res_high_po_1p41 {xind_p_node_0 gate_p vss} {3.173} 104.51 17.295 1 {gate_p -0.51 vss 0.29 xind_p_node_0 1.09}}
    {xind_p_xr_1 res_high_po_2p85 {xind_p_node_1 gate_p vss} {3.169} 108.865 17.295 1 {gate_p -1.665 vss -0.865 xind_p_node_1 -0.065}}
    {xind_p_xr_2 res_high_po_5p73 {xind_p_node_2 gate_p vss} {3.154} 115.315 17.285 1 {gate_p -3.315 vss -2.515 xind_p_node_2 -1.715}}
    {xind_p_xr_en res_high_po_5p73 {xind_p_node_en gate_p vss} {6.014} 123.205 18.715 1 {gate_p -3.205 vss -2.405 xind_p_node_en -1.605}}
    {xhalf_p_xload pfet_01v8 {outp vbp vdd vdd} {16 0.7 21} 138.63 21.72 1 {outp -10.63 vbp -9.83 vdd -9.03}}
    {xhalf_p_xr1 res_high_po_2p85 {inp outp vss} {0.85} 152.615 16.135 1 {inp -1.415 outp -0.615 vss 0.185}}
    {xhalf_p_xm1_a nfet_01v8 {outp inp port_p port_p} {8.8 0.15 3} 165.77 18.25 1 {inp -0.97 outp -0.17 port_p 0.63}}
    {xhalf_n_xm1_a nfet_01v8 {outn inn port_n port_n} {8.8 0.15 3} 170.47 18.25 1 {inn -0.87 outn -0.07 port_n 0.73}}
    {xhalf_n_xm1_b nfet_01v8 {outn inn port_n port_n} {8.8 0.15 3} 175.17 18.25 1 {inn -0.77 outn 0.03 port_n 0.83}}
    {xhalf_p_xm1_b nfet_01v8 {outp inp port_p port_p} {8.8 0.15 3} 179.87 18.25 1 {inp -0.67 outp 0.13 port_p 0.93}}
    {xhalf_n_xr1 res_high_po_2p85 {inn outn vss} {0.85} 192.525 16.135 1 {inn -1.325 outn -0.525 vss 0.275}}
    {xhalf_n_xload pfet_01v8 {outn vbp vdd vdd} {16 0.7 21} 206.51 21.72 1 {outn -10.51 vbp -9.71 vdd -8.91}}
    {xind_n_xr_en res_high_po_5p73 {xind_n_node_en gate_n vss} {6.014} 221.935 18.715 1 {gate_n -2.735 vss -1.935 xind_n_node_en -1.135}}
    {xind_n_xr_2 res_high_po_5p73 {xind_n_node_2 gate_n vss} {3.154} 229.825 17.285 1 {gate_n -2.625 vss -1.825 xind_n_node_2 -1.025}}
    {xind_n_xr_1 res_high_po_2p85 {xind_n_node_1 gate_n vss} {3.169} 236.275 17.295 1 {gate_n -1.875 vss -1.075 xind_n_node_1 -0.275}}
    {xind_n_xr_0 res_high_po_1p41 {xind_n_node_0 gate_n vss} {3.173} 240.63 17.295 1 {gate_n -0.63 vss 0.17 xind_n_node_0 0.97}}
    {xind_p_xnor0_nb nfet_01v8 {xind_p_drive0 d0 vss vss} {0.5 0.15 1} 2.4 -1.145 0 {d0 -0.8 vss 0 xind_p_drive0 0.8}}
    {xind_p_xnor0_na nfet_01v8 {xind_p_drive0 xind_p_en_b vss vss} {0.5 0.15 1} 6.1 -1.145 0 {vss -1.3 xind_p_drive0 -0.5 xind_p_en_b 0.3}}
    {xind_p_xnor0_pb pfet_01v8 {xind_p_drive0 d0 xind_p_nor0_mid vdd} {2 0.15 1} 10.2 -1.92 0 {d0 -1.4 vdd -0.6 xind_p_drive0 0.2 xind_p_nor0_mid 1}}
    {xind_p_xnor0_pa pfet_01v8 {xind_p_nor0_mid xind_p_en_b vdd vdd} {2 0.15 1} 15.1 -1.92 0 {vdd -0.7 xind_p_en_b 0.1 xind_p_nor0_mid 0.9}}
    {xind_p_xnor1_nb nfet_01v8 {xind_p_drive1 d1 vss vss} {0.5 0.15 1} 18.8 -1.145 0 {d1 -1.2 vss -0.4 xind_p_drive1 0.4}}
    {xind_p_xnor1_na nfet_01v8 {xind_p_drive1 xind_p_en_b vss vss} {0.5 0.15 1} 22.5 -1.145 0 {vss -0.9 xind_p_drive1 -0.1 xind_p_en_b 0.7}}
    {xind_p_xnor1_pb pfet_01v8 {xind_p_drive1 d1 xind_p_nor1_mid vdd} {2 0.15 1} 26.6 -1.92 0 {d1 -1 vdd -0.2 xind_p_drive1 0.6 xind_p_nor1_mid 1.4}}
    {xind_p_xnor1_pa pfet_01v8 {xind_p_nor1_mid xind_p_en_b vdd vdd} {2 0.15 1} 31.5 -1.92 0 {vdd -1.1 xind_p_en_b -0.3 xind_p_nor1_mid 0.5}}
    {xind_p_xnor2_nb nfet_01v8 {xind_p_drive2 d2 vss vss} {0.5 0.15 1} 35.2 -1.145 0 {d2 -0.8 vss 0 xind_p_drive2 0.8}}
    {xind_p_xnor2_na nfet_01v8 {xind_p_drive2 xind_p_en_b vss vss} {0.5 0.15 1} 38.9 -1.145 0 {vss -1.3 xind_p_drive2 -0.5 xind_p_en_b 0.3}}
    {xind_p_xnor2_pb pfet_01v8 {xind_p_drive2 d2 xind_p_nor2_mid vdd} {2 0.15 1} 43 -1.92 0 {d2 -1.4 vdd -0.6 xind_p_drive2 0.2 xind_p_nor2_mid 1}}
    {xind_p_xnor2_pa pfet_01v8 {xind_p_nor2_mid xind_p_en_b vdd vdd} {2 0.15 1} 47.9 -1.92 0 {vdd -0.7 xind_p_en_b 0.1 xind_p_nor2_mid 0.9}}
    {xind_p_xinv_en_n nfet_01v8 {xind_p_en_b en vss vss} {0.5 0.15 1} 51.6 -1.145 0 {en -1.2 vss -0.4 xind_p_en_b 0.4}}
    {xind_p_xinv_en_p pfet_01v8 {xind_p_en_b en vdd vdd} {1 0.15 1} 55.3 -1.42 0 {en -0.9 vdd -0.1 xind_p_en_b 0.7}}
    {xind_p_xtrim pfet_01v8 {xind_p_tap trim_p vdd vdd} {7.42 0.35 5} 60.635 -4.63 0 {trim_p -1.435 vdd -0.635 xind_p_tap 0.165}}
    {xind_p_xfeed pfet_01v8 {xind_p_tap vbp vdd vdd} {7.42 0.35 29} 74.485 -4.63 0 {vbp -9.685 vdd -8.885 xind_p_tap -8.085}}
    {xind_p_xsw_0 nfet_01v8 {xind_p_tap xind_p_drive0 xind_p_node_0 xind_p_node_0} {5 0.15 1} 91.9 -3.395 0 {xind_p_drive0 -0.7 xind_p_node_0 0.1 xind_p_tap 0.9}}
    {xind_p_xsw_1 nfet_01v8 {xind_p_tap xind_p_drive1 xind_p_node_1 xind_p_node_1} {5 0.15 2} 96.6 -3.55 0 {xind_p_drive1 -0.6 xind_p_node_1 0.2 xind_p_tap 1}}
    {xind_p_xsw_2 nfet_01v8 {xind_p_tap xind_p_drive2 xind_p_node_2 xind_p_node_2} {5 0.15 4} 101.495 -3.55 0 {xind_p_drive2 -0.695 xind_p_node_2 0.105 xind_p_tap 0.905}}
    {xind_p_xsw_en nfet_01v8 {xind_p_tap en xind_p_node_en xind_p_node_en} {5 0.15 6} 107.065 -3.55 0 {en -1.465 xind_p_node_en -0.665 xind_p_tap 0.135}}
    {xind_p_xrshift res_high_po_2p85 {port_p xind_p_tap vss} {0.85} 116.795 -3.335 0 {port_p -1.595 vss -0.795 xind_p_tap 0.005}}
    {xind_p_xgate_off nfet_01v8 {gate_p xind_p_en_b vss vss} {1 0.15 1} 121.15 -1.395 0 {gate_p -0.35 vss -1.15 xind_p_en_b 0.45}}
    {xpark_p pfet_01v8 {port_p en inp vdd} {1 0.15 1} 128.85 -1.42 0 {en -1.65 inp -0.85 port_p -0.05 vdd 0.75}}
    {xhalf_n_xmim_a cap_mim_m3_1 {port_n vss} {2 2} 136.48 -1.2 0 {port_n -4.48 vss -1.28}}
    {xhalf_p_xmim_a cap_mim_m3_1 {port_p vss} {2 2} 147.24 -1.2 0 {port_p -4.04 vss -0.84}}
    {xcn_p_a nfet_01v8 {port_p gate_n port_p vss} {6.4125 0.15 4} 154.665 -4.255 0 {gate_n -1.065 port_p -0.265 vss 0.535}}
    {xind_n_xind_a nfet_01v8 {port_n gate_n vss vss} {5.83125 0.15 8} 159.715 -3.965 0 {gate_n -2.115 port_n -1.315 vss -0.515}}
    {xcn_n_a nfet_01v8 {port_n gate_p port_n vss} {6.4125 0.15 4} 164.765 -4.255 0 {gate_p -0.765 port_n 0.035 vss 0.835}}
    {xind_p_xind_a nfet_01v8 {port_p gate_p vss vss} {5.83125 0.15 8} 169.815 -3.965 0 {gate_p -1.815 port_p -1.015 vss -0.215}}
    {xind_p_xind_b nfet_01v8 {port_p gate_p vss vss} {5.83125 0.15 8} 175.825 -3.965 0 {gate_p -2.225 port_p -1.425 vss -0.625}}
    {xcn_n_b nfet_01v8 {port_n gate_p port_n vss} {6.4125 0.15 4} 180.875 -4.255 0 {gate_p -0.875 port_n -0.075 vss 0.725}}
    {xind_n_xind_b nfet_01v8 {port_n gate_n vss vss} {5.83125 0.15 8} 185.925 -3.965 0 {gate_n -1.925 port_n -1.125 vss -0.325}}
    {xcn_p_b nfet_01v8 {port_p gate_n port_p vss} {6.4125 0.15 4} 190.975 -4.255 0 {gate_n -1.375 port_p -0.575 vss 0.225}}
    {xhalf_p_xmim_b cap_mim_m3_1 {port_p vss} {2 2} 198.4 -1.2 0 {port_p -4.8 vss -1.6}}
    {xhalf_n_xmim_b cap_mim_m3_1 {port_n vss} {2 2} 209.16 -1.2 0 {port_n -4.36 vss -1.16}}
    {xpark_n pfet_01v8 {port_n en inn vdd} {1 0.15 1} 216.79 -1.42 0 {en -1.59 inn -0.79 port_n 0.01 vdd 0.81}}
    {xind_n_xgate_off nfet_01v8 {gate_n xind_n_en_b vss vss} {1 0.15 1} 224.49 -1.395 0 {gate_n -1.29 vss -0.49 xind_n_en_b 0.31}}
    {xind_n_xrshift res_high_po_2p85 {port_n xind_n_tap vss} {0.85} 228.845 -3.335 0 {port_n -1.645 vss -0.845 xind_n_tap -0.045}}
    {xind_n_xsw_en nfet_01v8 {xind_n_tap en xind_n_node_en xind_n_node_en} {5 0.15 6} 239.075 -3.55 0 {en -1.475 xind_n_node_en -0.675 xind_n_tap 0.125}}
    {xind_n_xsw_2 nfet_01v8 {xind_n_tap xind_n_drive2 xind_n_node_2 xind_n_node_2} {5 0.15 4} 244.645 -3.55 0 {xind_n_drive2 -1.445 xind_n_node_2 -0.645 xind_n_tap 0.155}}
    {xind_n_xsw_1 nfet_01v8 {xind_n_tap xind_n_drive1 xind_n_node_1 xind_n_node_1} {5 0.15 2} 249.54 -3.55 0 {xind_n_drive1 -0.74 xind_n_node_1 0.06 xind_n_tap 0.86}}
    {xind_n_xsw_0 nfet_01v8 {xind_n_tap xind_n_drive0 xind_n_node_0 xind_n_node_0} {5 0.15 1} 254.24 -3.395 0 {xind_n_drive0 -0.64 xind_n_node_0 0.16 xind_n_tap 0.96}}
    {xind_n_xfeed pfet_01v8 {xind_n_tap vbp vdd vdd} {7.42 0.35 29} 271.155 -4.63 0 {vbp -9.555 vdd -8.755 xind_n_tap -7.955}}
    {xind_n_xtrim pfet_01v8 {xind_n_tap trim_n vdd vdd} {7.42 0.35 5} 285.005 -4.63 0 {trim_n -1.805 vdd -1.005 xind_n_tap -0.205}}
    {xind_n_xinv_en_p pfet_01v8 {xind_n_en_b en vdd vdd} {1 0.15 1} 290.34 -1.42 0 {en -0.74 vdd 0.06 xind_n_en_b 0.86}}
    {xind_n_xinv_en_n nfet_01v8 {xind_n_en_b en vss vss} {0.5 0.15 1} 294.04 -1.145 0 {en -1.24 vss -0.44 xind_n_en_b 0.36}}
    {xind_n_xnor2_pa pfet_01v8 {xind_n_nor2_mid xind_n_en_b vdd vdd} {2 0.15 1} 297.74 -1.92 0 {vdd -0.94 xind_n_en_b -0.14 xind_n_nor2_mid 0.66}}
    {xind_n_xnor2_pb pfet_01v8 {xind_n_drive2 d2 xind_n_nor2_mid vdd} {2 0.15 1} 302.64 -1.92 0 {d2 -1.04 vdd -0.24 xind_n_drive2 0.56 xind_n_nor2_mid 1.36}}
    {xind_n_xnor2_na nfet_01v8 {xind_n_drive2 xind_n_en_b vss vss} {0.5 0.15 1} 306.74 -1.145 0 {vss -1.14 xind_n_drive2 -0.34 xind_n_en_b 0.46}}
    {xind_n_xnor2_nb nfet_01v8 {xind_n_drive2 d2 vss vss} {0.5 0.15 1} 310.44 -1.145 0 {d2 -0.84 vss -0.04 xind_n_drive2 0.76}}
    {xind_n_xnor1_pa pfet_01v8 {xind_n_nor1_mid xind_n_en_b vdd vdd} {2 0.15 1} 314.14 -1.92 0 {vdd -0.54 xind_n_en_b 0.26 xind_n_nor1_mid 1.06}}
    {xind_n_xnor1_pb pfet_01v8 {xind_n_drive1 d1 xind_n_nor1_mid vdd} {2 0.15 1} 319.04 -1.92 0 {d1 -1.44 vdd -0.64 xind_n_drive1 0.16 xind_n_nor1_mid 0.96}}
    {xind_n_xnor1_na nfet_01v8 {xind_n_drive1 xind_n_en_b vss vss} {0.5 0.15 1} 323.14 -1.145 0 {vss -0.74 xind_n_drive1 0.06 xind_n_en_b 0.86}}
    {xind_n_xnor1_nb nfet_01v8 {xind_n_drive1 d1 vss vss} {0.5 0.15 1} 326.84 -1.145 0 {d1 -1.24 vss -0.44 xind_n_drive1 0.36}}
    {xind_n_xnor0_pa pfet_01v8 {xind_n_nor0_mid xind_n_en_b vdd vdd} {2 0.15 1} 330.54 -1.92 0 {vdd -0.94 xind_n_en_b -0.14 xind_n_nor0_mid 0.66}}
    {xind_n_xnor0_pb pfet_01v8 {xind_n_drive0 d0 xind_n_nor0_mid vdd} {2 0.15 1} 335.44 -1.92 0 {d0 -1.04 vdd -0.24 xind_n_drive0 0.56 xind_n_nor0_mid 1.36}}
    {xind_n_xnor0_na nfet_01v8 {xind_n_drive0 xind_n_en_b vss vss} {0.5 0.15 1} 339.54 -1.145 0 {vss -1.14 xind_n_drive0 -0.34 xind_n_en_b 0.46}}
    {xind_n_xnor0_nb nfet_01v8 {xind_n_drive0 d0 vss vss} {0.5 0.15 1} 343.24 -1.145 0 {d0 -0.84 vss -0.04 xind_n_drive0 0.76}}
}

# Band tracks (metal2, between the rows) carry the sensitive nets, and the static channel
# (metal4, below the lower row) the code, enable and trim nets. A track reaches every riser
# of its net.
set tracks {
    outn {metal2 10.25}
    inn {metal2 9.15}
    xind_p_node_en {metal2 8.05}
    outp {metal2 8.05}
    gate_p {metal2 6.95}
    xind_n_node_2 {metal2 6.95}
    xind_p_node_2 {metal2 5.85}
    gate_n {metal2 5.85}
    xind_p_node_1 {metal2 4.75}
    inp {metal2 4.75}
    xind_n_tap {metal2 4.75}
    xind_p_node_0 {metal2 3.65}
    port_p {metal2 3.65}
    xind_n_node_en {metal2 3.65}
    xind_n_node_0 {metal2 3.65}
    xind_p_tap {metal2 2.55}
    port_n {metal2 2.55}
    xind_n_node_1 {metal2 2.55}
    d0 {metal4 -11.81}
    xind_p_drive0 {metal4 -12.91}
    xind_n_en_b {metal4 -12.91}
    xind_p_en_b {metal4 -14.01}
    xind_n_drive2 {metal4 -14.01}
    xind_n_nor1_mid {metal4 -14.01}
    xind_n_nor0_mid {metal4 -14.01}
    xind_p_nor0_mid {metal4 -15.11}
    xind_p_drive1 {metal4 -15.11}
    xind_n_drive1 {metal4 -15.11}
    d1 {metal4 -16.21}
    xind_p_nor1_mid {metal4 -17.31}
    d2 {metal4 -17.31}
    xind_p_drive2 {metal4 -18.41}
    xind_n_drive0 {metal4 -18.41}
    xind_p_nor2_mid {metal4 -19.51}
    trim_p {metal4 -19.51}
    trim_n {metal4 -19.51}
    xind_n_nor2_mid {metal4 -19.51}
    en {metal4 -20.61}
}

# supply rails: y of each rail above the upper row (a) and below the lower row (b), their x
# span, and the metal3 strap joining each pair (vdd and vbp at the left, vss at the right)
set rail_width 1.0
set rail_y {a,vdd 33.74 a,vss 35.24 a,vbp 36.74 b,vdd -23.06 b,vss -24.56 b,vbp -26.06}
set rail_x1 -5.4
set rail_x2 346.84
set straps {vdd -0.2 vss 345.84 vbp -4.4}

# guard rings: p-tap runs on vss round each half's own group and round the matched core; each
# inner wall is at x_upper in the upper row and jogs across the band to x_lower
set ring_jog 6.4
set ring_walls {{-0.2 -0.2} {157.17 125.05} {188.47 221.09} {345.84 345.84}}

# isolated p-wells: one deep n-well per group, a pocket per member, and the column where the
# n-well ring's tap is tied to vdd
set well_groups {
    m1 {xhalf_p_xm1_a xhalf_n_xm1_a xhalf_n_xm1_b xhalf_p_xm1_b} 164.0
    switches_p {xind_p_xsw_0 xind_p_xsw_1 xind_p_xsw_2 xind_p_xsw_en} 90.4
    switches_n {xind_n_xsw_en xind_n_xsw_2 xind_n_xsw_1 xind_n_xsw_0} 236.8
}

set ports {inp inn outp outn d2 d1 d0 en vbp trim_p trim_n vdd vss}

# ---------------------------------------------------------------- generated cells

proc read_mag {file} {
    set layers [dict create]
    set handle [open $file]
    set layer ""
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict set layers fixed_bbox [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    return $layers
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc kind_of {model} {
    switch -glob -- $model {
        nfet_* {return nmos}
        pfet_* {return pmos}
        res_high_po_* {return res}
        cap_mim_m3_1 {return mim}
    }
    error "no generator for $model"
}

load probe
set generated [dict create]
set cell_of [dict create]
foreach part $parts {
    lassign $part name model nets size
    set kind [kind_of $model]
    set gen [sky130::sky130_fd_pr__${model}_defaults]
    switch $kind {
        nmos - pmos {
            lassign $size w l nf
            dict set gen w $w
            dict set gen l $l
            dict set gen nf $nf
            dict set gen topc 1
            dict set gen botc 0
            dict set gen viagt 100
            # Where the source is on a supply, its bar is at the far end of the fingers, so the
            # metal1 of each stripe covers only the part at its own bar's end: 70%, so that the
            # stripes face each other in metal1 over 40% of the finger, and 50% on the feed and
            # trim, which face not at all. The li1 left alone adds about 0.4 ohm to each of
            # Mind's terminals, 1 ohm to the load's and 1.5 ohm to the feed's, which the
            # extraction does not see.
            if {[lindex $nets 2] in $power_nets && $w >= 1.2} {
                set cover [expr {$name in {xind_p_xfeed xind_n_xfeed xind_p_xtrim xind_n_xtrim} ? 50 : 70}]
                dict set gen viadrn +$cover
                dict set gen viasrc -$cover
            }
        }
        res {
            dict set gen l [lindex $size 0]
            dict set gen viagt 100
        }
        mim {
            lassign $size w l
            dict set gen w $w
            dict set gen l $l
        }
    }
    set key [list $model $gen]
    if {![dict exists $generated $key]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$model probe_inst {*}$gen
        select cell probe_inst
        set def [instance list celldef]
        delete
        dict set generated $key $def
    }
    dict set cell_of $name [dict get $generated $key]
}
select clear
foreach def [lsort -unique [dict values $cell_of]] {
    writeall force $def
}
set geometry [dict create]
foreach def [lsort -unique [dict values $cell_of]] {
    dict set geometry $def [read_mag $def.mag]
}

# ---------------------------------------------------------------- terminals

# Each terminal is a bar {net layer y1 y2 x1 x2} over the part's own shapes of that net,
# drawn on to the net's riser column, plus the shapes that tie it to the device.
proc device_terminals {kind nets layers} {
    global pad power_nets
    set terms {}
    set hookups {}
    switch $kind {
        nmos - pmos {
            lassign $nets drain gate source body
            set diffc [expr {$kind eq "nmos" ? "ndiffc" : "pdiffc"}]
            set stripes [lsort -real -index 0 [lmap r [dict get $layers $diffc] {
                lassign $r a b c d
                list [expr {($a + $c) / 2.0}] [expr {$b - 0.03}] [expr {$d + 0.03}]
            }]]
            set top [tcl::mathfunc::min {*}[lmap s $stripes {lindex $s 2}]]
            set bottom [tcl::mathfunc::max {*}[lmap s $stripes {lindex $s 1}]]
            set y_drain [expr {$top - 0.3}]
            set y_source [expr {$y_drain - 0.6}]
            # A source on a supply takes its bar at the far end of the fingers, away from the
            # drain's bar and the band, so its riser crosses no finger.
            if {$source in $power_nets && $top - $bottom >= 1.2} {
                set y_source [expr {$bottom + 0.3}]
            }
            # Short fingers can't hold both bars, so the source stripes run on in metal1
            # below the diffusion; that needs the gate contacts all on top.
            set pads [dict get $layers polycont]
            set low_pads [lmap r $pads {if {[lindex $r 3] > 0} continue; set r}]
            set high_pads [lmap r $pads {if {[lindex $r 3] <= 0} continue; set r}]
            set k 0
            set drain_x {}
            set source_x {}
            foreach stripe $stripes {
                lassign $stripe x sy1 sy2
                if {$k % 2 == 0} {
                    if {$y_source - 0.16 < $sy1} {
                        if {$low_pads ne {}} {error "fingers too short for two bars with gate contacts below"}
                        lappend hookups [list metal1 [expr {$x - 0.115}] [expr {$y_source - 0.16}] [expr {$x + 0.115}] $sy2]
                    }
                    lappend hookups [list via1 [expr {$x - 0.13}] [expr {$y_source - 0.16}] [expr {$x + 0.13}] [expr {$y_source + 0.16}]]
                    lappend source_x $x
                } else {
                    lappend hookups [list via1 [expr {$x - 0.13}] [expr {$y_drain - 0.16}] [expr {$x + 0.13}] [expr {$y_drain + 0.16}]]
                    lappend drain_x $x
                }
                incr k
            }
            foreach net [list $drain $source] y [list $y_drain $y_source] xs [list $drain_x $source_x] {
                lappend terms [list $net metal2 [expr {$y - $pad / 2}] [expr {$y + $pad / 2}] \
                    [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
            }
            lassign [bounds $high_pads] gx1 gy1 gx2 gy2
            lappend terms [list $gate metal1 [expr {$gy1 - 0.03}] [expr {$gy2 + 0.03}] [expr {$gx1 - 0.06}] [expr {$gx2 + 0.06}]]
            # At l under 0.26 the generator contacts alternate fingers at the far end, so a
            # poly bar at each end ties every finger and the gate is taken from the near end.
            if {$low_pads ne {}} {
                set channel [dict get $layers [expr {$kind eq "nmos" ? "nmos" : "pmos"}]]
                lassign [bounds $channel] - cy1 - cy2
                lassign [bounds [dict get $layers poly]] px1 py1 px2 py2
                lappend hookups [list poly $px1 [expr {$cy2 + 0.11}] $px2 $py2]
                lappend hookups [list poly $px1 $py1 $px2 [expr {$cy1 - 0.11}]]
                lassign [bounds $low_pads] lx1 ly1 lx2 ly2
                set half [expr {max(($lx2 - $lx1) / 2.0 + 0.06, 0.22)}]
                set mid [expr {($lx1 + $lx2) / 2.0}]
                lappend hookups [list metal1 [expr {$mid - $half}] [expr {$ly1 - 0.03}] [expr {$mid + $half}] [expr {$ly2 + 0.03}]]
            }
            set tapc [expr {$kind eq "nmos" ? "psubdiffcont" : "nsubdiffcont"}]
            lassign [lindex [lsort -real -index 3 [dict get $layers $tapc]] end] rx1 ry1 rx2 ry2
            lappend terms [list $body metal1 [expr {$ry1 - 0.03}] [expr {$ry2 + 0.03}] $rx1 $rx2]
        }
        res {
            lassign $nets first second body
            set ends [lsort -real -index 1 [dict get $layers viali]]
            set ends [lmap r $ends {
                lassign $r a b c d
                if {$d - $b < 0.3} continue
                list $a $b $c $d
            }]
            foreach end [list [lindex $ends 0] [lindex $ends end]] node [list $first $second] {
                lassign $end a b c d
                set x [expr {($a + $c) / 2.0}]
                set y [expr {($b + $d) / 2.0}]
                lappend hookups [list via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]]
                lappend terms [list $node metal2 [expr {$y - $pad / 2}] [expr {$y + $pad / 2}] [expr {$x - 0.2}] [expr {$x + 0.2}]]
            }
            lassign [lindex [lsort -real -index 3 [dict get $layers psubdiffcont]] end] rx1 ry1 rx2 ry2
            lappend terms [list $body metal1 [expr {$ry1 - 0.03}] [expr {$ry2 + 0.03}] $rx1 $rx2]
        }
        mim {
            # the top plate is reached by a metal4 bar from the riser, the bottom plate by the
            # riser landing on its metal3 edge
            lassign $nets plate_top plate_bottom
            set plate [bounds [dict get $layers metal3]]
            set contact [bounds [dict get $layers mimcapcontact]]
            lassign $contact cx1 cy1 cx2 cy2
            set y [expr {($cy1 + $cy2) / 2.0}]
            lappend terms [list $plate_top metal4 [expr {$y - $pad / 2}] [expr {$y + $pad / 2}] \
                [expr {$cx1 + 0.2}] [expr {$cx1 + 0.2}]]
            lappend terms [list $plate_bottom metal3 [lindex $plate 1] [expr {[lindex $plate 1] + 0.4}] \
                [expr {[lindex $plate 0] + 0.3}] [expr {[lindex $plate 2] - 0.3}]]
        }
    }
    return [list $terms $hookups]
}

proc shift {r dx dy} {
    if {$r eq {}} {return {}}
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc mirror_rect {r} {
    if {$r eq {}} {return {}}
    lassign $r x1 y1 x2 y2
    return [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]]
}

# part geometry in the core's frame
set info [dict create]
foreach part $parts {
    lassign $part name model nets size x y flip columns
    set def [dict get $cell_of $name]
    set layers [dict get $geometry $def]
    set kind [kind_of $model]
    set all {}
    dict for {layer rects} $layers {
        if {$layer in {checkpaint fixed_bbox}} continue
        lappend all {*}$rects
    }
    lassign [device_terminals $kind $nets $layers] terms hookups
    set extent [bounds $all]
    set fixed [dict get $layers fixed_bbox]
    set pwell [expr {[dict exists $layers pwell] ? [bounds [dict get $layers pwell]] : {}}]
    if {$flip} {
        set terms [lmap t $terms {
            lassign $t net layer y1 y2
            lreplace $t 2 3 [expr {-$y2}] [expr {-$y1}]
        }]
        set hookups [lmap h $hookups {list [lindex $h 0] {*}[mirror_rect [lrange $h 1 4]]}]
        set extent [mirror_rect $extent]
        set fixed [mirror_rect $fixed]
        set pwell [mirror_rect $pwell]
    }
    set terms [lmap t $terms {
        lassign $t net layer y1 y2 x1 x2
        list $net $layer [expr {$y1 + $y}] [expr {$y2 + $y}] [expr {$x1 + $x}] [expr {$x2 + $x}]
    }]
    set hookups [lmap h $hookups {list [lindex $h 0] {*}[shift [lrange $h 1 4] $x $y]}]
    dict set info $name [dict create kind $kind def $def row [expr {$flip ? "a" : "b"}] \
        x $x y $y flip $flip extent [shift $extent $x $y] fixed $fixed pwell [shift $pwell $x $y] \
        terms $terms hookups $hookups columns $columns nets $nets]
}

# no two parts may overlap
set names [dict keys $info]
for {set i 0} {$i < [llength $names]} {incr i} {
    lassign [dict get $info [lindex $names $i] extent] ax1 ay1 ax2 ay2
    for {set j [expr {$i + 1}]} {$j < [llength $names]} {incr j} {
        lassign [dict get $info [lindex $names $j] extent] bx1 by1 bx2 by2
        if {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2} {
            error "[lindex $names $i] overlaps [lindex $names $j]"
        }
    }
}

# ---------------------------------------------------------------- risers

# {net column row part}: every part's nets, then each well group's ring tie
set risers {}
dict for {name part} $info {
    foreach {net offset} [dict get $part columns] {
        lappend risers [list $net [on_grid [expr {[dict get $part x] + $offset}]] [dict get $part row] $name]
    }
}
foreach {group members column} $well_groups {
    lappend risers [list vdd $column [dict get $info [lindex $members 0] row] ring:$group]
}

proc track_y {net} {
    global tracks
    return [lindex [dict get $tracks $net] 1]
}

# a track runs from its net's first riser to its last
set spans [dict create]
foreach riser $risers {
    lassign $riser net column
    if {$net in $power_nets} continue
    if {![dict exists $tracks $net]} {error "$net has no track"}
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] a b
        dict set spans $net [list [expr {min($a, $column)}] [expr {max($b, $column)}]]
    } else {
        dict set spans $net [list $column $column]
    }
}

# ---------------------------------------------------------------- drawing

load apf_pair
box 0 0 0 0
select clear

# devices and their terminal bars
dict for {name part} $info {
    dict with part {
        lassign $fixed fx1 fy1
        box [um [expr {$x + $fx1}]] [um [expr {$y + $fy1}]] [um [expr {$x + $fx1}]] [um [expr {$y + $fy1}]]
        if {$flip} {
            getcell $def v child 0 0 parent [um $x] [um $y]
        } else {
            getcell $def
        }
        identify $name
        select clear
        foreach shape $hookups {
            rect {*}$shape
        }
        foreach term $terms {
            lassign $term net layer y1 y2 x1 x2
            if {$kind eq "mim"} continue
            set column [on_grid [expr {$x + [dict get $columns $net]}]]
            rect $layer [expr {min($x1, $column - 0.2)}] $y1 [expr {max($x2, $column + 0.2)}] $y2
        }
    }
}

# deep n-wells: one per group, an n-well wall between the members so that each has its own
# p-well, listed with their body nets for the junction script
set wells_file [open [file rootname $out_gds].wells w]
puts $wells_file "# group part body_net x_um y_um"
set ring_bars [dict create]
foreach {group members column} $well_groups {
    set xs {}; set ys {}
    foreach name $members {
        lassign [dict get $info $name pwell] px1 py1 px2 py2
        lappend xs $px1 $px2; lappend ys $py1 $py2
    }
    set wx1 [tcl::mathfunc::min {*}$xs]; set wx2 [tcl::mathfunc::max {*}$xs]
    set wy1 [tcl::mathfunc::min {*}$ys]; set wy2 [tcl::mathfunc::max {*}$ys]
    set dx1 [expr {$wx1 - $dnwell_margin}]; set dx2 [expr {$wx2 + $dnwell_margin}]
    set dy1 [expr {$wy1 - $dnwell_margin}]; set dy2 [expr {$wy2 + $dnwell_margin}]
    box [um $dx1] [um $dy1] [um $dx2] [um $dy2]
    sky130::deep_nwell_draw
    set previous ""
    foreach name $members {
        lassign [dict get $info $name pwell] px1 - px2 -
        if {$previous ne ""} {rect nwell $previous $dy1 $px1 $dy2}
        set previous $px2
        puts $wells_file [format "%s %s %s %.3f %.3f" $group $name \
            [lindex [dict get $info $name nets] 3] [expr {($px1 + $px2) / 2.0}] [expr {($wy1 + $wy2) / 2.0}]]
    }
    # the ring's tap on the rail side carries vdd
    set row [dict get $info [lindex $members 0] row]
    set y_edge [expr {$row eq "a" ? $dy2 : $dy1}]
    rect viali [expr {$dx1 + 0.4}] [expr {$y_edge - 0.055}] [expr {$dx2 - 0.4}] [expr {$y_edge + 0.115}]
    rect metal1 [expr {$dx1 + 0.34}] [expr {$y_edge - 0.085}] [expr {$dx2 - 0.34}] [expr {$y_edge + 0.145}]
    dict set ring_bars $group [list [expr {$y_edge - 0.085}] [expr {$y_edge + 0.145}]]
}
close $wells_file

# Risers: metal3, sensitive nets to their band track, static nets to the static channel,
# supplies to their row's rail. Risers of two nets may share a column only where they do not
# meet.
set drawn [dict create]
foreach riser $risers {
    lassign $riser net column row name
    if {$net in $power_nets} {
        set yt [dict get $rail_y $row,$net]
    } else {
        set yt [track_y $net]
    }
    set ys [list $yt]
    if {[string match ring:* $name]} {
        lassign [dict get $ring_bars [string range $name 5 end]] y1 y2
        set y [expr {($y1 + $y2) / 2.0}]
        rect via1 [expr {$column - 0.16}] [expr {$y - 0.13}] [expr {$column + 0.16}] [expr {$y + 0.13}]
        square via2 $column $y $pad
        lappend ys $y
    } else {
        foreach term [dict get $info $name terms] {
            lassign $term tnet layer y1 y2 x1 x2
            if {$tnet ne $net} continue
            set y [expr {($y1 + $y2) / 2.0}]
            switch $layer {
                metal1 {
                    rect via1 [expr {$column - 0.16}] [expr {$y - 0.13}] [expr {$column + 0.16}] [expr {$y + 0.13}]
                    square via2 $column $y $pad
                }
                metal2 {square via2 $column $y $pad}
                metal3 {set y [expr {$y1 + 0.3}]}
                metal4 {
                    square via3 $column $y $pad
                    rect metal4 [expr {$column - $pad / 2}] [expr {$y - $pad / 2}] $x2 [expr {$y + $pad / 2}]
                }
            }
            lappend ys $y
        }
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - $pad / 2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + $pad / 2}]
    foreach other [dict get [dict merge [dict create $column {}] $drawn] $column] {
        lassign $other onet oy1 oy2
        if {$onet ne $net && $y1 < $oy2 + 0.3 && $oy1 < $y2 + 0.3} {error "risers of $net and $onet meet at x = $column"}
    }
    dict lappend drawn $column [list $net $y1 $y2]
    rect metal3 [expr {$column - $pad / 2}] $y1 [expr {$column + $pad / 2}] $y2
    if {$net ni $power_nets && [lindex [dict get $tracks $net] 0] eq "metal2"} {
        square via2 $column $yt $pad
    } else {
        square via3 $column $yt $pad
    }
}

# signal tracks
dict for {net span} $spans {
    lassign $span a b
    lassign [dict get $tracks $net] layer y
    rect $layer [expr {$a - 0.4}] [expr {$y - $pad / 2}] [expr {$b + 0.4}] [expr {$y + $pad / 2}]
}

# supply rails, each pair joined by its metal3 strap
foreach {net strap} $straps {
    foreach row {a b} {
        set y [dict get $rail_y $row,$net]
        rect metal4 $rail_x1 [expr {$y - $rail_width / 2}] $rail_x2 [expr {$y + $rail_width / 2}]
        rect via3 [expr {$strap - 0.6}] [expr {$y - 0.3}] [expr {$strap + 0.6}] [expr {$y + 0.3}]
    }
    rect metal3 [expr {$strap - 1.0}] [expr {[dict get $rail_y b,$net] - $rail_width / 2}] \
        [expr {$strap + 1.0}] [expr {[dict get $rail_y a,$net] + $rail_width / 2}]
}

# guard rings
# The top and bottom runs lie under the vss rails and are tied to them at each wall; a wall
# between two rings jogs across the band below every metal the band uses.
proc tap_run {x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2) - 0.205}]; set xb [expr {max($x1, $x2) + 0.205}]
    set ya [expr {min($y1, $y2) - 0.205}]; set yb [expr {max($y1, $y2) + 0.205}]
    rect psubdiff $xa $ya $xb $yb
    rect li $xa $ya $xb $yb
    rect psubdiffcont [expr {$xa + 0.12}] [expr {$ya + 0.12}] [expr {$xb - 0.12}] [expr {$yb - 0.12}]
}
proc tap_tie {x y} {
    square viali $x $y 0.4
    square via1 $x $y 0.4
    square via2 $x $y 0.4
    square via3 $x $y 0.4
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.4}]
}
set ring_top [dict get $rail_y a,vss]
set ring_bottom [dict get $rail_y b,vss]
set ring_left [lindex $ring_walls 0 0]
set ring_right [lindex $ring_walls end 0]
tap_run $ring_left $ring_top $ring_right $ring_top
tap_run $ring_left $ring_bottom $ring_right $ring_bottom
foreach wall $ring_walls {
    lassign $wall xa xb
    tap_run $xa $ring_top $xa $ring_jog
    tap_run $xa $ring_jog $xb $ring_jog
    tap_run $xb $ring_jog $xb $ring_bottom
    tap_tie $xa $ring_top
    tap_tie $xb $ring_bottom
}

# pin labels on their tracks and on the upper rails
set index 0
foreach port $ports {
    if {$port in $power_nets} {
        set y [dict get $rail_y a,$port]
        box [um $rail_x1] [um [expr {$y - $rail_width / 2}]] [um $rail_x2] [um [expr {$y + $rail_width / 2}]]
        set layer metal4
    } else {
        lassign [dict get $spans $port] a b
        lassign [dict get $tracks $port] layer y
        box [um [expr {$a - $pad / 2}]] [um [expr {$y - $pad / 2}]] [um [expr {$b + $pad / 2}]] [um [expr {$y + $pad / 2}]]
    }
    label $port c $layer
    port make [incr index]
}

select top cell
puts "apf_pair: [llength $parts] parts, [llength $risers] risers"
puts "apf_pair: bbox [box values]"
gds write $out_gds
quit -noprompt
