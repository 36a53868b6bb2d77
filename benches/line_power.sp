* sopra-line power: supply current enabled at code 4, and each line driver's share
.include benches/lib/line_surroundings.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

Ecm cm 0 vcm 0 1
Vsig_p srcp cm 0
Vsig_n srcn cm 0

.control
op
let idd_on_ma = -1000 * i(vdd)
echo "idd_on_ma = $&idd_on_ma"
.endc
.end
