* sopra-line headroom: the line driver's output source at the operating point, code 4
.include benches/lib/line_surroundings.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

Ecm cm 0 vcm 0 1
Vsig_p srcp cm 0
Vsig_n srcn cm 0

.control
save all @m.xdut.xdriver1.xsource_p.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xdriver1.xsource_p.msky130_fd_pr__pfet_01v8[gds]
op
let source_vsd_v = v(vdd) - v(xdut.in2_p)
let source_vdsat_v = abs(@m.xdut.xdriver1.xsource_p.msky130_fd_pr__pfet_01v8[vdsat])
let source_margin_v = source_vsd_v - source_vdsat_v
let source_rout_kohm = 1e-3 / @m.xdut.xdriver1.xsource_p.msky130_fd_pr__pfet_01v8[gds]
let out_cm_offset_mv = 1000 * ((v(xdut.in2_p) + v(xdut.in2_n)) / 2 - v(vcm))
echo "source_vsd_v = $&source_vsd_v"
echo "source_vdsat_v = $&source_vdsat_v"
echo "source_margin_v = $&source_margin_v"
echo "source_rout_kohm = $&source_rout_kohm"
echo "out_cm_offset_mv = $&out_cm_offset_mv"
.endc
.end
