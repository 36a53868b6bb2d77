* sopra-delay bias_cell: cell current of the bias alone, read through a bench copy of cell_pdiode
.include ip/bias.sp
.include benches/lib/driver.sp

Vdd vdd 0 {vdd}
Vbench vbench 0 1.8
Ven en 0 pwl(0 0 100n 0 101n {vdd})
Xref iref vbench iref_feed
Xdut iref en vbp vbn vcm vdd 0 bias

* bench copy of cell_pdiode
* Its drain is held at vbp, so that it carries the cell current at the diode's own VSD.
Xcopy copy_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=0.5 nf=20 ad=15.66 as=17.23 pd=113.8 ps=125.2
Ecopy copy_hold 0 vbp 0 1
Vcopy_meter copy_drain copy_hold 0

.control
tran 1n 2u 0 1n
meas tran cell_early avg i(Vcopy_meter) from=1.3u to=1.5u
meas tran cell_late avg i(Vcopy_meter) from=1.8u to=2u
* The figure is printed only when both windows were measured and agree, so a run whose
* start-up has not finished prints nothing and fails its row.
if cell_early > 0
  if abs(cell_late - cell_early) < 0.002 * cell_late
    let cell_ua = cell_late * 1e6
    echo "cell_ua = $&cell_ua"
  end
end
.endc
.end
