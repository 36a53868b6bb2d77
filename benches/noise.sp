* sopra-delay noise: noise figure against the 100 ohm source and itemised insertion loss, code 4
.include benches/lib/fixture.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vd2 d2 0 {vdd}
Vd1 d1 0 0
Vd0 d0 0 0

Ecm cm 0 vcm 0 1
Vsig_p srcp cm dc 0 ac 0.5
Vsig_n srcn cm dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames

* itemised insertion loss at 0.1 GHz
ac lin 1 100meg 100meg
let emf = v(srcp) - v(srcn)
let gate = v(inp) - v(inn)
let drain = v(xdut.drain_n) - v(xdut.drain_p)
let out = v(outp) - v(outn)
let loss_source_db = -db(gate / emf)
let loss_section_db = -db(drain / gate)
let loss_follower_db = -db(out / drain)
let loss_total_db = -db(out / emf)
echo "loss_source_db = $&loss_source_db"
echo "loss_section_db = $&loss_section_db"
echo "loss_follower_db = $&loss_follower_db"
echo "loss_total_db = $&loss_total_db"

* Every device's share is kept (one summary a point), so the source resistors' part and the
* main contributors come from this one run. The densities are in V/sqrt(Hz).
noise v(outp, outn) vsig_p lin 15 100meg 1.5g 1
setplot noise1
wrdata noise_contributions.txt all
.endc
.end
