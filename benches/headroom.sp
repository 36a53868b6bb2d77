* sopra-delay headroom: stack voltages of one half at code 4
.include ip/apf_pair.sp
.include ip/sopra_delay.sp
.include benches/lib/driver.sp

Vdd vdd 0 {vdd}
Vbench vbench 0 1.8
Ven en 0 {vdd}
Vd2 d2 0 {vdd}
Vd1 d1 0 0
Vd0 d0 0 0

Xdut inp inn outp outn d2 d1 d0 en iref vcm vdd 0 sopra_delay
Xref iref vbench iref_feed

Ecm cm 0 vcm 0 1
Vsig_p srcp cm 0
Vsig_n srcn cm 0
Xdrv srcp srcn inp inn driver
Cload_p outp 0 150f
Cload_n outn 0 150f

.control
op
let vgs1_v = v(inp) - v(xdut.xcore.port_p)
let vgsi_v = v(xdut.xcore.gate_p)
let vgs_sum_v = vgs1_v + vgsi_v
let port_v = v(xdut.xcore.port_p)
let drain_v = v(xdut.drain_p)
let load_vsd_v = v(vdd) - v(xdut.drain_p)
let input_offset_mv = 1000 * (v(inp) - v(xdut.drain_p))
echo "vgs1_v = $&vgs1_v"
echo "vgsi_v = $&vgsi_v"
echo "vgs_sum_v = $&vgs_sum_v"
echo "port_v = $&port_v"
echo "drain_v = $&drain_v"
echo "load_vsd_v = $&load_vsd_v"
echo "input_offset_mv = $&input_offset_mv"
.endc
.end
