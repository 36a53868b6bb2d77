* sopra-delay line model bench: source to each tap of the whole line, at the code sets that the bench sets
.include benches/lib/driver.sp

.param c1=4 c2=4 c3=4 c4=4
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vc1_d2 c1_d2 0 {vdd*floor(c1/4)}
Vc1_d1 c1_d1 0 {vdd*(floor(c1/2)-2*floor(c1/4))}
Vc1_d0 c1_d0 0 {vdd*(c1-2*floor(c1/2))}
Vc2_d2 c2_d2 0 {vdd*floor(c2/4)}
Vc2_d1 c2_d1 0 {vdd*(floor(c2/2)-2*floor(c2/4))}
Vc2_d0 c2_d0 0 {vdd*(c2-2*floor(c2/2))}
Vc3_d2 c3_d2 0 {vdd*floor(c3/4)}
Vc3_d1 c3_d1 0 {vdd*(floor(c3/2)-2*floor(c3/4))}
Vc3_d0 c3_d0 0 {vdd*(c3-2*floor(c3/2))}
Vc4_d2 c4_d2 0 {vdd*floor(c4/4)}
Vc4_d1 c4_d1 0 {vdd*(floor(c4/2)-2*floor(c4/4))}
Vc4_d0 c4_d0 0 {vdd*(c4-2*floor(c4/2))}

Vbench vbench 0 1.8
Xref iref vbench iref_feed
Viref_meter iref iref_pin 0

Ecm cm 0 vcm 0 1
Vsig_p srcp cm dc 0 ac 0.5
Vsig_n srcn cm dc 0 ac 0.5 180
Xsource srcp srcn inp inn driver
Xdut inp inn tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ c1_d2 c1_d1 c1_d0 c2_d2 c2_d1 c2_d0 c3_d2 c3_d1 c3_d0 c4_d2 c4_d1 c4_d0 en iref_pin vcm vdd 0 sopra_line

Cload1_p tap1p 0 150f
Cload1_n tap1n 0 150f
Cload2_p tap2p 0 150f
Cload2_n tap2n 0 150f
Cload3_p tap3p 0 150f
Cload3_n tap3n 0 150f
Cload4_p tap4p 0 150f
Cload4_n tap4n 0 150f

.control
set wr_singlescale
set wr_vecnames

* code sets
* measure/line_model_bench.py sets sets and code1 to code4, one list entry a set.
foreach k $sets
  alterparam c1=$code1[$k]
  alterparam c2=$code2[$k]
  alterparam c3=$code3[$k]
  alterparam c4=$code4[$k]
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
