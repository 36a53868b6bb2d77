* sopra-delay devices: nfet_01v8 at the core's density, per mS of gm
* A diode copy sets the gate for 17.6 uA/um, the density of Mind and M1 in the cut, and a
* twin with its drain held at 0.8 V is measured. Mind's drain sits lower (0.55 V at tt).

Iset vdd diode 387u
Xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=4 ad=2.392 as=3.589 pd=22.32 ps=33.48
Vdd vdd 0 {vdd}
Ecopy gate_dc 0 diode 0 1
Vgate gate gate_dc dc 0 ac 1
Vdrain drain 0 dc 0.8 ac 0
Xtwin drain gate 0 0 sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=4 ad=2.392 as=3.589 pd=22.32 ps=33.48

.control
op
let vgs_v = v(diode)
echo "vgs_v = $&vgs_v"
ac lin 1 1g 1g
let drain_current = i(vdrain)
let gate_current = i(vgate)
let gm_ms = 1000 * real(-drain_current)
let cgg_ff = 1e15 * imag(gate_current) / (2 * pi * 1e9)
let cgd_ff = 1e15 * imag(drain_current) / (2 * pi * 1e9)
alter vgate acmag=0
alter vdrain acmag=1
ac lin 1 1g 1g
let drain_current = i(vdrain)
let cdd_ff = -1e15 * imag(drain_current) / (2 * pi * 1e9)
let gm_per_id = ac1.gm_ms / 0.387
let gm_per_um = 1000 * ac1.gm_ms / 22
let cgd_per_ms = abs(ac1.cgd_ff) / ac1.gm_ms
let cgg_per_ms = abs(ac1.cgg_ff) / ac1.gm_ms
let cdd_per_ms = cdd_ff / ac1.gm_ms
let junction_per_ms = (cdd_ff - abs(ac1.cgd_ff)) / ac1.gm_ms
echo "gm_ms = $&ac1.gm_ms"
echo "gm_per_id = $&gm_per_id"
echo "gm_us_per_um = $&gm_per_um"
echo "cgg_ff_per_ms = $&cgg_per_ms"
echo "cgd_ff_per_ms = $&cgd_per_ms"
echo "cdd_ff_per_ms = $&cdd_per_ms"
echo "junction_ff_per_ms = $&junction_per_ms"
.endc
.end
