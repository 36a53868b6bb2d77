* sopra-delay macro: bias, all-pass pair and output buffers

.subckt sopra_delay inp inn outp outn d2 d1 d0 en iref vcm vdd vss

Xbias iref en vbp vbn vcm vdd vss bias
Xcore inp inn drain_p drain_n d2 d1 d0 en vbp vdd vss apf_pair

* buffers
* The section inverts at low frequency, so each half drives the opposite pin.
Xbuffer_p drain_n outp vbn vdd vss out_buffer
Xbuffer_n drain_p outn vbn vdd vss out_buffer
Cwire_outp outp vss 8f
Cwire_outn outn vss 8f

.ends sopra_delay
