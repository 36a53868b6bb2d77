* sopra-delay line stage netlist: bias, section 1 with its taps, line driver, section 2 with its taps
* The deck sets vdd, en, the code pins, the source about cm, and vcm_driver, the driver's vcm pin.
.include ip/apf_pair.sp
.include benches/lib/driver.sp

* bias and reference
Vbench vbench 0 1.8
Xref iref vbench iref_feed
Viref_meter iref iref_pin 0
Xbias iref_pin en vbp vbn vcm vdd 0 bias

* section 1 and tap 1
Xdrv srcp srcn inp inn driver
Xcore1 inp inn drain1_p drain1_n d2 d1 d0 en vbp trim1_p trim1_n vdd 0 apf_pair
Xservo1 inp inn drain1_p drain1_n trim1_p trim1_n en vbp vbn vdd 0 servo
Xtap1_p drain1_n tap1_p vbn vdd 0 out_buffer
Xtap1_n drain1_p tap1_n vbn vdd 0 out_buffer
Cload1_p tap1_p 0 150f
Cload1_n tap1_n 0 150f

* line driver, on a supply of its own for its current
Vdd_driver vdd_driver vdd 0
Xline drain1_p drain1_n in2_p in2_n d2 d1 d0 en vcm_driver vbp vbn vdd_driver 0 line_driver

* section 2 and tap 2
Xcore2 in2_p in2_n drain2_p drain2_n d2 d1 d0 en vbp trim2_p trim2_n vdd 0 apf_pair
Xservo2 in2_p in2_n drain2_p drain2_n trim2_p trim2_n en vbp vbn vdd 0 servo
Xtap2_p drain2_n tap2_p vbn vdd 0 out_buffer
Xtap2_n drain2_p tap2_n vbn vdd 0 out_buffer
Cload2_p tap2_p 0 150f
Cload2_n tap2_n 0 150f

* wires
* The macro's own estimates for each section, and about 300 um from a section's drains
* through the driver to the next section's inputs.
Cwire_vbp vbp 0 40f
Cwire_vbn vbn 0 61f
Cwire1_drain_p drain1_p 0 31f
Cwire1_drain_n drain1_n 0 31f
Cwire1_in_p inp 0 13.1f
Cwire1_in_n inn 0 13.1f
Cwire2_in_p in2_p 0 15f
Cwire2_in_n in2_n 0 15f
Cwire2_drain_p drain2_p 0 16.8f
Cwire2_drain_n drain2_n 0 15.6f
