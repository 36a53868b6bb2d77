* sopra-delay line model bench: the line's first three sections and two drivers, codes 0, 4 and 7, supply steps
.include ip/line_section.sp
.include benches/lib/driver.sp

.param code=4 supply_step=0
Vdd vdd 0 {vdd + supply_step}
Ven en 0 {vdd + supply_step}
Vd2 d2 0 {(vdd + supply_step)*floor(code/4)}
Vd1 d1 0 {(vdd + supply_step)*(floor(code/2)-2*floor(code/4))}
Vd0 d0 0 {(vdd + supply_step)*(code-2*floor(code/2))}

Vbench vbench 0 1.8
Xref iref vbench iref_feed
Xbias iref en vbp vbn vcm vdd 0 bias

* source, then section, driver, section, driver, section, wired as the line
* The first two sections carry a driver on their drains, as sections 1 to 3 of the line do,
* and the third none, as section 4.
Ecm cm 0 vcm 0 1
Vsig_p srcp cm dc 0 ac 0.5
Vsig_n srcn cm dc 0 ac 0.5 180
Xsource srcp srcn inp inn driver
Xfirst inp inn tap1_p tap1_n drain1_p drain1_n d2 d1 d0 en vbp vbn vdd 0 line_section
Xdriver1 drain1_p drain1_n in2_p in2_n d2 d1 d0 en vcm vbp vbn vdd 0 line_driver
Xstage in2_p in2_n tap2_p tap2_n drain2_p drain2_n d2 d1 d0 en vbp vbn vdd 0 line_section
Xdriver2 drain2_p drain2_n in3_p in3_n d2 d1 d0 en vcm vbp vbn vdd 0 line_driver
Xlast in3_p in3_n tap3_p tap3_n drain3_p drain3_n d2 d1 d0 en vbp vbn vdd 0 line_section

* the line's wire estimates
Cwire_vbp vbp 0 126f
Cwire_vbn vbn 0 126f
Cwire_vcm vcm 0 95f
Cwire_in2_p in2_p 0 10f
Cwire_in2_n in2_n 0 10f
Cwire_in3_p in3_p 0 10f
Cwire_in3_n in3_n 0 10f

Cload1_p tap1_p 0 150f
Cload1_n tap1_n 0 150f
Cload2_p tap2_p 0 150f
Cload2_n tap2_n 0 150f
Cload3_p tap3_p 0 150f
Cload3_n tap3_n 0 150f

.control
set wr_singlescale
set wr_vecnames

* operating points that the bank runs at, p half of each section, code 4
op
let vbp_v = v(vbp)
let port_v = v(xfirst.xcore.port_p)
let trim_v = v(xfirst.trim_p)
echo "operating_point first port_v $&port_v vbp_v $&vbp_v trim_v $&trim_v"
let port_v = v(xstage.xcore.port_p)
let trim_v = v(xstage.trim_p)
echo "operating_point stage port_v $&port_v vbp_v $&vbp_v trim_v $&trim_v"
let port_v = v(xlast.xcore.port_p)
let trim_v = v(xlast.trim_p)
echo "operating_point last port_v $&port_v vbp_v $&vbp_v trim_v $&trim_v"

* codes, the same in every section and driver
* Each part runs from the tap before it (the source for the first) to its own tap, and each
* section alone from its input pins to its drains.
foreach k 0 4 7
  alterparam code=$k
  reset
  ac dec 50 10meg 3g
  let h_first = (v(tap1_p) - v(tap1_n)) / (v(srcp) - v(srcn))
  let h_first_section = (v(drain1_p) - v(drain1_n)) / (v(inp) - v(inn))
  let h_stage = (v(tap2_p) - v(tap2_n)) / (v(tap1_p) - v(tap1_n))
  let h_stage_section = (v(drain2_p) - v(drain2_n)) / (v(in2_p) - v(in2_n))
  let h_last = (v(tap3_p) - v(tap3_n)) / (v(tap2_p) - v(tap2_n))
  let h_last_section = (v(drain3_p) - v(drain3_n)) / (v(in3_p) - v(in3_n))
  wrdata stages_code{$k}.txt real(h_first) imag(h_first) real(h_first_section) imag(h_first_section) real(h_stage) imag(h_stage) real(h_stage_section) imag(h_stage_section) real(h_last) imag(h_last) real(h_last_section) imag(h_last_section)
end

* supply steps at code 4
* measure/line_model_bench.py sets supply_low and supply_high, 30 mV each way and inside the
* specified supply range.
alterparam code=4
alterparam supply_step=$supply_low
reset
ac dec 50 10meg 3g
let h_first = (v(tap1_p) - v(tap1_n)) / (v(srcp) - v(srcn))
let h_stage = (v(tap2_p) - v(tap2_n)) / (v(tap1_p) - v(tap1_n))
let h_last = (v(tap3_p) - v(tap3_n)) / (v(tap2_p) - v(tap2_n))
wrdata stages_supply_low.txt real(h_first) imag(h_first) real(h_stage) imag(h_stage) real(h_last) imag(h_last)
alterparam supply_step=$supply_high
reset
ac dec 50 10meg 3g
let h_first = (v(tap1_p) - v(tap1_n)) / (v(srcp) - v(srcn))
let h_stage = (v(tap2_p) - v(tap2_n)) / (v(tap1_p) - v(tap1_n))
let h_last = (v(tap3_p) - v(tap3_n)) / (v(tap2_p) - v(tap2_n))
wrdata stages_supply_high.txt real(h_first) imag(h_first) real(h_stage) imag(h_stage) real(h_last) imag(h_last)
.endc
