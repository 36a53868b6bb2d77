* sopra-delay wakeup, small signal: phase delay at 1 GHz at the enabled operating point, code 4
.include benches/lib/surroundings.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vd2 d2 0 {vdd}
Vd1 d1 0 0
Vd0 d0 0 0

Ecm cm 0 vcm 0 1
Vsig_p srcp cm dc 0 ac 0.5
Vsig_n srcn cm dc 0 ac 0.5 180

.control
op
let trim_p = v(xdut.trim_p)
let trim_n = v(xdut.trim_n)
echo "wake_ac_op trim_p $&trim_p trim_n $&trim_n"

ac lin 1 1g 1g
let h = (v(outp) - v(outn)) / (v(srcp) - v(srcn))
let h_re = real(h)
let h_im = imag(h)
let freq = real(frequency)
echo "wake_ac freq $&freq h_re $&h_re h_im $&h_im"
.endc
