* sopra-line bench surroundings: the line's top level, its 100 ohm source, reference feed and tap loads
* Benches set vdd, en, the codes (code1 to code4) and srcp, srcn about the common-mode node cm.
.include ip/line_section.sp
.include ip/sopra_line.sp
.include benches/lib/driver.sp

.param code1=4 code2=4 code3=4 code4=4

Vbench vbench 0 1.8
Xdut inp inn tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ c1_d2 c1_d1 c1_d0 c2_d2 c2_d1 c2_d0 c3_d2 c3_d1 c3_d0 c4_d2 c4_d1 c4_d0 en iref_pin vcm vdd 0 sopra_line
Xref iref vbench iref_feed
Viref_meter iref iref_pin 0
Xdrv srcp srcn inp inn driver

* code pins
Vc1_d2 c1_d2 0 {vdd*floor(code1/4)}
Vc1_d1 c1_d1 0 {vdd*(floor(code1/2)-2*floor(code1/4))}
Vc1_d0 c1_d0 0 {vdd*(code1-2*floor(code1/2))}
Vc2_d2 c2_d2 0 {vdd*floor(code2/4)}
Vc2_d1 c2_d1 0 {vdd*(floor(code2/2)-2*floor(code2/4))}
Vc2_d0 c2_d0 0 {vdd*(code2-2*floor(code2/2))}
Vc3_d2 c3_d2 0 {vdd*floor(code3/4)}
Vc3_d1 c3_d1 0 {vdd*(floor(code3/2)-2*floor(code3/4))}
Vc3_d0 c3_d0 0 {vdd*(code3-2*floor(code3/2))}
Vc4_d2 c4_d2 0 {vdd*floor(code4/4)}
Vc4_d1 c4_d1 0 {vdd*(floor(code4/2)-2*floor(code4/4))}
Vc4_d0 c4_d0 0 {vdd*(code4-2*floor(code4/2))}

* tap loads
Cload_tap1p tap1p 0 150f
Cload_tap1n tap1n 0 150f
Cload_tap2p tap2p 0 150f
Cload_tap2n tap2n 0 150f
Cload_tap3p tap3p 0 150f
Cload_tap3n tap3n 0 150f
Cload_tap4p tap4p 0 150f
Cload_tap4n tap4n 0 150f
