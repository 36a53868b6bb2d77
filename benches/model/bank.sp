* sopra-delay model bench: R_P bank and port conductance of one active inductor at the macro's operating point
* The bank and the port's DC conductance are resistive, and the extraction adds capacitance
* only, so the block's schematic gives the drawn core's values.
.include ip/active_inductor.sp

.param code=4 inject=0 port_step=0
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vd2 d2 0 {vdd*floor(code/4)}
Vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd0 d0 0 {vdd*(code-2*floor(code/2))}
Vvbp vbp 0 {vbp_v}
Vtrim trim 0 {trim_v}
Vport port 0 {port_v + port_step}
Igate 0 gate {inject}
Xind port gate d2 d1 d0 en vbp trim vdd 0 active_inductor

.control
* R_P at each code from a 10 uA step into the gate
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  alterparam inject=0
  reset
  op
  let drop = v(gate) - v(port)
  set idle = $&drop
  alterparam inject=10u
  reset
  op
  let r_value = (v(gate) - v(port) - $idle) / 10u
  echo "bank code $k r_p $&r_value"
end

* port conductance at code 4 from steps of 5 mV
alterparam code=4
alterparam inject=0
foreach step -5m 0 5m
  alterparam port_step=$step
  reset
  op
  let into_port = -i(vport)
  let volts = v(port)
  echo "port v $&volts i $&into_port"
end
.endc
