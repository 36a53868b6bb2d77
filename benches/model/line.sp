* sopra-delay line model bench: source to each tap of the whole line, at the code sets that the bench sets
.include benches/lib/line_surroundings.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

Ecm cm 0 vcm 0 1
Vsig_p srcp cm dc 0 ac 0.5
Vsig_n srcn cm dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames

* code sets
* measure/line_model_bench.py sets sets and code1 to code4, one list entry a set.
foreach k $sets
  alterparam code1=$code1[$k]
  alterparam code2=$code2[$k]
  alterparam code3=$code3[$k]
  alterparam code4=$code4[$k]
  reset
  ac dec 50 10meg 3g
  let source = v(srcp) - v(srcn)
  let h1 = (v(tap1p) - v(tap1n)) / source
  let h2 = (v(tap2p) - v(tap2n)) / source
  let h3 = (v(tap3p) - v(tap3n)) / source
  let h4 = (v(tap4p) - v(tap4n)) / source
  wrdata line_set{$k}.txt real(h1) imag(h1) real(h2) imag(h2) real(h3) imag(h3) real(h4) imag(h4)
end
.endc
