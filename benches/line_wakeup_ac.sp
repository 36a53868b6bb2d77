* sopra-line wakeup, small signal: phase delay at 0.5 GHz at tap 4, enabled operating point, code 4
.include benches/lib/line_surroundings.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

Ecm cm 0 vcm 0 1
Vsig_p srcp cm dc 0 ac 0.5
Vsig_n srcn cm dc 0 ac 0.5 180

.control
op
foreach s 1 2 3 4
  let trim_p = v(xdut.xsection{$s}.trim_p)
  let trim_n = v(xdut.xsection{$s}.trim_n)
  echo "wake_ac_op_section{$s} trim_p $&trim_p trim_n $&trim_n"
end

* Tap 4 can lag by more than half a period, so the phase is followed up from 2.5 MHz.
ac lin 200 2.5meg 0.5g
let h = (v(tap4p) - v(tap4n)) / (v(srcp) - v(srcn))
let phase = cph(h)
let last = length(frequency) - 1
let h_re = real(h[last])
let h_im = imag(h[last])
let phase_end = phase[last]
let freq = real(frequency[last])
echo "wake_ac freq $&freq h_re $&h_re h_im $&h_im"
echo "wake_ac_phase phase $&phase_end"
.endc
