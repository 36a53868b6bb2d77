* sopra-delay buffer_ac: one output buffer into 150 fF, fed like the core's drain
* The buffer's configuration lists out_buffer alone, so the bias comes in here.
.include ip/bias.sp
.include benches/lib/driver.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vbench vbench 0 1.8
Xbias iref en vbp vbn vcm vdd 0 bias
Xref iref vbench iref_feed

* source like the core's drain
* The servo holds the DC across R1 at zero, so the drain sits at vcm. The drain's output
* resistance in the macro at code 4 is flat from 0.1 to 1 GHz and reads 174 to 231 ohm over
* the corners (203 at tt), so the source is 200 ohm.
Ecm cm 0 vcm 0 1
Vsig src cm dc 0 ac 1
Rcore src in 200

Xdut in out vbn vdd 0 out_buffer
Cload out 0 150f

.control
op
let out_dc = v(out)
echo "out_dc_v = $&out_dc"

ac dec 100 10meg 50g
let gain_db = db(v(out) / v(src))
meas ac gain_lf_db find gain_db at=100e6
let edge_db = gain_lf_db - 3
meas ac f3db when gain_db=$&edge_db fall=1
let bandwidth_ghz = f3db / 1e9
meas ac gain_1g5_db find gain_db at=1.5e9
echo "bandwidth_ghz = $&bandwidth_ghz"
.endc
.end
