* sopra-line ac: group delay and gain at the four taps, every section at the same code, codes 0 to 7
.include benches/lib/line_surroundings.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

Ecm cm 0 vcm 0 1
Vsig_p srcp cm dc 0 ac 0.5
Vsig_n srcn cm dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5 6 7
  alterparam code1=$k
  alterparam code2=$k
  alterparam code3=$k
  alterparam code4=$k
  reset
  ac dec 100 10meg 3g
  let vsrc = v(srcp) - v(srcn)
  let h1 = (v(tap1p) - v(tap1n)) / vsrc
  let h2 = (v(tap2p) - v(tap2n)) / vsrc
  let h3 = (v(tap3p) - v(tap3n)) / vsrc
  let h4 = (v(tap4p) - v(tap4n)) / vsrc
  wrdata line_code{$k}.txt real(h1) imag(h1) real(h2) imag(h2) real(h3) imag(h3) real(h4) imag(h4)
end
.endc
.end
