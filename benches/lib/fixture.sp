* sopra-delay bench fixture: the macro, its 100 ohm source, reference feed and output loads
* The deck sets vdd, en, the code pins, and srcp, srcn about the common-mode node cm.
.include ip/apf_pair.sp
.include benches/lib/surroundings.sp
