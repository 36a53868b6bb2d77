* sopra-delay bench surroundings: the macro's top level, its 100 ohm source, reference feed and loads
* Command benches include this after the sign-off netlist, which holds the drawn core.
.include ip/sopra_delay.sp
.include benches/lib/driver.sp

Vbench vbench 0 1.8
Xdut inp inn outp outn d2 d1 d0 en iref_pin vcm vdd 0 sopra_delay
Xref iref vbench iref_feed
Viref_meter iref iref_pin 0

Xdrv srcp srcn inp inn driver
Cload_p outp 0 150f
Cload_n outn 0 150f
