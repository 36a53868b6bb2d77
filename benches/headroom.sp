* sopra-delay headroom: stack voltages of one half at code 4, the load's margin, the en switch
.include benches/lib/fixture.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vd2 d2 0 {vdd}
Vd1 d1 0 0
Vd0 d0 0 0

Ecm cm 0 vcm 0 1
Vsig_p srcp cm 0
Vsig_n srcn cm 0

.control
save all @m.xdut.xcore.xhalf_p.xload.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xhalf_p.xload.msky130_fd_pr__pfet_01v8[gds]
+ @m.xdut.xcore.xind_p.xsw_en.msky130_fd_pr__nfet_01v8[gds]
op
let vgs1_v = v(inp) - v(xdut.xcore.port_p)
let vgsi_v = v(xdut.xcore.gate_p)
let vgs_sum_v = vgs1_v + vgsi_v
let port_v = v(xdut.xcore.port_p)
let drain_v = v(xdut.drain_p)
let load_vsd_v = v(vdd) - v(xdut.drain_p)
let load_vdsat_v = abs(@m.xdut.xcore.xhalf_p.xload.msky130_fd_pr__pfet_01v8[vdsat])
let load_margin_v = load_vsd_v - load_vdsat_v
let load_rout_kohm = 1e-3 / @m.xdut.xcore.xhalf_p.xload.msky130_fd_pr__pfet_01v8[gds]
let input_offset_mv = 1000 * (v(inp) - v(xdut.drain_p))
echo "vgs1_v = $&vgs1_v"
echo "vgsi_v = $&vgsi_v"
echo "vgs_sum_v = $&vgs_sum_v"
echo "port_v = $&port_v"
echo "drain_v = $&drain_v"
echo "load_vsd_v = $&load_vsd_v"
echo "load_vdsat_v = $&load_vdsat_v"
echo "load_margin_v = $&load_margin_v"
echo "load_rout_kohm = $&load_rout_kohm"
echo "input_offset_mv = $&input_offset_mv"

* conductance of the en branch's switch
let switch_ms = 1000 * @m.xdut.xcore.xind_p.xsw_en.msky130_fd_pr__nfet_01v8[gds]
echo "switch_ms = $&switch_ms"
.endc
.end
