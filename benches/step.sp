* sopra-delay step: ringing after differential and common-mode steps, codes 0 and 7
.include benches/lib/fixture.sp

.param code=0
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vd2 d2 0 {vdd*floor(code/4)}
Vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd0 d0 0 {vdd*(code-2*floor(code/2))}

* 50 mV differential step at 20 ns, 50 mV common-mode step at 40 ns, 30 ps edges
Ecm cm 0 vcm 0 1
Vsig_p srcp cm pwl(0 0 20n 0 20.03n 25m 40n 25m 40.03n 75m)
Vsig_n srcn cm pwl(0 0 20n 0 20.03n -25m 40n -25m 40.03n 25m)

.control
foreach k 0 7
  alterparam code=$k
  reset
  tran 5p 50n
  let out = v(outp) - v(outn)
  meas tran before avg out from=15n to=19.9n
  meas tran after avg out from=35n to=39.9n
  meas tran ring_dm pp out from=25n to=30n
  meas tran ring_cm pp out from=45n to=50n
  compose pair values $&ring_dm $&ring_cm
  let ring = 100 * vecmax(pair) / abs(after - before)
  echo "ring_code{$k}_pct = $&ring"
  set ring_code$k = $&ring
end
compose rings values $ring_code0 $ring_code7
let ring_pct = vecmax(rings)
echo "ring_pct = $&ring_pct"
.endc
.end
