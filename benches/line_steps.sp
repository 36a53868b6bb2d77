* sopra-line steps: tap-4 delay near 0.1 GHz as one section's code runs 0 to 7, the others at 4
.include benches/lib/line_surroundings.sp

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

Ecm cm 0 vcm 0 1
Vsig_p srcp cm dc 0 ac 0.5
Vsig_n srcn cm dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
foreach s 1 2 3 4
  foreach k 0 1 2 3 4 5 6 7
    alterparam code1=4
    alterparam code2=4
    alterparam code3=4
    alterparam code4=4
    alterparam code{$s}=$k
    reset
    ac lin 21 90meg 110meg
    let h4 = (v(tap4p) - v(tap4n)) / (v(srcp) - v(srcn))
    wrdata steps_section{$s}_code{$k}.txt real(h4) imag(h4)
  end
end
.endc
.end
