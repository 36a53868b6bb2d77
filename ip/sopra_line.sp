* sopra-line: four sections in cascade with a tap after each, three line drivers, one bias

.subckt sopra_line inp inn tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n
+ c1_d2 c1_d1 c1_d0 c2_d2 c2_d1 c2_d0 c3_d2 c3_d1 c3_d0 c4_d2 c4_d1 c4_d0 en iref vcm vdd vss

Xbias iref en vbp vbn vcm vdd vss bias

* sections and drivers
* The section and the driver both invert, so each driver takes its section's drains in the
* order of the section's inputs, and every tap has the macro's sign.
Xsection1 inp inn tap1p tap1n drain1_p drain1_n c1_d2 c1_d1 c1_d0 en vbp vbn vdd vss line_section
Xdriver1 drain1_p drain1_n in2_p in2_n c1_d2 c1_d1 c1_d0 en vcm vbp vbn vdd vss line_driver
Xsection2 in2_p in2_n tap2p tap2n drain2_p drain2_n c2_d2 c2_d1 c2_d0 en vbp vbn vdd vss line_section
Xdriver2 drain2_p drain2_n in3_p in3_n c2_d2 c2_d1 c2_d0 en vcm vbp vbn vdd vss line_driver
Xsection3 in3_p in3_n tap3p tap3n drain3_p drain3_n c3_d2 c3_d1 c3_d0 en vbp vbn vdd vss line_section
Xdriver3 drain3_p drain3_n in4_p in4_n c3_d2 c3_d1 c3_d0 en vcm vbp vbn vdd vss line_driver
Xsection4 in4_p in4_n tap4p tap4n drain4_p drain4_n c4_d2 c4_d1 c4_d0 en vbp vbn vdd vss line_section

* wires between the blocks
* The line has no floorplan yet. The sections sit in a row at the macro's 628 um pitch with
* the bias at one end, so vbp, vbn and vcm run the length of the line; at 0.05 fF/um.
Cwire_vbp vbp vss 126f $ 2.5 mm, bias to four cores and servos
Cwire_vbn vbn vss 126f $ 2.5 mm, bias to four servos, eight buffers and three drivers
Cwire_vcm vcm vss 95f $ 1.9 mm, bias to three drivers and the pin
Cwire_in2_p in2_p vss 10f $ about 200 um, driver to the next core and servo
Cwire_in2_n in2_n vss 10f
Cwire_in3_p in3_p vss 10f
Cwire_in3_n in3_n vss 10f
Cwire_in4_p in4_p vss 10f
Cwire_in4_n in4_n vss 10f

.ends sopra_line
