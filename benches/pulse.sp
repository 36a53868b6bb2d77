* sopra-delay pulse: woken by the sequencer, then a Gaussian monocycle at codes 4, 0 and 7
.include ip/apf_pair.sp
.include ip/sopra_delay.sp
.include benches/lib/driver.sp
.include benches/lib/seq.sp

.param code=4
Vdd vdd 0 {vdd}
Vbench vbench 0 1.8
Vd2 d2 0 {vdd*floor(code/4)}
Vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd0 d0 0 {vdd*(code-2*floor(code/2))}

Vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Vwake wake 0 pwl(0 0 50n 0 50.1n {vdd})
Xseq clk rst_n wake en ready vdd 0 seq supply={vdd}

Xdut inp inn outp outn d2 d1 d0 en iref vcm vdd 0 sopra_delay
Xref iref vbench iref_feed

* monocycle
* First derivative of a Gaussian with sigma 200 ps, 50 mV differential peak at 300 ns,
* well after ready. Its energy sits between 0.1 and 1.5 GHz.
Ecm cm 0 vcm 0 1
Bsig_p srcp cm v = 41.2m*((time-300n)/200p)*exp(-0.5*((time-300n)/200p)^2)
Bsig_n srcn cm v = -41.2m*((time-300n)/200p)*exp(-0.5*((time-300n)/200p)^2)
Xdrv srcp srcn inp inn driver
Cload_p outp 0 150f
Cload_n outn 0 150f

.control
set wr_singlescale
set wr_vecnames
foreach k 4 0 7
  alterparam code=$k
  reset
  tran 5p 310n 290n 5p
  let vin = v(srcp) - v(srcn)
  let vout = v(outp) - v(outn)
  wrdata pulse_code{$k}.txt vin vout
end
.endc
.end
