* sopra-delay ac: group delay and gain at the eight codes
.include benches/lib/fixture.sp

.param code=4
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vd2 d2 0 {vdd*floor(code/4)}
Vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd0 d0 0 {vdd*(code-2*floor(code/2))}

* source around the replica common mode
Ecm cm 0 vcm 0 1
Vsig_p srcp cm dc 0 ac 0.5
Vsig_n srcn cm dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  ac dec 100 10meg 3g
  let h = (v(outp) - v(outn)) / (v(srcp) - v(srcn))
  wrdata ac_code{$k}.txt real(h) imag(h)
end
.endc
.end
