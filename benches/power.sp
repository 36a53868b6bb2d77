* sopra-delay power: supply current enabled at code 4, power-down current at codes 0 and 7
.include benches/lib/fixture.sp

.param code=4
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
Vd2 d2 0 {vdd*floor(code/4)}
Vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd0 d0 0 {vdd*(code-2*floor(code/2))}

* driver common mode
* The driving stage holds its operating common mode through power-down, so vcm is
* sampled at 290 ns and held, instead of following vcm down.
Ecopy vcm_copy 0 vcm 0 1
Shold vcm_copy cm_held sample 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
Vsample sample 0 pwl(0 1 290n 1 290.1n 0)
Chold cm_held 0 1n
Ecm cm 0 cm_held 0 1
Vsig_p srcp cm 0
Vsig_n srcn cm 0

.control
tran 100p 300n
meas tran idd_on avg i(vdd) from=150n to=290n
let idd_on_ma = -1000 * idd_on
echo "idd_on_ma = $&idd_on_ma"

foreach k 0 7
  alterparam code=$k
  reset
  tran 1n 1300n
  meas tran supply_off avg i(vdd) from=900n to=1300n
  meas tran pin_off avg i(viref_meter) from=900n to=1300n
  let idd_pd = 1e6 * (pin_off - supply_off)
  echo "idd_pd_code{$k}_ua = $&idd_pd"
  set idd_pd_code$k = $&idd_pd
end
compose pd_currents values $idd_pd_code0 $idd_pd_code7
let idd_pd_ua = vecmax(pd_currents)
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
