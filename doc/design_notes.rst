Design notes
============

These notes keep what the transistor cuts taught us: the device numbers behind the sizes,
where the plan's budgets were off, and each design failure with its cause and fix. Every
figure names its run. "devices", "headroom", "ac" and so on are benches of
``signoff/sopra_delay.toml``. Since the core is drawn, sign-off simulates apf_pair from its
extraction (``make extracted``) and the bias, servos and buffers from their schematics. The
headroom and devices benches read operating points, which no layout changes, so
``make characterise`` runs them on the schematic (``--schematic``) at every corner, and no
row reads them.

The section
-----------

Each half is the all-pass of the referenced paper (Aghazadeh et al., "Tunable Wide-Band
Second-Order All-Pass Filter-Based Time Delay Cell Using Active Inductor", eq. 3a, 14 and 16)
with the 50 ohm source counted, so the hand balance is R1 = 2/gm1 + 50 ohm, and the port sees
the grounded active inductor in parallel with its capacitance. The port holds a grounded MIM
(two cap_mim_m3_1 halves of 2 x 2 um) beside the devices and the drawn wiring.

The core was sized twice. The first cut was sized on the schematic with linear estimates for
the wells and wires. Drawn, its extraction put about 100 fF of wiring and wells on each port
and 60 to 70 fF on each gate and tap, and moved the code-4 delay from 181 to 272 ps with 48%
of worst variation at tt. The present sizes were then found on the extracted core itself, with
the layout redrawn from the netlist for every candidate and all five corners simulated, so the
figures below already carry the layout.

.. list-table:: Core at tt (operating point of the schematic with the servos, a scratch deck)
   :header-rows: 1

   * - Device
     - Size
     - Bias
     - Why
   * - M1
     - nfet_01v8 52.8/0.15, nf 6, own p-wells
     - 0.70 mA, gm1 8.7 mS
     - g_e = gm1/(1 + 50 gm1) = 6.0 mS, so the drawn port's capacitance gives Q near 1/sqrt(3)
   * - R1
     - res_high_po_2p85, l 0.85
     - 240 ohm, no DC (servo)
     - set on the extracted core, last after the feed was raised
   * - load
     - pfet_01v8 336/0.7, nf 21
     - 0.70 mA on vbp
     - L = 0.7 for its output resistance where the headroom is least
   * - Mind
     - nfet_01v8 93.3/0.15, nf 16
     - 2.39 mA, gm_i 22.8 mS
     - k = gm_i/g_e = 3.7
   * - Cn dummies
     - nfet_01v8 51.3/0.15, nf 8
     - source and drain on the port
     - 0.55 of Mind's width
   * - rshift, feed, trim
     - 240 ohm (res_high_po_2p85), pfet_01v8 215.2/0.35 and 37.1/0.35
     - 1.68 mA into the tap (1.43 mA feed)
     - level shift of 0.40 V, for the load's headroom (see Headroom); L = 0.35 halves the
       feed's width and so the tap's capacitance
   * - R_P bank
     - 413, 251, 504 and 1009 ohm in series with nfet switches of 30, 20, 10 and 5 um
     - no DC
     - against the en branch the code branches are 3.8 times stronger than in the first cut,
       which keeps the span at 1.45 or more with the drawn fixed delay; 15% longer since the
       feed was raised, to give back the L that the larger gm_i took

Device numbers
--------------

The devices bench measures nfet_01v8 (L = 0.15 um, W = 22 um in four fingers) at the density of
the first cut, 17.6 uA/um, with its drain at 0.8 V. These figures are from the first cut's run.

.. list-table:: nfet_01v8 at 17.6 uA/um (devices bench)
   :header-rows: 1

   * - Corner
     - VGS (V)
     - gm/ID (1/V)
     - gm per um (uS)
     - Cgg (fF/mS)
     - Cgd (fF/mS)
     - Cdd (fF/mS)
   * - tt
     - 0.793
     - 11.5
     - 202
     - 6.06
     - 2.36
     - 2.48
   * - ss_cold
     - 0.850
     - 12.2
     - 215
     - 5.75
     - 2.24
     - 2.46
   * - ff_hot
     - 0.727
     - 10.8
     - 190
     - 6.40
     - 2.49
     - 2.48

Cdd holds Cgd as well, so the drain junction at this density is almost nothing (about 0.1 to
0.2 fF/mS). Mind with its neutralising dummy puts Cdd + Cgd = 4.8 fF/mS on the port, where the
plan assumed 7 fF/mS, so the plan overstated it by about 40%.

Port and gate at tt, built up from the devices bench and the netlist:

.. list-table:: Port and gate capacitance at tt (estimate from the devices bench, per half)
   :header-rows: 1

   * - Node
     - Part
     - fF
   * - port
     - Mind, Cdd at 17.8 mS
     - 44
   * - port
     - neutralising dummy (about Mind's Cgd) and its junctions
     - 46
   * - port
     - M1: Cgs to the input node (3.7 fF/mS at 6.4 mS) and its drain-to-well junction
     - 27
   * - port
     - M1 well to deep n-well, 47 um2
     - 20
   * - port
     - rshift end, power-down park switch, wire estimate
     - 8
   * - port
     - total (the plan budgeted 115)
     - about 145
   * - gate
     - Mind, Cgg at 17.8 mS
     - 108
   * - gate
     - the other half's dummy, pull-down, bank ends, wire
     - about 50
   * - gate
     - total (the plan budgeted 125)
     - about 158

For Q = 1/sqrt(3) the port may hold tau0 g_e / 6, about 130 fF with the 160 ps that the section
gives at code 4, so the cut sits about 10% high. That shows as a slight rise of group delay
towards 1.5 GHz at the low codes (doc/figures/response_tt.png), still well inside the rows.

Headroom
--------

The plan took VT near 0.6 V at ss_cold and budgeted VGS_i + VGS1 at 1.40 V. In this kit
nfet_01v8 at L = 0.15 um has a threshold of about 0.73 V at tt, so the stack needs about
1.6 V at tt and 1.7 V at ss_cold_rc_low. The feed therefore enters between a fixed part of R_P
(rshift) and the bank and flows back to the port through that part alone. The port then sits
under Mind's gate by the shift, Mind stays saturated, and the shift is the same at every code
because the bank carries no DC. It also keeps the feed's drain junction off the port.

.. list-table:: Stack of one half at code 4 (headroom bench, make characterise)
   :header-rows: 1

   * - Corner
     - VGS1 (V)
     - VGS_i (V)
     - Sum (V)
     - Port (V)
     - M1 drain (V)
     - Load VSD (V)
     - VSD - VDSsat (V)
     - Load r_out (kohm)
   * - tt
     - 0.768
     - 0.848
     - 1.616
     - 0.445
     - 1.213
     - 0.587
     - 0.392
     - 19.8
   * - ss_cold
     - 0.806
     - 0.865
     - 1.672
     - 0.543
     - 1.349
     - 0.361
     - 0.201
     - 15.9
   * - ff_hot
     - 0.733
     - 0.855
     - 1.588
     - 0.349
     - 1.081
     - 0.809
     - 0.568
     - 19.1
   * - ss_cold_rc_low
     - 0.832
     - 0.895
     - 1.727
     - 0.559
     - 1.392
     - 0.318
     - 0.129
     - 7.7
   * - ff_hot_rc_high
     - 0.701
     - 0.816
     - 1.518
     - 0.322
     - 1.023
     - 0.867
     - 0.663
     - 29.6

The servo holds M1's drain at the input common mode, so the drain, and with it the load's VSD,
is set by vcm, which the bias's replica makes with the same stack and shift. The budget is a
load VSD of VDSsat + 120 mV and an r_out of 20 R1 (4.9 kohm) at both 1.71 V, -20 C corners,
because a low r_out that differs between the halves of a die turns supply ripple into a
differential output. With the first 1.2 mA of tap current the load had 59 mV over VDSsat and
3.6 kohm at ss_cold_rc_low (132 mV and 11.2 kohm at ss_cold), and that corner's worst
sample gave 30.9 dB of supply rejection.

The shift is now raised by current, not by rshift, because rshift is part of R_P and so sets
the span. The main feed went from 148.4 to 215.2 um (0.99 to 1.43 mA at tt), the trim source
stayed at 37.1 um, and the replica's feed followed in the same ratio. Each extra mA into the
tap lowers the drain by rshift - 1/gm_i, which came to 0.18 V at tt and 0.15 V at
ss_cold_rc_low. The load now has 129 mV over VDSsat and 7.7 kohm there, and 201 mV and
15.9 kohm at ss_cold. Mind keeps its VDS (the port) at least 0.16 V above VGS_i - VT, the least
being at ff_hot (0.35 V against 0.19 V). The extra current raised gm_i from 20.3 to
22.8 mS at tt, so the bank and R1 were re-centred on the extracted core (see The section).

At exactly 1/12 of the core's feed the replica's shift comes out a little small, so vcm sits
high and the servos turn the trim sources down. With the old feed the trim gates sat 13 mV
above vbp at tt, and at 1/12 of the new one they would sit about 30 mV above it. The replica's
feed is therefore 21.7 um rather than 21.0, which puts the nominal trim gate on vbp at tt.

.. list-table:: Servo's final point on the nominal die (scratch operating point, schematic)
   :header-rows: 1

   * - Corner
     - trim gate - vbp (mV)
     - input offset (mV)
   * - tt
     - -0.2
     - -0.26
   * - ss_cold
     - 16.4
     - -0.45
   * - ff_hot
     - -38.6
     - -0.10
   * - ss_cold_rc_low
     - 15.0
     - -0.97
   * - ff_hot_rc_high
     - -28.7
     - 0.12

The input offset is what the servo leaves across R1, and its loop gain is lowest at
ss_cold_rc_low (38 dB), which is where it comes nearest to 1 mV.

Bias tracking
-------------

The core currents come from a constant-gm cell on res_high_po in the bias block, so gm R of the
core holds over corners while the absolute delay follows R C. A scratch deck of the bias
block alone (not kept) put gm R of an M1-size device
within -1.5% and +0.3% of tt; a single narrow 2.2 um finger drifted +5.5% at ff_hot, so
devices that must track keep fingers of 5 um or more. The vbp sources move by -25% at ss_cold and
+43% at ff_hot, which is what that tracking asks for.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Failure
     - Cause
     - Fix
   * - The first pair with ideal sources delayed 191 ps, then 249 ps with real PMOS, and at
       ss_cold the loads went into triode (428 ps, 50% variation).
     - VGS_i + VGS1 = 1.71 V at ss_cold; the plan's threshold was 0.2 V low.
     - Level shift through a fixed part of R_P (see Headroom).
   * - vcm was 0.25 V above the halves' self-bias point after the shift went in, and the
       group delay at code 0 varied 31%.
     - The bias's replica had no level shift, so R1 carried DC.
     - The replica got the same shift, a 3 kohm resistor at 1/12 of the feed.
   * - Every transient stopped at its first step (timestep too small), on nodes that moved
       from run to run.
     - The kit's pw2dn diode model (p-well to deep n-well) at the four switch wells, and near
       zero bias on M1's and the buffers' wells, under the sign-off tool's ngspice settings.
     - Those junctions are linear capacitors at their operating bias (0.45 fF/um2, measured on
       the same diode at 1 V reverse). Their leakage, some pA, is left out.
   * - Power-down current was 11.4 uA at ff_hot.
     - The buffers' followers keep their gates at the driver's common mode through R1 and
       leaked 5.6 uA each.
     - Two small PMOS park the outputs at vdd in power-down: 0.21 uA.
   * - Power-down transients at ff_hot stopped after en fell, and the port drifted to 1.8 V.
     - With Mind off, the feed off and the bank open, the port had no DC path, and M1's well
       (on the port) forward-biased onto its drain.
     - A small PMOS ties each port to its own input in power-down, so M1 sits at zero gate
       voltage and every core node is defined.
   * - The pulse bench lost the sequencer after its second code.
     - A reset restarts d_cosim, and Icarus cannot be loaded twice in one ngspice process.
     - One transient carries all three codes, changed 80 ns before each pulse; the deck cuts
       a 20 ns window round each pulse.
   * - The power-down transient stalled on the iref pin.
     - The pin has only off devices in power-down.
     - The bench's route to the pin has 0.5 pF, as a real route would.
   * - The bank's transmission gates gave nothing but capacitance (table below).
     - The pfet halves sit with their source at the tap (0.8 V) and body on vdd, so their
       VSG barely reaches the body-raised threshold.
     - nfet-only switches in isolated wells, as before.
   * - The first re-sizing for the five corners (on the schematic) came apart once vcm was
       right: gain fell to -12.6 dB and the bank hit its lower end.
     - The bias's replica still had the old half's widths and put 21 mV between vcm and the
       halves' self-bias point, so R1 carried 65 uA, and the sizes had been found around that.
     - The replica follows the half (1/12 of its sizes, its rep_w_m1 set for no offset at tt),
       the servos null the rest, and R1 became its own variable (1.04 times 2/gm1 in the end).
   * - At ss_cold_rc_low the load had 5 mV over VDSsat and 1.8 kohm of r_out.
     - Currents rise about 1.45 times there and the stack needed 1.75 V.
     - A larger shift (240 to 300 ohm tried, 240 ohm with a 1.2 mA tap current kept) and the
       load at L = 0.7.
   * - The drawn layout's script put a finger of a 212 um feed at 10 um, so LVS failed on it.
     - Tcl divided two integers (w / nf) and dropped the fraction.
     - The finger width is divided in floating point.
   * - At the present sizes the layout broke metal3 spacing at the right-hand rail strap.
     - The vss strap landed 1.4 um from a ring's tie.
     - A strap that lands within 1.6 um of a ring wall is moved onto the tie.
   * - A faster servo (3.5 pF, 33 k sense sections, crossover 0.64 to 0.79 MHz) broke the
       stability row: 1.43% at ss_cold_rc_low.
     - A differential step moves the DC across R1, and the faster loop drifts inside the
       5 to 10 ns window that the row reads.
     - Back to 7 pF and 70 k (crossover 0.4 to 0.5 MHz, 0.28% at ss_cold_rc_low).
   * - A settle count of 40 to 47 stopped every wakeup transient (timestep too small).
     - The failure sits exactly at ready's rising edge, 515 to 545 ns after start, on nodes
       that change from run to run. It was not found further.
     - The count stays at 15, see Open.
   * - With the 1.2 mA tap current the load had 59 mV over VDSsat and 3.6 kohm at
       ss_cold_rc_low, and supply rejection fell to 30.9 dB there.
     - The stack is 1.70 V there, and a shift of 0.24 V left M1's drain at 1.46 V.
     - The main feed 215.2 um (1.43 mA at tt) and the replica's feed with it: 129 mV and
       7.7 kohm (see Headroom).
   * - The larger feed cut the delay at tt to 189.5 ps and the span to 1.419 at
       ff_hot_rc_high, and the ripple there rose to 2.87 dB.
     - gm_i rose from 20.3 to 22.8 mS, so L fell against the fixed delay, and the section's
       low-frequency loss fell while its loss at 1.5 GHz stayed.
     - Bank branches 15% longer (span 1.462, but 3.01 dB of ripple), then R1 from 246 to
       240 ohm: 198.9 ps, span 1.474 and 2.36 dB.
   * - A replica feed narrowed to centre the trim gates moved them further from vbp.
     - A trim gate above vbp means vcm is high, so the replica needs more shift, not less.
     - The replica's feed is 3% over 1/12 (21.7 um).
   * - With the load's headroom restored, supply rejection was still 33.7 to 35.2 dB, and
       sample 2 was the worst at every corner.
     - vbp lagged vdd by 5% at 100 MHz (3 pF of decoupling), so the load and feed currents
       moved with the supply, and the sample's mismatch made that differential. A diagnostic
       with 1 nF from vbp to vdd lifted the sample from 35 to about 50 dB at tt, while
       filtering the driver's common mode gained 1 dB.
     - vbp_decap from 24/20 to 72/20 (about 9 pF): 37.5 dB worst (ss_cold).

.. list-table:: en branch switch at code 4, the pfet half beside its nfet (headroom bench, first transmission-gate sizes: nfet 30 um, pfet 15 um)
   :header-rows: 1

   * - Corner
     - Port (V)
     - nfet (mS)
     - pfet (mS)
   * - tt
     - 0.55
     - 14.7
     - 0.037
   * - ss_cold
     - 0.62
     - 6.46
     - 0.004
   * - ff_hot
     - 0.47
     - 16.7
     - 0.340
   * - ss_cold_rc_low
     - 0.63
     - 4.78
     - 0.007
   * - ff_hot_rc_high
     - 0.46
     - 18.3
     - 0.220

Crossings
---------

The first cut's crossings (run outside CI) found two bad pairings, slow devices with low R and C
and fast devices with high R and C, and both are now locked corners (ss_cold_rc_low,
ff_hot_rc_high). The remaining two crossings of the supply and temperature ranges were run once
more on the drawn core (ac, step and power benches, ``signoff sim --samples 0`` with a scratch
configuration of two extra corners, not kept), and meet every row:

.. list-table:: Crossings outside the lock, extracted core
   :header-rows: 1

   * - Crossing
     - Code 4 (ps)
     - Worst variation (%)
     - Ripple (dB)
     - Span
     - Ringing (%)
     - Power-down (uA)
   * - ff, 1.71 V, 85 C, low R C
     - 195
     - 6.8
     - 0.79
     - 1.50
     - 0.18
     - 0.28
   * - tt, 1.89 V, -20 C
     - 179
     - 11.1
     - 1.33
     - 1.43
     - 0.22
     - 0.06

Fast devices with high resistance was the hard pairing of the first cut because gm follows 1/R
while the 50 ohm source does not, so the balance R1 = 2/gm1 + 50 ohm drifts with R, and because
the MIM follows the cap corner. The sizes found on the extracted core carry more gm1 (a larger
g_e makes the 50 ohm share smaller) and keep the MIM at its least size.

Drawn core
----------

The pair is drawn by ``layout/apf_pair.tcl`` from the kit's device generators, and ``make
layout`` writes ``build/layout/apf_pair/apf_pair.gds`` from an empty folder. The script is a
placement written out by hand. A table gives every part's model, nets, size, origin and a riser
column for each of its nets, and the tracks, rails, ring walls and well groups are listed the
same way. It reads no netlist, so a size changed in the schematic has to be changed in the part
table too. LVS catches a table that was missed, because netgen compares every device's size,
resistor lengths included. The first three cuts below were drawn by an earlier script that
read the schematic and allocated its risers and tracks itself.

The parts stand in two rows that face each other across a short band of metal2 tracks, and
only the sensitive nets (port, gate, tap, the bank's branch nodes, M1's drain and input) run in
that band. The upper row holds each half's bank resistors, load and R1, and the M1 group in the
middle. It is drawn upside down, so that its terminal bars face the band. The lower row holds,
from the middle outwards, the Mind and Cn group, the MIM halves and the parks, then each half's
rshift and gate pull-down, its switch well, feed and trim, and the decode at the two ends. Each
part's terminals are brought to metal2 or metal1 bars across its slot, and one metal3 riser per
net joins the bars to a band track (sensitive nets), to a metal4 track of the static channel
below the lower row (en, d2 d1 d0, the decode's nets, trim_p and trim_n), or to a rail (vdd,
vss and vbp, which has rails of its own at both sides). No static net enters the band, so none
crosses a sensitive track. Band tracks are 1.1 um apart with no empty track between them,
which coupled less than tracks with an empty one between them at 0.8 um and gave a band half
as tall. Each isolated nfet sits in its own p-well, and the members of a group share one deep
n-well with an n-well wall between them. The ring's n-tap carries vdd.

A p-tap guard ring surrounds each half's own group and another the core. Neighbouring rings
share a wall, which jogs across the band under the metal2 and metal3 that the band uses, and
the top and bottom runs lie under the vss rails and are tied to them at every wall.

.. list-table:: Placement of the third cut
   :header-rows: 1

   * - Rule
     - State
   * - M1 of the two halves in ABBA order, two finger groups each
     - met (p, n, n, p), four p-wells in one deep n-well
   * - Mind in ABBA order on the same axis as M1
     - met (n, p, p, n), the lower row centred under the M1 group
   * - each Cn dummy beside the Mind whose Cgd it tracks
     - met, Cn split in two groups like Mind
   * - port MIMs split and mirrored
     - met, one of each port's halves either side of the Mind group
   * - R_P branches interleaved between the halves
     - relaxed as in the second cut: each half's bank sits above its own switches
   * - one isolated p-well per body net and group
     - met, 12 wells
   * - a guard ring round each half's own group and round the core
     - met, three p-tap rings on vss with shared walls
   * - every pin labelled on metal in the top cell
     - met, on the band and static tracks and on the upper rails

At the present sizes the core is 22,473 um2 (the apf_pair run's area figure, against a budget
of 30,000 um2 in ``signoff/apf_pair.toml``). It is clean in the kit's KLayout deck and in
Magic's full rules, and LVS matches (the apf_pair sign-off run, SIGNOFF PASS).

Magic extracts a p-well over deep n-well only as an area overlap of 0.12 fF/um2, and on a GDS it
takes the p-well to be the diffusion and taps grown by 0.13 um rather than the whole pocket
inside the n-well walls. ``layout/junctions.py`` (run by ``make extracted``) therefore keeps
every capacitor of Magic's extraction and adds, on each well's net, the difference to the kit's
pw2dn junction for the drawn pocket: 0.267 fF/um2 and 0.278 fF/um at 1.1 V reverse, which are
the kit's model with its typical multipliers. The result, ``build/extracted/apf_pair.spice``, is
the netlist that sign-off simulates, so the extracted core does hold the well junctions at the
kit's values. The bias is one figure for all wells, and the switch wells sit nearer 0.9 V.

.. list-table:: Isolated p-wells (make extracted, per well)
   :header-rows: 1

   * - Well
     - Pocket
     - Magic
     - Kit
     - Added
   * - M1, each of two per port
     - 33.9 um2, 28.0 um
     - 3.9 fF
     - 16.8 fF
     - 12.9 fF
   * - en switch
     - 32.3 um2, 23.3 um
     - 3.7 fF
     - 15.1 fF
     - 11.4 fF
   * - switch 2
     - 25.5 um2, 21.4 um
     - 2.9 fF
     - 12.8 fF
     - 9.8 fF
   * - switch 1
     - 18.7 um2, 19.5 um
     - 2.1 fF
     - 10.4 fF
     - 8.3 fF
   * - switch 0
     - 15.0 um2, 18.4 um
     - 1.6 fF
     - 9.1 fF
     - 7.5 fF

Each port thus reads 25.9 fF more than Magic gives it. Magic's netlist holds 10.8 fF from
port_p to vdd in all, most of it the two wells' overlap.

The table below sums every capacitor that Magic's extraction of each layout puts on each net,
before the junctions are added. The three cuts were compared at the sizes of the schematic
before the core was re-sized on the extraction; the last column is the third cut's layout
drawn at the present sizes.

.. list-table:: Wiring per net, Magic's extraction (fF, p side / n side)
   :header-rows: 1

   * - Net
     - First cut
     - Second cut
     - Third cut
     - Present
     - Target
   * - port
     - 99.0 / 99.3
     - 79.9 / 75.0
     - 77.1 / 75.9
     - 76.9 / 75.5
     - 40
   * - gate
     - 57.5 / 56.1
     - 41.6 / 43.8
     - 38.9 / 41.6
     - 46.3 / 45.7
     - 25
   * - tap
     - 98.3 / 74.8
     - 68.4 / 69.9
     - 68.0 / 72.2
     - 72.5 / 75.0
     - 55
   * - out (M1's drain)
     - 72.3 / 77.6
     - 63.1 / 56.1
     - 59.0 / 52.9
     - 75.4 / 71.2
     - 30
   * - in
     - 36.3 / 31.5
     - 21.6 / 20.6
     - 23.2 / 19.8
     - 22.7 / 18.6
     -

A good part of this is the devices' own. The generated fingers couple source to drain by about
0.15 fF per um of finger at L = 0.15 um, which gives the port 13.5 fF from Mind and 7 fF from M1,
and the two M1 wells add 7 fF of overlap. On the tap, the feed and trim stripes give about 47 fF
(to vdd and vbp, 35 fF before the feed was widened) and the switches about 10 fF.

The second cut failed its wiring targets because the port, gate and tap still ran in the long
channel among the static nets. The third cut takes them out of it, but it misses the targets
too, and by almost as much. Shortening the band's risers by a fifth (port_p now has 99 um of
riser and 79 um of track) moved port_p by about 1 fF, so the wires themselves hold only about
0.05 fF/um and little of the remaining excess. Most of it sits at the devices: port_p couples
7.6 fF to gate_n, 4.6 fF to gate_p and 5.4 fF to inp, and 30 fF to vss, of which Mind gives
13.5 fF. Those figures point at the slot-wide terminal bars and at the gate risers, which
cross each transistor's fingers from the far gate bar (the generator puts alternate gate
contacts at the bottom at L = 0.15 um). The next cut should tie each gate on poly or li1 at
both ends and keep the bars to the fingers of their own net.

None of the three cuts met the wiring targets, so the core was re-sized on the extraction
instead (see The section). The MIM is left at its least size and so holds far less than the
port's wiring, which is listed as open. The figures of every row on the extracted core are in
the README's results table.

Redraw
~~~~~~

The redraw keeps the third cut's floorplan and changes how each device is wired rather than
where it sits, in three steps. First, the generator contacts alternate gate fingers at the far
end at L = 0.15 um, so a poly bar at each end now ties every finger and the gate is taken from
the near end only. Second, each terminal bar runs over its own stripes and on to its riser, and
a source on a supply takes its bar at the far end of the fingers. Third, on those devices each
stripe's metal1 covers only the end at its own bar (70% of the finger, 50% on the feed and
trim), so drain and source metal1 face each other over 40% of the finger or not at all. The li1
left alone adds about 0.4 ohm to each of Mind's terminals, 1 ohm to the load's and 1.5 ohm to
the feed's (a hand estimate), which the capacitance-only extraction does not see.

.. list-table:: Wiring per net in the redraw, Magic's extraction (fF, p side / n side)
   :header-rows: 1

   * - Net
     - Third cut
     - Gate ties
     - Own-stripe bars
     - Stripe metal1
     - Budget
   * - port
     - 76.9 / 75.5
     - 74.6 / 73.0
     - 71.2 / 69.8
     - 66.5 / 65.1
     - the MIM
   * - gate
     - 46.3 / 45.7
     - 43.4 / 42.6
     - 40.8 / 40.2
     - 40.5 / 39.9
     - 25
   * - tap
     - 72.5 / 75.0
     - 70.7 / 73.2
     - 67.8 / 70.0
     - 51.2 / 53.3
     - 55
   * - out
     - 75.4 / 71.2
     - 73.5 / 69.3
     - 72.2 / 68.1
     - 62.0 / 57.8
     -

The tap now meets its budget. The port does not, and cannot by wiring alone. Extracted on their
own, Mind's stripes couple the port to vss by 11 fF, M1's stripes and well couple it to the
drain by about 10 fF, and the M1 wells add 7.8 fF to vdd, so about 37 fF of each port's 66 fF is
the devices' own. Most of the other 30 fF is track and riser to the substrate at about
0.05 fF/um. A wider band pitch (1.65 or 2.2 um) only traded port-to-port coupling for longer
risers, moving the bank inward made the port worse, and the guard rings hold under 0.5 fF of any
net. The gate is about 13 fF of devices plus a 77 um track and nine risers between the bank and
the Mind group, so 25 fF needs the bank moved beside Mind.

The MIM cannot re-centre the delay, because the delay follows the gate and not the port. At tt,
10 fF more on each port (ideal capacitors in a scratch copy) moved the code-4 delay by -0.3 ps
and raised the code-4 variation from 8.4 to 9.9%, while 10 fF more on each gate added 3.2 ps.
The delay therefore fell with the gate and tap wiring, from 197.4 to 189.2 ps at tt on the ac
bench (drawn core extracted, the other blocks from their schematics). MIM halves of 4 x 4 um,
about 70 fF a port and so above the port's wiring, give 187.4 ps and 15.6% code-4 variation at
tt, over the 15% row, and halves of 2.3 x 2.3 um gave -1.4 ps and 10.8%. The MIM is left at its
least size.

.. list-table:: The macro's ac bench on each cut (signoff sim, drawn core extracted, worst over the five corners)
   :header-rows: 1

   * - Cut
     - Delay at tt
     - Code-4 variation
     - All-codes variation
     - Ripple
     - Span
   * - third cut (before)
     - 197.4 ps
     - 11.1%
     - 19.6%
     - 2.39 dB
     - 1.482
   * - gate ties
     - 195.3 ps
     - 11.2%
     - 19.1%
     - 2.43 dB
     - 1.482
   * - own-stripe bars
     - 193.4 ps
     - 11.4%
     - 18.3%
     - 2.35 dB
     - 1.480
   * - stripe metal1
     - 189.2 ps
     - 10.4%
     - 19.2%
     - 2.24 dB
     - 1.492

The three core faults make their slip in the part table, and in the schematic as well where
the designer would have written it there. The R1 fault draws 190 ohm as a 2.85 um resistor of
the least length, 0.5 um (187 ohm), because the 5.73 um part does not fit R1's slot. It raises
the code-4 variation at tt from 7.6 to 31.6%. The enable branch at half length brings the span
at tt from 1.493 to 1.299. The M1 deep n-well at 4.5 um of margin raises the code-4 variation at
ss_cold from 8.7 to 18.7%, with DRC and LVS still clean (ac bench on a patched copy, drawn core
extracted, before the finger merge and the other blocks' extraction).


Open
----

Every open item is in ``signoff/pending`` with its reason. On the core these are the port
MIM's share (the MIM at its least size holds far less than the drawn port's wiring) and the
guard rings (no ring can enclose one whole half while the ABBA groups interleave them). The
servo's items are at the end of the next section.

In power-down the held driver still sees the input-to-port park and Mind's leakage; that current
comes from the driving stage, not vdd, so the power row does not read it.

Bias and matching
-----------------

The bias and the two servos close the supply-rejection row. The halves share vbp and the
input common mode, so a supply ripple leaves the core as common mode and mismatch turns part
of it into a differential output. Three things keep that part small: each half's DC point is
set by its own servo rather than by the shared vcm, the PMOS currents on vbp follow vdd from
DC up, and the constant-gm cell matches well enough that the core currents of one die stay
where the balance was set.

Bias block
~~~~~~~~~~

The constant-gm cell keeps its topology, but cell_nwide is now 32 times the width of
cell_ndiode at the same current (it was 4 times at twice the current). The resistor drops
about 160 mV instead of 78 mV, and the pair's offset moves the cell current by 1.7% (1 sigma)
instead of 7.5%. The pair stays at L = 0.15 um and the core's 18 uA/um, so gm R still tracks
M1. The resistor is six 2.85 um units (three in series, two in parallel) of about the same
length-to-width as R1. The head resistance of res_high_po carries no temperature coefficient,
so a resistor with a different head share than R1 drifts against it with temperature.

The cell mirror cell_pmirror is cascoded (cell_pcascode), with its gate one VSG under a 0.5 V
drop from vdd. The NMOS cascodes are now L = 0.5 um and wide enough to stay saturated with vbp
at 0.42 V (ss_cold_rc_low), and half of vcas comes from the reference. A MOS capacitor
(pfet_01v8 with its gate on vbp) decouples vbp to vdd. Together these brought the error of
the load VSG against vdd from 3.2% (tt) and 5.4% (ss_cold_rc_low) to 0.5% and 1.2% at 1 MHz,
with the first capacitor of 24/20.

That capacitor gives about 3 pF at the operating point, and the vbp line as a whole holds
about 15 pF now. The gates' coupling to nodes that do not follow vdd (the loads' and feeds'
drains, and cell_casb, whose gate-to-drain capacitance alone is about 0.19 pF) left vbp 5%
behind vdd at 100 MHz. Every load and feed current then moved with the supply there, and the
mismatch of a sample turned that into a differential output, which rises at 20 dB per decade
and sets the worst supply rejection at 100 MHz. The capacitor is now 72/20 (about 9 pF), which
raised the worst sample by 3.7 to 4.1 dB at every corner. Its cost is wake-up time, because
the line starts from vdd: the nominal corners settle 13 to 18 ns later than before. The 10 pF
of an earlier cut took 170 ns to settle, but that was with the cascode bias at 10 uA.

The start-up kick now watches a small copy of the vbp current instead of cell_gate. With a
vcas fed from vbp alone, the operating point of one mismatch sample at ff_hot_rc_high had
vcas at 0.13 V, both cascodes off and vbp at 1.52 V, while cell_gate sat high enough to hold
the kick off. The servos then drove both trim sources fully on (1 mA each).

.. list-table:: Bias block, what changed
   :header-rows: 1

   * - Device
     - Was
     - Now
     - Why
   * - cell_ndiode
     - nfet 6/0.15
     - nfet 24/0.15, nf 4
     - area for matching at the core's density
   * - cell_nwide
     - nfet 48/0.15
     - nfet 768/0.15, nf 128
     - 32:1 density, larger drop
   * - cell resistor
     - res_high_po w 2, l 1
     - 6 x res_high_po_2p85, l 0.94
     - kit width, R1's head share, 0.65% sigma
   * - cell_pdiode, cell_pmirror
     - pfet 50/0.5 and 25/0.5
     - pfet 108/0.5 each, 1:1
     - load current back to the first cut's M1 current
   * - cell_pcascode and its bias
     - none
     - pfet 432/0.5; 12.5 k, pfet 35/0.5, nfet 4/0.5 on vbn
     - cell current independent of vdd
   * - cell_casa, cell_casb
     - nfet 6/0.15, 12/0.15
     - nfet 240/0.5 each
     - saturated at ss_cold_rc_low, no DIBL from vbp
   * - vcas feed
     - pfet 10/0.5 on vbp
     - pfet 5/0.5 on the reference plus 5/0.5 on vbp
     - no zero-current state
   * - cas_res, rep_shift
     - generic res_high_po
     - res_high_po_0p69
     - kit widths only
   * - vbp_decap
     - none
     - pfet 72/20, about 9 pF to vdd (24/20 at first)
     - vbp follows vdd above the cell's bandwidth, and closely enough at 100 MHz
   * - start-up sense
     - cell_gate
     - copy of the vbp current (pfet 2/0.5, nfet 2/0.5), start_sense 12/0.15
     - see above

The bias block draws 1.13 mA at tt and 1.44 mA at ff_hot, against a budget of 2 mA.

Servo
~~~~~

Each half has a servo (ip/servo.sp) that senses the DC across R1 (the half's input against
M1's drain) and drives the gate of that half's trim source. The main feed stays on vbp. With
the first cut's core the trim source was widened to 67/0.5, so that it carried 0.25 mA with
its gate on vbp and the preset sat within a few mV of the nominal trim. The re-sized core has
its own trim source (37.1/0.35, a fifth of the tap current), and the replica sets vcm for no
offset at tt, so the preset is again near the nominal trim there.

The sense goes through two RC sections (70 k, 0.85 pF) on each side, then into an NMOS pair
(32/2) that folds into PMOS cascodes. The input sits within 0.27 V of vdd at ss_cold and a
PMOS mirror under the pair had no room, and at ss_cold_rc_low the first cut of the servo left
its sources in triode and nulled nothing (24 mV left across R1). The cascode gate sits one VSG
under a 0.4 V drop from vdd. The folded sources carry about 5 uA each against a 3 uA tail.
With sources smaller than the tail, one mismatch sample at ff_hot emptied a fold node and the
servo settled with the trim source at 1 mA and 161 mV across R1. The offset of the servo,
input-referred, is 1.4 mV (1 sigma), set by the pair, the sources (20/4.7) and the NMOS
mirror (4/8).

The integrating capacitor (pfet 42/20, about 7 pF) returns to vdd, so the trim gate follows
vdd above the crossover. In power-down and for about 110 ns after en rises, a transmission
gate holds the trim gate on vbp, so the loop starts from the nominal point and not from a
rail. The hold is a 170 k, 1 pF delay on en.

Loop and start-up
~~~~~~~~~~~~~~~~~

The servo_loop bench opens the p-side loop at the trim gate and measures the loop gain by
Middlebrook's double injection (a series voltage source and a shunt current source, two AC
runs). The series source carries no DC, so the loop keeps its own operating point. The deck
has its own copy of the macro's top-level wiring, because the break needs a node at that
level.

.. list-table:: Servo loop at code 4 (servo_loop bench, schematic, nominal)
   :header-rows: 1

   * - Corner
     - Crossover (MHz)
     - Phase margin (deg)
     - Slope from 3 to 30 times crossover (dB/decade)
   * - tt
     - 0.49
     - 53
     - -49
   * - ss_cold
     - 0.51
     - 49
     - -50
   * - ff_hot
     - 0.41
     - 61
     - -46
   * - ss_cold_rc_low
     - 0.42
     - 64
     - -44
   * - ff_hot_rc_high
     - 0.47
     - 48
     - -51

The operating point was read node by node (a scratch deck printing every servo and bias node,
not kept) at the five corners with the psrr row's ten seeds. In every
case vbp, vcas and cell_gate sat at their running values, both fold nodes sat between 1.2 and
1.6 V, the DC left across R1 was within 4 mV, and the trim gate within 0.16 V of vbp. The
wakeup bench shows start-up from power-down and the startup bench from a 1 us supply ramp.

Figures
~~~~~~~

These figures are from the schematic with the first cut's core, ``signoff sim`` on the benches
named, before the core was re-sized on its extraction. The README's table has the present ones.

.. list-table:: Supply rejection, worst over ten mismatch samples (psrr bench)
   :header-rows: 1

   * - Corner
     - Worst (dB)
     - Sample
   * - tt
     - 40.0
     - 6
   * - ss_cold
     - 36.0
     - 6
   * - ff_hot
     - 40.0
     - 6
   * - ss_cold_rc_low
     - **28.7, missed**
     - 6
   * - ff_hot_rc_high
     - 41.5
     - 6

.. list-table:: ac bench at code 4 and over the codes, before and after (schematic)
   :header-rows: 1

   * - Figure
     - tt before
     - tt now
     - ss_cold before
     - ss_cold now
   * - delay at code 4 (ps)
     - 206.8
     - 208.6
     - 253.3
     - 251.3
   * - variation at code 4 (%)
     - 7.32
     - 7.48
     - 5.19
     - 6.43
   * - worst variation (%)
     - 20.20
     - 20.66
     - 22.86
     - 21.68
   * - ripple (dB)
     - 1.02
     - 0.99
     - 1.33
     - 1.25
   * - smallest step (ps)
     - 8.45
     - 8.51
     - 10.77
     - 10.66
   * - span
     - 1.578
     - 1.577
     - 1.599
     - 1.597

The variation at code 4 and over the codes moves by a few tenths of a point, and at
ss_cold the code-4 variation by 1.2 points. The servo holds M1's current equal to the load's,
where the first cut had 40 to 50 uA of the load current flowing back through R1, so the
balance now sits at a slightly different point. A higher vcm (12 mV) restores every tt figure
but lowers the load's headroom, and cost 4 dB of supply rejection at ss_cold_rc_low.

Other figures: the code-4 delay's sigma/mean is 2.6% over 30 samples at tt (delay4, was
8.2%), and the cell drop's is 1.5%. Ringing after the steps is at most 0.30% over ten samples
at every corner (step). The supply current is 7.23 mA at tt, the power-down current 0.36 uA
at ff_hot (power). The startup bench's delay error is at most 1.3% (ff_hot_rc_high).

Design failures
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - First servo nulled nothing at ss_cold_rc_low (25 mV left across R1).
     - The folded sources sat 0.14 V under vdd, in triode, because the cascodes' gates were
       on vss and their VSG reached 1.45 V when cold.
     - Cascode gate one VSG under a resistor drop from vdd.
   * - Servo offset of 13 mV (1 sigma).
     - The 1 um sources and mirror carried more gm than the pair.
     - Large sources (20/4.7) and mirror (4/8), pair 32/2: 1.4 mV.
   * - One ff_hot sample settled with 161 mV across R1 and 1 mA in the trim source.
     - The tail took more than both sources, the fold emptied and the amplifier died.
     - Sources about twice the tail.
   * - One ff_hot_rc_high sample had the whole bias off at its operating point.
     - vcas came from vbp only, so with vbp at vdd the cascodes were off, while the kick
       watched cell_gate, which floated high.
     - Half of vcas from the reference; the kick watches the vbp current.
   * - vbp took 170 ns to settle at wake.
     - The new cascode gates loaded vcas, and the PMOS cascode bias ran on 10 uA.
     - Wider bias current (40 uA), 4 pF decoupling instead of 10 pF.
   * - Wake-up of 424 ns at tt.
     - The preset was released before vbp settled, and the trim source was 30 mV off its
       final point.
     - Hold of 110 ns and a 67 um trim source.
   * - Step row at 1.3 to 1.6%.
     - A differential step moves the DC across R1; the one-pole-filtered loop drifted 0.27 mV
       in the 5 ns window.
     - Two RC sections and a 7 pF integrator: the drift grows as t^3, 0.30% at worst.
   * - The 32:1 cell first moved the core currents by +8% at ss_cold and -17% at ff_hot.
     - vcas came from the reference only, which changed the drains of the cell pair.
     - Half of vcas follows the cell again: M1 is within 2.4% of the first cut at tt and
       ss_cold (ff_hot 10% low).

Open
~~~~

On the extracted core the supply-rejection row now meets the 36 dB aim at every corner, with
37.5 dB worst at ss_cold (sample 2). Before the headroom work it gave 30.9 dB at
ss_cold_rc_low sample 3, 34.2 dB at ss_cold and 35.6 to 36.0 dB elsewhere. The first three
attempts below were made on the schematic with the first cut's core, the last three on the
extracted core with the row's ten fixed seeds (``signoff sim ... psrr``). The 40 dB stretch
row is still missed.

1. Servo alone, first-cut cell: 34.6 dB worst, ss_cold_rc_low (every other corner 36.1 dB
   or more).
2. Cell at 32:1 with the cascoded mirror and 10 pF on vbp: 32.1 to 33.5 dB, ss_cold_rc_low,
   depending on the sizes around it; vcm raised 12 mV gave 24.5 dB, lowered 12 mV 27.2 dB.
3. The two-section servo filter: 28.7 dB, ss_cold_rc_low sample 6.
4. The load's headroom: feed 215.2 um and the replica's with it, the bank 15% longer and R1 at
   240 ohm (129 mV over VDSsat and 7.7 kohm at ss_cold_rc_low, 201 mV and 15.9 kohm at
   ss_cold). ss_cold_rc_low rose to 33.8 dB, but every corner's worst was now sample 2, at
   33.7 to 35.2 dB.
5. As 4, with vbp_decap at 48/20 (about 6 pF): 35.8 dB at ss_cold, 36.0 to 37.2 dB elsewhere.
6. As 4, with vbp_decap at 72/20 (about 9 pF): 37.5 to 38.9 dB, kept.

.. list-table:: Supply rejection on the extracted core, worst and mean of ten samples (dB)
   :header-rows: 1

   * - Corner
     - Before
     - Attempt 4
     - Attempt 5
     - Attempt 6
   * - tt
     - 35.6 / 46.3
     - 35.0 / 45.5
     - 37.1 / 47.4
     - 38.7 / 48.8
   * - ss_cold
     - 34.2 / 44.1
     - 33.7 / 44.8
     - 35.8 / 46.4
     - 37.5 / 47.5
   * - ff_hot
     - 35.7 / 46.1
     - 35.2 / 45.3
     - 37.2 / 46.9
     - 38.9 / 48.3
   * - ss_cold_rc_low
     - 30.9 / 38.1
     - 33.8 / 44.0
     - 36.0 / 45.6
     - 37.9 / 46.8
   * - ff_hot_rc_high
     - 36.0 / 47.9
     - 35.0 / 45.7
     - 36.9 / 47.3
     - 38.5 / 48.6

The headroom alone (attempt 4) closed the gap at ss_cold_rc_low, where the mean rose from 38.1
to 44.0 dB and the spread of the samples from 5.2 to 7.4 dB sigma, which is that of the other
corners. What was left is the same at every corner and rises at 20 dB per decade to 100 MHz,
the vbp lag described under Bias block. An earlier diagnostic with ideal holds on vbp, both
trim gates and vbn gave 28.0 dB on the first cut's core, because there the headroom came first.
Attempts 4 to 6 share one layout and so one set of ten dies. The column before comes from the
old layout, whose seeds fall on other devices (see the wake-up paragraph below), so only its
worst and mean compare, not its samples.

Wake-up on the mismatch seeds misses. From the preset, the servo has to move the trim gate by
up to 80 mV in a bad sample, and at a crossover near 0.35 MHz that takes several hundred ns. On
the extracted core with the present sizes (the sign-off run in the README) only samples 6, 9
and 8 settle within the 600 ns record, in 299 to 397 ns, and ready, 175 ns after wake, comes
before settling in all three. The five nominal corners settle in 128 to 145 ns, with ready 30
to 47 ns later. Before the feed was raised for the load's headroom, seven samples settled, in
127 to 409 ns, and the nominal corners in 110 to 127 ns. The 9 pF on vbp accounts for about 15
ns of the nominal figures. It does not account for the samples, since the same feed with the
old 3 pF (samples 1 to 4 at tt, scratch runs) left three of the four unsettled as well. The
samples' final trim gates lie as far from the preset as before (up to 98 mV, against 110 mV).
Note that a seed does not give the same die from one layout to the next. The extraction lists
one device per finger, in an order that follows the drawing, and the widened feed added 18
fingers and moved the parts around them, so each seed's draws now fall on other devices (the
first entries of the two extracted netlists already differ). The seven-of-ten and three-of-ten
are therefore two different sets of ten dies, and the change may be partly the draw rather than
the design. A faster loop (3.5 pF, 33 k sections, crossover 0.64 to 0.79 MHz) gave 207 to 467
ns, no better in the slowest samples, and broke the stability row, so it was not kept. A fast
acquisition mode and a filter bypass were tried next (Wake-up on the mismatch seeds, below).
The figures of the faster loop were taken before the wake-up measurement began to refuse
records that end before the delay settles.

Real-number model
-----------------

``model/sopra_delay_model.sv`` is what the chip's simulations use in place of the macro. It
runs one second-order Padé section in discrete time (bilinear, 1 ps steps) with

.. math::

   H(s) = \frac{1 - s a_1 + s^2 a_2}{1 + s a_1 + s^2 a_2}, \qquad
   a_1 = L\,g_e, \qquad a_2 = L\,C_{port},

so its low-frequency delay is 2 L g_e, followed by a transport delay for the fixed part (the
input network, M1's drain node and the buffer) and a gain. L follows the code through the
bank's own formula,

.. math::

   R_P(code) = r_{shift} + \frac{1}{G_{en} + (7 - code)\,G_0}, \qquad
   L = l_{per\,ohm}\,R_P + l_{fixed},

which is the Elmore form of a gate fed through the bank with the tap's capacitance behind the
level shift. Delay and gain scale linearly with the supply about the corner's own vdd. In
power-down the output is the input times the isolation that the transistors give, and after en
rises the output stays at that level for a dead time, then appears with a delay error that
decays as e0 exp(-t/tau). The model also drives ``delay_s`` and ``gain``, the present
low-frequency values, which the sequencer's testbench reads.

The model bench (``measure/model_bench.py``, decks in ``benches/model/``) runs at each corner
on the sign-off netlist, so the pair is its extraction:

.. list-table::
   :header-rows: 1

   * - Block simulation
     - Parameters
   * - active_inductor alone at the macro's operating point: a 10 uA step into the gate at
       each code, and 5 mV steps on the port
     - r_shift, G_en, G_0 (least squares over the eight codes); the port's DC conductance
   * - whole macro, AC at the eight codes, section alone (pins to M1's drains) and pins to
       outputs
     - g_e from the section's gain (at low frequency the inductor is 1/g_port, so
       g_e/g_port = (1 - abs(H))/(1 + abs(H))); the fixed part at code 4; l_per_ohm and l_fixed
       through codes 0 and 7; C_port from the section's group delay at 1 GHz; gain against code
   * - whole macro, AC at code 4 with the supply 30 mV each way (kept inside 1.71 to 1.89 V)
     - delay and gain per volt
   * - whole macro, AC at code 4 with en low
     - isolation
   * - whole macro, en raised at 20 ns with a 0.1 GHz sine
     - dead time, first errors, time constant

The bank and the port conductance are resistive, and the extraction adds capacitance only, so
the active inductor's schematic gives the drawn core's values there. The delay parameters come
from codes 0, 4 and 7 alone, so codes 1, 2, 3, 5 and 6 test the bank's formula and the linear
L(R_P). The bench then runs the model in Icarus at every code (``benches/model/model_tb.sv``,
zero crossings of a 0.1 GHz sine) and compares its delay with the transistors' group delay at
0.1 GHz, the ac bench's figure.

Three things in the first cut of the bench gave wrong answers. The testbench and the model
stepped their real variables at the same instants, so the order in which Icarus ran them moved
the measured delay by up to one step (1 ps); the source now steps half a step off the model,
crossings are timed at the instants the output changes, and the model's transport delay is
half a step short for the hold of its sampled input. The supply slope at the low-supply
corners first took a step under 1.71 V, where the loads reach their knee, and read -372%/V at
ss_cold_rc_low; the steps now stay inside the supply range (-281%/V there, the loads' headroom
being what it is). And the first live cycles after en are the start-up step of the outputs,
not the signal (delays of 2.6 to 8.8 ns), so the settling fit starts at the first crossing
from which every delay stays within 100% of final.

Sequencer
---------

``rtl/sopra_seq.sv`` synchronises wake with two flip-flops, raises en on the next rising
edge (the third after wake rises), counts SETTLE_CYCLES rising edges (15 from the Makefile, so
ready comes 150 ns after en at the bench's 100 MHz) and raises ready. When the synchronised
wake falls, en and ready fall together on the third rising edge after it; rst_n clears every
flip-flop at once.

Its testbench (``benches/seq/seq_tb.sv``, run by ``benches/seq/run.sh``) drives the
real-number model with en and compares every clock cycle with a reference sequence. It checks
the latency of en, that ready rises exactly SETTLE_CYCLES edges after en and only once the
model's delay is within 5% of its final value, that wake falling and rst_n drop both outputs,
wake pulses shorter than one clock and of about two clocks at several phases, wake dropped
during the count and at its end, and reset during the count and with ready high. Any X or Z
on en or ready after reset counts as an unknown output. rst_n is driven from X to low at time
zero, because an asynchronous reset that is already low at time zero gives the flip-flops no
edge, and they stay X until the first clock. In the ngspice co-simulation (``benches/lib/seq.sp``)
this shows as en at the bridge's undefined level for the first 5 ns of each run, while the macro
is still held in power-down by the bench's reset.

``flow/sopra_seq/run.sh`` takes the RTL through the stock OpenROAD-flow-scripts on sky130hd
with CORNERS = slow fast (ss_100C_1v60 and ff_n40C_1v95), a 5% derate in the constraints and
the 10 ns clock. wake is a false path into the synchroniser. The block comes to 24 cells on a
60 x 60 um die. ``measure/seq_flow.py`` reads each corner's slack from a report that the flow's
last step writes through the project's hook, checks it against the flow's own metrics, and
reads the router's final violation count.

The planted sequencer fault (``tests/faults/seq_count_from_wake.patch``) lets the count run on
the edge that raises en, so ready comes one clock early; the bench reports 28 failures. The
second circuit fault (``tests/faults/enable_branch_half_length.patch``) draws the bank's enable
branch at half its length. The model bench follows it, which shows that its parameters come
from the circuit: at tt g_enable_ms moved from 2.24 to 3.35 and the model still agreed within
0.6% (a run with the patch applied, ``signoff sim ... model --corner tt``, outside CI, before
the feed was raised), while the span fell to 1.28 and the span row failed.

Wake-up on the mismatch seeds
-----------------------------

The two mismatch rows of the wake-up stay open after three more attempts, all on the extracted
core at tt with the supply-rejection row's ten seeds (scratch copies of the servo, not kept),
attempts 4 and 5 timed before the record check described below and attempt 6 after it.

4. A fast acquisition mode: for about 130 ns after the preset let go, the tail carried 11
   times its current and each fold source 15 uA more (from a diode of its own on vbn, since
   gates on vbp slowed vbp's settling by tens of ns), and the sense filters were bypassed. In
   a scratch loop-gain run with the mode forced on, the crossover was 3.0 to 3.3 MHz with 54
   to 58 deg of margin at tt, ss_cold and ff_hot_rc_high, and the nominal tt wake-up with the
   sine at 0.1 mV was 111 ns. The ten samples gave 162 to 453 ns (four over 300 ns).
5. The sense filters bypassed during the preset alone, because in power-down the sense nodes
   sit at the input's power-down level and took about 500 ns to reach the input common mode
   through the two 70 k sections, which starved the pair and its tail long after the preset
   let go: 156 to 451 ns (eight over 300 ns).
6. A tenth of the integrator alone on the trim gate for the same window, so that the loop is ten
   times faster with the same amplifier and so the same offset, while a unity-gain buffer holds
   the other nine tenths at the trim gate's voltage, with the filters bypassed as in attempt 4.
   With the mode forced on, the crossover was 2.3 to 3.3 MHz with 53 to 69 deg at the five
   corners. The amplifier's mirror diode starts from zero once vbp settles and took about 60 ns
   after the release to come up, which drove the small capacitor 80 to 170 mV off, so three
   more variants held that diode near its running level during the preset (at vbp, then on a
   replica diode) and switched the buffer's mirror off with its tail. The best variant gave 265
   to 394 ns (two samples over 300 ns, one unsettled at the end of the record), the last 269 to
   314 ns on the seven samples it finished. Most samples end their last excursion at the
   window's end, about 270 ns after wake, where reconnecting the stored charge (the buffer's
   offset and lag, tens of mV in the worst samples) and the filters' return kick the trim gate.

The fast mode of attempt 4 nulls the DC across R1 at its own offset, which differs from the
slow mode's by about the mismatch of the fold sources and the mirror referred to the pair (of
the order of 1 mV, since the pair runs at 1.5 uA a side in the slow mode), and a millivolt there moves the
delay by several percent. So the slow loop still has to carry the last 10 to 20% of the delay
error at its own 0.35 MHz crossover, which the stability row keeps. Closing the row needs a
servo whose two speeds share one offset (an auto-zeroed or chopped sense, or a switched
integrator capacitor that tracks the trim gate). Attempt 6 tried the switched integrator. Its
switch back to the slow loop kicks the trim gate by the buffer's offset and lag, so the servo
needs a loop that leaves its fast mode without a step, or one that is fast and filtered at once.

These runs also showed that the wakeup bench's 600 ns record was too short for the slowest
samples: at its end their delay still moved by more than 1% in 25 ns, so their t_wake_ns was
timed against a delay that was not final. ``measure/wake.py`` now refuses such a record, so
those samples print no figure instead of a short one. A settle count of 25 and 32 runs to the
end at tt (ready 275 and 345 ns after wake), but 40 to 47, and 45 again with the input bridges'
delays moved off the clock's corners, stopped with 'timestep too small' just after ready rose,
so the count cannot yet follow the slowest samples either.

Measuring the wake-up
---------------------

The differential output at 1 GHz is only about 15 mV, and the mismatch seeds leave -2.3 to
+1.0 mV of DC offset on it, which settles slowly. A millivolt of offset moves a zero crossing by
about 10 ps, so raw crossings read the offset's settling as delay settling. On the ten seeds at
tt, run to 2 us, crossings gave wake-up times of 385 to 1113 ns where the phase of the 1 GHz
fundamental gave 121 to 620 ns. ``measure/wake.py`` therefore reads the record one source
period at a time. Over each period it takes the 1 GHz component of vout and of vin, integrated
on the record's own time points with the signal linear between them (so a constant adds exactly
nothing), and the phase difference over omega is that cycle's delay. The delay is placed within
half a period of the AC delay (of 200 ps in the startup bench). A cycle whose output is under a
tenth of its final amplitude counts as an excursion. The offset is a figure of its own
(offset_mv, vout's mean over the last 50 ns).

A record is final only once the slowest state in the circuit has stopped. The servo's 7 pF
integrator moves for microseconds, and a short tail test cannot see a drift of a few per cent
per microsecond. So the wakeup bench (``measure/wakeup_bench.py``) runs two decks at the same
corner and mismatch sample. ``benches/wakeup.sp`` is the transient with the co-simulated
sequencer, and ``benches/wakeup_ac.sp`` holds en high from a source through the same fixture at
code 4 and gives the phase delay at 1 GHz (delay_ac_ps). The last 50 ns of the record
(delay_final_ps) must agree with the AC value within 0.7%, or the bench fails because the
record is not final, and settling is then timed against the AC value with the 5% band. Because
a high-gain DC loop can converge to a second operating point in ``.op``, the bench also prints
both trim gates at the AC run's operating point and at the end of the transient, and fails if
they differ by more than 10 mV.

The transient runs a 50 mV differential sine, so even a settled record reads a little longer
than the AC run. We measured that difference on 2 us records, which take about 7 minutes of one
core against about 2 minutes for 600 ns:

.. list-table:: Final delay against the AC run (wakeup bench, extracted core)
   :header-rows: 1

   * - Corner
     - AC (ps)
     - 600 ns record
     - 1000 ns
     - 2000 ns
     - Trim gates at 2000 ns (mV)
   * - tt
     - 201.27
     - -0.15%
     - +0.50%
     - +0.30%
     - 1.2
   * - ss_cold
     - 254.56
     - -0.25%
     - +0.67%
     - +0.33%
     - 1.3
   * - ff_hot
     - 177.40
     - +1.12%
     - +0.55%
     - +0.21%
     - 0.7
   * - ss_cold_rc_low
     - 238.06
     - +0.84%
     - +0.51%
     - +0.24%
     - 1.2
   * - ff_hot_rc_high
     - 207.92
     - +0.78%
     - +0.63%
     - +0.23%
     - 0.7
   * - tt sample 1
     - 198.88
     - +1.43%
     - +0.31%
     - +0.26%
     - 1.0
   * - tt sample 3
     - 206.96
     - -6.03%
     - -1.16%
     - +0.51%
     - 4.3

The 1000 ns column is the last 50 ns before 1000 ns of the same 2 us records. The tolerance of
0.7% sits above the largest difference at 2 us (0.51%), with some room for the motion left
at 2 us (tt and ss_cold fell by 0.20 and 0.34% over their last microsecond). At 600 ns three nominal corners and nine of the
ten seeds were not final by this test with the servo of one loop a half, measured before the
core's feed was raised, so those 600 ns records could not give their wake-up figures. With the
split servo below every 600 ns record at the five corners and on the ten seeds ends within
0.2 to 0.3% of its AC run.
``make wakeup-long`` runs the same bench with a 2 us record (``-D wake_record_ns=2000``) on the
ten seeds and writes a table of every seed, failed ones included.

The earlier analysis of the wake-up rows held that a millivolt of DC across R1 moves the delay
by several percent. That came from raw crossings. On the fundamental the split servo's ten
seeds end their 600 ns records with output offsets of -9.1 to +11.0 mV, while the difference
loop is still moving, and their delays sit within 0.2 to 0.3% of the AC run all the same. The
offset moves the crossings, not the delay.

Split servo
-----------

The servo (``ip/servo.sp``) is one block for both halves. Each half still has its own
folded-cascode amplifier that senses the DC across that half's R1 and integrates onto its own
node, so at DC each half nulls at its own amplifier's offset exactly as before, and no loop
can integrate against another. What is new is how the speed is set. The integrator is a small
grounded capacitor on each node (pfet 10/12, about 1.0 pF to vdd) and a large floating one
between the two nodes (two mirrored cap_mim_m3_1 of 28 x 28 um, 3.2 pF). The common mode of the
two nodes sees only the grounded part and the difference sees both, so the common loop, which
carries the replica's error in vcm, closes near 2 MHz and the difference loop near 0.28 MHz.
The sense filters are built the same way: 35 k sections, with floating MIMs between the halves'
filter nodes (four pairs of 14.5 x 14.5 um) for the difference and little but the amplifiers'
gates for the common mode.

The common mode needs two poles under its crossover, so that a common-mode input step moves the
trims as t^3 at first and leaves the step row's 5 to 10 ns window alone. The sense gives the
first, near 5 MHz. The second sits at the trim gate: each integrator drives its trim gate
through 40 k onto a 0.13 pF pfet beside the trim source's own gate, near 10 MHz. Both
integrators are preset on vbp in power-down and for 110 ns after en, and each amplifier's
mirror is precharged on vbn during the preset.

.. list-table:: servo_loop on the extracted core (signoff sim servo_loop, each corner)
   :header-rows: 1

   * - Corner
     - Common crossover (MHz)
     - Common margin (deg)
     - Difference crossover (MHz)
     - Difference margin (deg)
     - Common-mode range (mV)
   * - tt
     - 2.24
     - 58.7
     - 0.298
     - 65.6
     - -205 to +42
   * - ss_cold
     - 2.38
     - 53.9
     - 0.291
     - 61.9
     - -170 to +34
   * - ff_hot
     - 1.92
     - 65.3
     - 0.286
     - 70.7
     - -166 to +54
   * - ss_cold_rc_low
     - 1.94
     - 68.0
     - 0.298
     - 72.5
     - -77 to +35
   * - ff_hot_rc_high
     - 2.36
     - 50.0
     - 0.277
     - 59.9
     - -219 to +53

The range is the shift of the driver's common mode from vcm over which the servo still takes
out nine tenths of a further shift from the DC across R1 (a DC sweep in the servo_loop bench).
Its upper end is where the trim source runs out of current, about 35 to 54 mV, and its lower
end where the amplifier's output nears its rail. At the end of their wakeup records the ten
seeds' common trims sit -20 to +86 mV from the nominal die's (0.602 V at tt), and every one of
them settles, so they are inside the range.

Wake-up, from ``signoff sim signoff/sopra_delay.toml wakeup`` on the extracted core with the
sequencer co-simulated (600 ns records, each proven final against its AC run):

.. list-table::
   :header-rows: 1

   * - Case
     - Wake-up (ns)
     - Ready after settling (ns)
   * - five nominal corners
     - 91 to 104
     - 141 to 155
   * - ten seeds at tt
     - 87 to 214 (seeds 3, 5, 7 and 10 at 201 to 214)
     - 31 to 158

The ready margins in the table were measured with SETTLE_CYCLES at 22 (ready 245 ns after
wake). That count, and 21 and 25, then stopped the pulse bench with 'timestep too small' exactly
at ready's rising edge, so the count stayed at 15 (175 ns) until the step floor was found (see
Transient step floor and Ready count below). The step row gives 0.16% at tt and 0.13 to 0.18% on the
ten seeds (signoff sim step, tt).

Design failures of the split servo, on the extracted core:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - First cut with 70 k sections: common-mode margin 33 deg at 2.9 MHz (tt).
     - The amplifier's gates and the resistors' own capacitance put the common sense pole
       near 3 MHz, not 10 MHz.
     - 35 k sections, with the difference's floating MIMs doubled to keep its poles.
   * - A 7.5 k, 1.5 pF first section (to place two close sense poles) raised the step row's
       differential part from 2.6 to 85 uV (0.56%).
     - The section loaded each drain by about 3% with an 11 ns time constant, so the output
       drifted inside the 5 to 10 ns window.
     - Sections of 35 k on small capacitors, and the second pole moved to the trim gate.
   * - With a 60 ns preset, ss_cold's trims swung 120 mV the wrong way after release and
       ss_cold_rc_low took 289 ns.
     - The amplifiers' long mirror (4/8) starts from ground and took about 90 ns to charge,
       while the whole fold current ran into the integrator (2.5 mV/ns).
     - The mirror is precharged on vbn during the preset.
   * - With the 60 ns preset and the precharge, ss_cold_rc_low still took 208 ns and ready came
       32 ns early.
     - The preset let go while vbp, now decoupled at 9 pF, was still settling.
     - Preset back at 110 ns, which the nominal corners meet with ready at 15 clocks.
   * - The wakeup bench refused two seeds because their trim gates ended 12 to 13 mV from the
       AC run's.
     - The difference loop is still moving at 600 ns by design, while the delay, which the
       common part sets, is final.
     - The operating-point check holds the trims' common part (within 10 mV) and prints their
       difference.
   * - Supply rejection fell from 37.5 to 30.8 dB worst (ss_cold_rc_low sample 3).
     - The common loop has gain from 1 to 3 MHz, where supply ripple reaches both halves'
       sense, and the halves' mismatch turns its correction into a difference.
     - Open, in signoff/pending (supply_rejection_budget).

Yield runs
----------

``make yield`` runs psrr and delay4 on 100 mismatch samples (seeds 1 to 100) at tt and
ss_cold_rc_low on the extracted core, outside CI. With the split servo:

.. list-table:: make yield (signoff sim psrr delay4, 100 samples)
   :header-rows: 1

   * - Bench, corner
     - Mean
     - Sigma
     - Least to greatest
     - Samples under each limit
   * - psrr, tt
     - 46.2 dB
     - 6.6 dB
     - 33.3 to 65.4 dB
     - none under 30 dB, 2 under 36 dB, 20 under 40 dB
   * - psrr, ss_cold_rc_low
     - 42.2 dB
     - 6.0 dB
     - 29.9 to 56.6 dB
     - 1 under 30 dB, 16 under 36 dB, 41 under 40 dB
   * - delay4, tt
     - 197.6 ps
     - 7.1 ps (3.57%)
     - 184.2 to 216.8 ps
     - none outside 170 to 230 ps
   * - delay4, ss_cold_rc_low
     - 242.5 ps
     - 8.9 ps (3.69%)
     - 227.4 to 267.0 ps
     - (the delay row holds at tt only)

One sample in a hundred at ss_cold_rc_low falls under the supply-rejection row's 30 dB, although
the row's own ten samples hold it, so the rejection with the split servo is a yield risk and
stays open (supply_rejection_budget in signoff/pending). The delay's sigma over 100 samples,
3.6%, is above the 3% stretch row, which its 30 samples read at less.

``make wakeup-long`` on the split servo (2 us records, extracted core, tt) was stopped during its
tenth seed. Seeds 1 to 9 read the same wake-up times as their 600 ns records (87 to 214 ns),
with final delays 0.27 to 0.32% above their AC runs and offsets of -6.9 to +5.7 mV, so the
600 ns records were final in delay. Seed 10 has no 2 us figure.

Supply rejection at the top of the band
---------------------------------------

With the split servo the worst of the row's fifty samples was 30.8 dB, at ss_cold_rc_low
sample 3, and seven of that corner's ten samples had their least rejection at 100 MHz, the top
of the row's range. The paths were separated on that sample and on the worst of the 100-sample
yield run (ss_cold_rc_low sample 53, 29.9 dB) by diagnostic holds in scratch copies of their
run folders' decks, run with the sign-off start-up file. A hold is an ideal element that only a
scratch deck may carry. "Held" below means a 1 F capacitor from the node to vdd (vbp, the trim
gates) or to ground (vcm, vbn), so that the node follows it exactly at AC and keeps its
operating point. "Quiet" means that a group's supply pins move to a copy of vdd with no AC, with
its gates held on that copy: the core's feeds and trims, the core's loads, every capacitor of
the extracted core to vdd (mostly the isolated wells' junctions on the ports and the bank), and
the output buffers. Each hold is added to the ones above it, so that the rows add up.

.. list-table:: Supply-to-differential output over signal gain at 100 MHz, holds added in turn,
   old netlist (drains' common-mode ripple in mV per volt of supply in brackets)
   :header-rows: 1

   * - Holds
     - ss_cold_rc_low sample 3
     - ss_cold_rc_low sample 53 (yield run)
   * - none (the sign-off figure)
     - 0.0288, 30.8 dB (49)
     - 0.0320, 29.9 dB (66)
   * - vbp held
     - 0.0148, 36.6 dB (25)
     - 0.0093, 40.6 dB (42)
   * - and the trim gates held
     - 0.0136, 37.3 dB (18)
     - 0.0100, 40.0 dB (30)
   * - and the feeds and trims quiet
     - 0.0087, 41.2 dB (10)
     - 0.0076, 42.4 dB (10)
   * - and the loads quiet
     - 0.0091, 40.9 dB (17)
     - 0.0069, 43.2 dB (21)
   * - and the wells quiet
     - 0.0045, 46.9 dB (5)
     - 0.0046, 46.9 dB (9)
   * - and vcm held
     - 0.0057, 44.9 dB (9)
     - 0.0047, 46.6 dB (15)
   * - and the buffers quiet, vbn held
     - 0.0056, 45.0 dB (9)
     - 0.0045, 46.9 dB (15)

vbp's lag is the largest path, about half of the total on sample 3 and over two thirds on
sample 53. It reaches the output almost entirely through the feeds. With the feeds and trims
quiet and vbp left alone, sample 3 already reads 40.8 dB, while quieting the loads instead
makes it slightly worse (30.0 dB). The feeds carry twice the loads' current at half their
length, and their current enters the tap, where the split between Mind and M1 depends on the
inductor's impedance, which rises with frequency, and on the halves' mismatch. The feeds'
own output conductance and the trim gates' lag come next, then the wells' junctions to vdd on
the ports. vcm following vdd partly cancels the rest, so holding vcm makes the figure worse
(28.9 dB on sample 3 alone). Single holds on sample 3 give 36.6 dB (vbp), 31.2 dB (trim gates)
and 28.9 dB (vcm), which agrees with the earlier reading.

vbp's lag is not made by the loads' gate-to-drain capacitance alone. Moving the loads' gates
off vbp left the lag at 46 mV per volt, because their gate-to-source capacitance to vdd goes
with them, and holding the cell's own nodes (cell_gate, vcas, pcascode_gate) changed it by a
few mV at most. The lag is the ratio of everything on vbp that returns to ground (the core's
vbp wiring to vss, 110 fF, gave 6 mV of it) to the decoupling to vdd, so it falls almost
inversely with the decoupling. Ideal capacitors added to vbp on sample 3 showed the trend:
18 pF more halved the lag to 23 mV per volt and gave 33.5 dB, 27 pF more gave 18 mV and
34.1 dB, and vbp held gave 36.6 dB. Over all fifty samples of the old netlist the same
ideal capacitors gave 33.5 and 34.1 dB worst, and vbp held 36.6 dB, so vbp alone can take the
old set's worst die just past 36 dB and no further, and the feeds' conductance and the wells
would have to be cut as well. Both are in the drawn core.

The repair kept in the bias decouples vbp with three of the 72/20 MOS capacitors instead of
one (about 27 pF), which halves the lag. The line starts from vdd at every wake, so 27 pF on
the first cut's start-up kick took vbp 143 to 164 ns after en to settle within 1% of its swing.
The kick is now six times wider (6/0.15). It pulls vbp down until the small copy of the vbp
current reaches its threshold, as before, and the release point is unchanged, so the final vbp
is the same to 1 mV. Scratch transients of the whole macro with en stepped (the psrr decks of
the nominal corners with their control block replaced) put vbp within 1% of its swing 51 to 61
ns after en and within 0.3% 68 to 79 ns after en, at the five corners. With 9 pF and the
narrow kick the same decks took 62 to 74 ns to 1% (tt, ss_cold and ss_cold_rc_low). The bias draws no more current.

.. list-table:: psrr on the extracted core, ten fixed samples a corner, worst and mean (dB),
   signoff sim signoff/sopra_delay.toml psrr at each corner
   :header-rows: 1

   * - Corner
     - Split servo, 9 pF
     - 27 pF and the wider kick
   * - tt
     - 35.3 / 44.2
     - 44.4 / 48.7
   * - ss_cold
     - 32.9 / 42.2
     - 42.1 / 46.7
   * - ff_hot
     - 35.8 / 44.9
     - 45.1 / 49.9
   * - ss_cold_rc_low
     - 30.8 / 41.0
     - 41.2 / 45.8
   * - ff_hot_rc_high
     - 36.6 / 45.6
     - 44.9 / 49.8

Every fixed sample now meets the 36 dB aim and the 40 dB stretch row. Note that the two
columns are not the same dies. The two added capacitors are devices with mismatch of their own,
so every draw after them in the netlist falls on another device, and the fixed seeds are a new
set of fifty dies. The means, which depend little on the draw, rose by 4.2 to 4.9 dB at every
corner. On the new set, the same netlist with the two added capacitors' gates moved to vdd
(so that no draw moves) gives 36.7 dB worst, so the repair is worth 4.5 dB on the new set's
worst die. On the old set's two worst dies, the same two capacitors added at the end of the
macro's netlist (where they move no earlier draw) and the wider kick give 33.5 dB (sample 3) and
34.4 dB (sample 53), with the drains' common-mode ripple at 35 and 52 mV per volt. The aim of
about 13 mV per volt is therefore not reached on those dies, and 36 dB on every die needs the
feeds' and the wells' paths cut in the core.

``make yield`` on the repaired bias (100 samples at tt and ss_cold_rc_low, extracted core) gives
the table below. Its seeds also draw a new set of dies. Each psrr sample's least rejection is
listed with its frequency in ``build/yield/table.md``. At ss_cold_rc_low two samples fall under
36 dB: sample 86 at 34.5 dB, whose least rejection now sits at 1 MHz in the common loop's band,
and sample 12 at 35.0 dB at 100 MHz. Every other sample is above 36.3 dB. About 60% of the
samples still have their least rejection in the 30 to 100 MHz band, the rest near the servo's
loops. With the split servo and 9 pF the same run had one sample under 30 dB and sixteen under
36 dB at ss_cold_rc_low (least 29.9 dB), and two under 36 dB at tt (least 33.3 dB).

.. list-table:: make yield (signoff sim psrr delay4, 100 samples), 27 pF on vbp
   :header-rows: 1

   * - Bench, corner
     - Mean
     - Sigma
     - Least to greatest
     - Samples under each limit
     - Least rejection at 1 to 3, 3 to 30, 30 to 100 MHz
   * - psrr, tt
     - 49.0 dB
     - 6.0 dB
     - 39.8 to 68.4 dB
     - none under 30 or 36 dB, 2 under 40 dB
     - 23, 13, 64
   * - psrr, ss_cold_rc_low
     - 44.7 dB
     - 5.4 dB
     - 34.5 to 59.3 dB
     - none under 30 dB, 2 under 36 dB, 19 under 40 dB
     - 24, 15, 61
   * - delay4, tt
     - 198.1 ps
     - 6.7 ps (3.36%)
     - 186.2 to 220.3 ps
     - none outside 170 to 230 ps
     -
   * - delay4, ss_cold_rc_low
     - 243.2 ps
     - 8.2 ps (3.39%)
     - 224.9 to 273.7 ps
     - (the delay row holds at tt only)
     -

The same run prints the constant-gm cell's drop at 2.13% sigma/mean over the 100 samples at
ss_cold_rc_low, against the 2% of its stretch row, which the sign-off run reads on 30 samples. The 36 dB aim
therefore holds on every fixed sample but not yet on every die, and stays open
(supply_rejection_budget in signoff/pending).

Transient step floor
--------------------

ngspice never takes a transient step shorter than 1e-11 of the max step (the fourth argument
of ``tran``). At a 5 ps max step that is 5e-23 s, which falls under the spacing of doubles once
the time passes about 240 ns. The first logic-to-analog edge after that point (a dac_bridge
edge out of the co-simulated sequencer) then stops the run with 'timestep too small'. Every
transient must therefore keep its max step at 2.5e-5 of the time of its last logic-to-analog
edge or more. Clock edges into the co-simulator that change no output do not count, which is
why the 2 us wakeup records run at 10 ps once ready has risen.

Only the pulse, wakeup and startup benches carry the sequencer. The wakeup bench runs at a
10 ps max step, which covers a ready edge up to 400 ns. With en rising at about 75 ns and one
count per 10 ns clock, that is a settle count of about 32. The pulse bench used to run at 5 ps
and now runs at 10 ps as well. It keeps its 5 ps output grid, because ``linearize`` uses the
first argument of ``tran``, and its monocycles are placed at 400, 500 and 600 ns, so ready
comes before the first one at any count up to 30 (ready at about 375 ns). The startup bench's
50 ps covers edges up to 2 us, and its ready comes near 1.4 us at a count of 30. The other
transients, in the power, pulse_sweep and step benches and in the model bench's wake-up deck,
drive en from a source and contain no bridge.

The rule was checked past the floor with the image built at a count of 30 (``make cosim
SETTLE_CYCLES=30``), where ready rises at 375.5 ns. A scratch deck holding only the sequencer
and its bridges stopped with 'timestep too small' at ready's edge at a 5 ps max step and ran to
the end at 10 ps, and ``signoff sim signoff/sopra_delay.toml pulse --corner tt`` ran to the end
with the same printed figures as at a count of 15.

To show that the coarser step costs nothing, we ran the pulse, wakeup and step benches at their
committed max step and at half of it. The runs use the extracted core at tt with
SETTLE_CYCLES = 15, so every logic edge comes before 240 ns (ready at 225.5 ns) and both
steps run to the end. The committed runs were ``signoff sim signoff/sopra_delay.toml pulse
--corner tt``, and the same with ``step --samples 0`` and ``wakeup --samples 0``. The finer
runs were the same commands on a scratch configuration that includes
``signoff/sopra_delay.toml`` and adds copies of the three benches that differ only in their
``tran`` line: ``tran 5p 620n 390n 5p`` for the pulse bench, ``tran 5p 50n 0 2.5p`` for the
step bench (whose ``tran 5p 50n`` defaults to a 5 ps max step) and ``tran 10p {$record_ns}n 0
5p`` in the wakeup deck, with the 600 ns record. The wakeup run at 5 ps did not hit the step
floor. Every figure that the benches print is listed below, and the largest difference is
0.09 ps of pulse delay at code 7. The finer step took 1.7 to 2 times the wall time (737 against
384 s for the pulse bench, on a shared machine).

.. list-table:: Figures at the committed and the halved max step, extracted core, tt
   :header-rows: 1
   :widths: 10 24 18 18 14 16

   * - Bench
     - Figure
     - Committed step
     - Finer step
     - Difference
     - Tolerance
   * - pulse
     - delay_ps (code 4)
     - 202.839 ps (10 ps)
     - 202.765 ps (5 ps)
     - 0.074 ps
     - 0.5 ps
   * - pulse
     - delay_code0_ps
     - 177.157 ps
     - 177.093 ps
     - 0.064 ps
     - 0.5 ps
   * - pulse
     - delay_code7_ps
     - 262.361 ps
     - 262.272 ps
     - 0.089 ps
     - 0.5 ps
   * - pulse
     - span
     - 1.48096
     - 1.48099
     - 0.00003
     - 0.003
   * - pulse
     - fidelity (lowest code)
     - 0.999544
     - 0.999547
     - 0.000003
     - 0.005
   * - pulse
     - fidelity_code0, 4, 7
     - 0.999544, 0.999802, 0.999764
     - 0.999547, 0.999807, 0.999767
     - 0.000005
     - 0.005
   * - step
     - before (codes 0, 7)
     - 2.13, -2.23 pV (5 ps)
     - 2.47, -2.42 pV (2.5 ps)
     - 0.34 pV
     - 1 uV
   * - step
     - after (codes 0, 7)
     - 15.75442, 15.75446 mV
     - 15.75442, 15.75446 mV
     - under 0.01 uV
     - 1 uV
   * - step
     - ring_dm (codes 0, 7)
     - 24.952, 24.904 uV
     - 24.964, 24.917 uV
     - 0.013 uV
     - 3 uV
   * - step
     - ring_cm (codes 0, 7)
     - 12.3705, 11.8935 uV
     - 12.3704, 11.8934 uV
     - 0.0001 uV
     - 3 uV
   * - step
     - ring_code0_pct
     - 0.158379
     - 0.158460
     - 0.00008
     - 0.02
   * - step
     - ring_code7_pct
     - 0.158077
     - 0.158157
     - 0.00008
     - 0.02
   * - step
     - ring_pct
     - 0.158379
     - 0.158460
     - 0.00008
     - 0.02
   * - wakeup
     - t_wake_ns
     - 93 ns (10 ps)
     - 93 ns (5 ps)
     - 0
     - 2 ns
   * - wakeup
     - t_ready_ns
     - 175.522 ns
     - 175.519 ns
     - 0.003 ns
     - 0.5 ns
   * - wakeup
     - ready_margin_ns
     - 82.522 ns
     - 82.519 ns
     - 0.003 ns
     - 2 ns
   * - wakeup
     - delay_final_ps
     - 201.318 ps
     - 201.270 ps
     - 0.048 ps
     - 0.5 ps
   * - wakeup
     - delay_ac_ps (AC run)
     - 200.799 ps
     - 200.799 ps
     - 0
     - 0
   * - wakeup
     - offset_mv
     - -0.00121 mV
     - -0.00118 mV
     - 0.00003 mV
     - 0.01 mV
   * - wakeup
     - trim_p_end_v, trim_n_end_v
     - 0.602298, 0.602301 V
     - 0.602298, 0.602301 V
     - under 1 uV
     - 1 mV
   * - wakeup
     - trim_p_ac_v, trim_n_ac_v (AC run)
     - 0.60133, 0.60133 V
     - 0.60133, 0.60133 V
     - 0
     - 0
   * - wakeup
     - trim_common_mv
     - 0.9695 mV
     - 0.9695 mV
     - 0
     - 0.5 mV
   * - wakeup
     - trim_diff_mv
     - 0.003 mV
     - 0.003 mV
     - 0
     - 0.5 mV

The tolerances are set from what the rows can bear. A pulse delay of 0.5 ps is a quarter of a
percent of the delay at code 4 and under 1% of the 170 to 230 ps window. The ringing tolerance
of 0.02 points (3 uV on the 15.75 mV step) is 2% of the 1% limit, and 2 ns of wake-up is two of
the 1 ns source periods in which t_wake_ns is timed. The figures of the two AC runs do not
depend on the transient step and must agree exactly. The pulse delays moved by about what the
trapezoidal rule's frequency warping predicts, which is about 0.07% at 1.5 GHz for a 10 ps
step and a quarter of that at 5 ps.

Ready count
-----------

The count is set last, from the slowest seed measured after the rejection repair, because the
repair moves vbp's settling and with it the servo's preset. On the repaired bias with the old
count of 15 the ten seeds at tt woke 80 to 204 ns after the request (``signoff sim
signoff/sopra_delay.toml wakeup --corner tt --samples 10``, 600 ns records, each within 0.7% of
its AC run), with seed 3 the slowest at 204 ns and seed 8 next at 156 ns, and ready at 175.5 ns
came 28 ns before seed 3 settled. SETTLE_CYCLES is now 22 (the Makefile's default and the RTL's
parameter), which puts ready 245.5 ns after the request and 295.5 ns into the wakeup and pulse
benches, so seed 3 has about 41 ns of margin, a fifth of its wake-up time. The sign-off run of
``.ci/run`` on a fresh clone reads ready_after_settle_mismatch at 41.5 to 165.5 ns on the ten
seeds (seed 3 the least) and ready_after_settle at 136.5 to 155.5 ns at the five corners, and
the pulse bench runs to its end at every corner. The wakeup row's
300 ns leaves room for a count of up to about 27 on these seeds. The sequencer's bench passes at
22 (1765 checks) and its planted fault, which counts from the edge that raises en, does not
depend on the count. The pulse bench ran to its end with the count of 22 at ss_cold, where 25
had stopped it before (``signoff sim signoff/sopra_delay.toml pulse --corner ss_cold``).

Long wake-up records
--------------------

``make wakeup-long`` ran the wakeup bench with 2 us records on the ten seeds at tt with the
repaired bias and the count of 22 (extracted core). Its first run shared the machine with a
fresh-clone ``.ci/run`` and four parallel records, and seeds 8, 9 and 10 hit signoff's 30 minute
time-out without a figure, while seeds 1 to 7 passed. The second run, on a machine with
nothing else running and eight records in parallel, finished every seed, each in 17 to 28
minutes of one core:

.. list-table:: make wakeup-long (signoff sim wakeup --samples 10 -D wake_record_ns=2000, tt)
   :header-rows: 1

   * - Seed
     - Wake-up (ns)
     - Final delay (ps)
     - AC delay (ps)
     - Offset at the end (mV)
   * - 1
     - 88
     - 205.02
     - 204.47
     - 5.22
   * - 2
     - 80
     - 200.46
     - 199.94
     - 5.25
   * - 3
     - 204
     - 202.53
     - 201.96
     - -2.29
   * - 4
     - 81
     - 201.77
     - 201.20
     - -0.93
   * - 5
     - 84
     - 200.10
     - 199.57
     - 0.03
   * - 6
     - 102
     - 197.75
     - 197.25
     - 3.29
   * - 7
     - 87
     - 201.47
     - 200.88
     - 4.59
   * - 8
     - 156
     - 198.92
     - 198.40
     - -2.24
   * - 9
     - 95
     - 207.12
     - 206.48
     - 0.42
   * - 10
     - 84
     - 197.30
     - 196.76
     - -0.42

Every seed wakes at the time its 600 ns record gives, and ready (245.5 ns) follows the slowest
by 41.5 ns. The final delays sit 0.50 to 0.64 ps (0.25 to 0.32%) above their AC runs, the
offset of the 50 mV sine that the notes on measuring the wake-up describe, so the 600 ns
records were final in delay.

Every block drawn
-----------------

Every leaf block of the macro is now drawn in Magic from the kit's generators and has its own
sign-off configuration of kind analog: DRC in the kit's KLayout deck and in Magic's rules, LVS,
extraction and one row on the block. ``signoff/sopra_delay.toml`` lists the four blocks with
their layout keys, so every row of the macro runs on the extracted blocks, and the top level
keeps only its own wire estimates between them.

.. list-table:: Drawn blocks (fresh-clone ``.ci/run``, each block's ``signoff run``)
   :header-rows: 1

   * - Block
     - Script
     - Area
     - Row on the block alone
     - Figure over the five corners
   * - apf_pair
     - ``layout/apf_pair.tcl``
     - 22,473 um2
     - code-4 delay with the rest of the macro from schematics
     - 192.4 ps at tt (the row is held at tt only)
   * - bias
     - ``layout/bias.tcl``
     - 20,882 um2
     - cell current through a bench copy of cell_pdiode, 215 to 860 uA
     - 330 to 581 uA (431.6 uA at tt)
   * - servo
     - ``layout/servo.tcl``
     - 49,088 um2
     - common-mode loop crossover at code 4, 1 to 3 MHz
     - 1.43 to 1.88 MHz
   * - out_buffer
     - ``layout/out_buffer.tcl``
     - 1,142 um2
     - -3 dB bandwidth into 150 fF from 200 ohm at vcm, at least 4.5 GHz
     - 8.28 to 8.47 GHz

Bias layout
~~~~~~~~~~~

The bias is drawn as two rows of generated devices on either side of a metal2 band that carries
the analog nets. The supplies and vbp run on metal4 rails above and below, and en and en_b have
a metal4 channel of their own under the lower row, so the enable logic never enters the band.
The upper row holds the matched parts: the cell resistor, the constant-gm array, the NMOS
cascodes and the vcm replica. The lower row holds everything on en or en_b at its left end,
then the reference, the vbn, vcas and pcascode bias, the start-up and the PMOS mirror. The three
vbp capacitors sit under the lower rails with their gates facing the vbp rail.

Matching is done by placing split devices, which LVS merges again:

.. list-table::
   :header-rows: 1

   * - Pair
     - Placement
   * - cell_ndiode / cell_nwide
     - cell_ndiode's four fingers at 16, 48, 80 and 112 of cell_nwide's 128, with a shorted
       two-finger dummy at each end of the array
   * - cell resistor
     - units alternate between the two strings, with a shorted dummy unit at each end
   * - cell_pdiode / cell_pmirror
     - ABBA, ten fingers a part
   * - cell_casa / cell_casb
     - ABBA, twelve fingers a part
   * - ref_diode / ref_copy
     - ABBA, one 1 um finger a part
   * - replica
     - kept together, with rep_m1 in its own isolated p-well

Every terminal of the dummies is on vss, so LVS drops them and the schematic has none. The ref
pair became two fingers each (w=2 nf=2) so that it could be crossed. Drawn as single 1 um
fingers it put iref 9 mV above the schematic, and the change moved the macro's supply current at
tt from 8.967 to 8.948 mA on the schematic. pcascode_drop and cas_res are drawn folded.

The extraction keeps the block's levels. At tt, vbp and vbn agree with the schematic to 0.1 mV
and vcm to 0.5 mV, and over the five corners to 0.3 mV and 2.4 mV. The cell carries 431.6 uA in
both. Magic puts 791 fF of wiring on vbp, 618 fF of it to vdd, where it adds to the decoupling,
and only 2.2 fF to en and en_b. vcm carries 13.9 fF. After en rises, vbp settles to within 1% of
its level in 46 ns extracted and 53 ns on the schematic (bias_cell deck, 2 us transient).

Output buffer and servo layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output buffer is one row. The follower (60/0.15, 12 fingers) sits in its own p-well, tied
to out, inside a deep n-well whose n-well ring is tied to vdd, and the sink (150/0.5, 30
fingers) stands beside it. The schematic no longer carries the 29 fF estimate of the pocket's
junction, because LVS takes no ideal element. ``layout/junctions.py`` adds the kit's pw2dn
junction of the drawn pocket to the extracted netlist instead: the pocket is 52.8 um2 with a
29.1 um edge, which gives 22.2 fF at 1.1 V reverse bias, Magic already holds 6.2 fF of it, and
16.0 fF is added between out and vdd. out sits at 0.30 to 0.52 V, so the real reverse bias is
1.2 to 1.5 V and the added junction is slightly high. The buffer's row is fed at vcm through
200 ohm, which is how the core's drain looks in the macro at code 4 (174 to 231 ohm over the
corners).

The servo is two rows around one routing band, mirrored about the preset logic. The upper row
holds the two amplifiers. Each input pair and each NMOS mirror is split in two and placed ABBA,
so the mirror devices now have two 2 um fingers each. The lower row holds the cascode drops and
sense filters at the outside, then the integrators and trim-gate poles, and the floating MIMs in
the middle. Each MIM pair has its a device on the p side and its b device at the mirrored place,
so both halves see the same bottom plate. The kit's resistor generator draws straight strips
only, so the 130 k cascode drop and the 170 k hold resistor are series units of 34.5 and 36.0 um,
shortened for their extra ends.

The first cut placed the halves mirrored but packed the band's tracks from the left, so a net
and its mirror image sat beside different neighbours, up to 9 fF apart (tail, fold_b) and 3.3 fF
on the trim gates. The script now chooses every riser column of a p part together with its
mirror column in the partner part, on an axis that sits on a column, and a p net and its mirror
share one band track, each on its own side. The MIM pairs join the halves, so their nets cross
the axis: each such pair gets two adjacent tracks and swaps them at the axis, the p net on a
metal3 jog and the n net over it on a metal4 bridge, with a metal4 stub on the p net that
balances the bridge. The preset logic's nets take the top tracks, and the supply straps sit at
both sides in mirrored order. Every p net's wiring now equals its n partner's within 0.06 fF.

Magic puts about 4.4% of every MIM's value again between its plates (69 fF on a lone
28 x 28 um unit). We take this for the metal4 over metal3 overlap that the MIM's own top plate
shields, and we keep it, so the extracted loops are a little slow.

The integrator's shield is described with the rejection it bought, below.

Extracted netlists
~~~~~~~~~~~~~~~~~~

Magic extracts one device a finger, so the drawn core alone came out as 228 MOS fingers and the
bias as 353. ``layout/fingers.py`` (run by ``make extracted`` after the junctions are added)
merges the fingers of each device back into one instance with ``nf``: fingers of one model and
size on the same gate, body and pair of channel nets, with their junction areas and perimeters
summed (a finger drawn with drain and source swapped gives its drain junction to the merged
source). The core becomes 52 devices, the bias 37, the servo 39 and the buffer 2. In a C-only
extraction the fingers of a device share their nets exactly, so nothing is lost. We checked the
merge on single devices in ngspice with the kit's models at tt: six 8.8 um fingers and one
52.8 um device with nf=6 give the same drain current, Cgg, Cgd and drain junction capacitance to
six digits, and so do the load, feed, Mind, Cn and switch sizes in DC. Mismatch is drawn once a
merged device with the kit's 1/sqrt(W L) rule, which is the spread of the mean of its fingers'
draws, so the fixed seeds now give other dies than before.

The two netlists differ where Magic gives a shared diffusion strip to one finger and none to
its neighbour (the Cn dummies and a few switches). A finger with no diffusion still gets its
gate-edge junction in the model, and a two-finger Cn test read 65.27 fF merged against 65.50 fF
as separate fingers. On the macro at tt (``signoff sim signoff/sopra_delay.toml ac step --corner
tt``, the core extracted before its redraw, the rest from schematics) the code-4 delay moved from
197.38 to 197.91 ps, its group-delay variation from 8.21 to 7.56%, the ripple from 0.72 to
0.80 dB and the span from 1.4837 to 1.4823, while the step bench's ringing stayed at 0.159%. The
same two benches took 12.1 min of CPU a finger and 4.4 min merged.

Top level
~~~~~~~~~

``layout/floorplan.py`` (``make floorplan``) places the drawn blocks: the core between the bias
on its left and the servo under it, whose halves face the core's two ends, and the two buffers
over the core's middle, where its drains leave the band. It takes each pin from the block's
label and sums a rectilinear spanning tree over each net's pins. The macro's outline is
627.5 x 235.1 um (147,500 um2). The top level of ``ip/sopra_delay.sp`` carries those lengths as
its only wire estimates, at the 0.05 fF/um that the core's own tracks extract to. With every
block extracted and these estimates in place the code-4 delay at tt reads 199.1 ps (the sign-off
run), against 189.2 ps for the redrawn core with the other blocks from schematics and no
estimates. We have not split that rise between the drains' wires and the extracted buffers and
bias.

.. list-table:: Wires between the blocks (make floorplan)
   :header-rows: 1

   * - Net
     - Length
     - Estimate
   * - vbp
     - 404 um
     - 20 fF
   * - vbn
     - 610 um
     - 30.5 fF
   * - drain_p / drain_n
     - 335 / 313 um
     - 16.8 / 15.6 fF
   * - inp / inn
     - 262 / 262 um
     - 13.1 / 13.1 fF
   * - trim_p / trim_n
     - 119 / 118 um
     - 5.9 / 5.9 fF
   * - outp / outn
     - about 160 um to the pins
     - 8 fF

Supply rejection on the extracted blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the servo's first cut extracted, the psrr bench at tt fell from 44.7 to 54.4 dB over the
ten samples (drawn core, other blocks from schematics) to 28.5 to 47.8 dB, under the
specification's 30 dB on sample 7, and the worst frequency moved from 100 MHz into the
common-mode loop's band near 3 MHz. The nominal run (no mismatch) read 42.5 dB with the
extracted servo and 51.9 dB with its schematic. Scratch copies of the extracted servo's netlist
(``signoff sim ... psrr --samples 0``) found the first cause. Replacing every wiring capacitor by
the mean of itself and its mirror image gave 63.7 dB, and doing so for the trim nets alone gave
58.5 dB, while the integrator, sense-filter, fold, tail, mirror and cascode nets each moved it by
4 dB at most. Removing the capacitors to vdd, to vbp or between the halves changed nothing. The
trim gate is a high-impedance node that follows vdd through its capacitor, so a femtofarad to
another net is a share of the supply on one trim and not the other: 0.4 fF more on trim_p's
top-level wire alone cost 2.2 dB.

Two changes followed. The trim gate pole has a third of the resistance (13.3 k) and three times
the capacitance (12/4, about 0.4 pF), which keeps the pole and cuts any wiring's share
threefold; nominal rejection rose to 48.8 dB and the common-mode crossover moved from 2.0 to
1.7 MHz with 63 deg of margin. Then the servo's tracks were mirrored (above), and nominal
rejection at tt reached 58.1 dB, within 0.2 dB of the macro with the servo's schematic.

With mismatch, the nominal figure says little. The simulator draws each device's mismatch in the
order the netlist lists them, and Magic's order changes with every redraw, so the ten fixed seeds
became other dice each time: reversing only the servo's device lines moved the worst ss_cold
sample from 28.2 to 33.1 dB, and the mirrored wiring grafted onto the old device lines moved each
corner's worst by under 0.5 dB. ``layout/fingers.py`` now lists the devices by model and nets,
so a redraw keeps each device's draw. On these dice the sign-off run reads 32.8 dB worst (ss_cold sample 8), with 6 of the 50 under 36 dB, after the integrator shield below.

``make yield`` (100 new-draw samples at tt and ss_cold_rc_low) shows what the fifty fixed dice
hide: 2 samples under 30 dB and 21 under 36 dB at tt, 2 and 28 at ss_cold_rc_low, most with their
minimum near 3 MHz (66 of 100 at tt between 3 and 30 MHz), against none under 36 dB at tt before
the blocks were drawn. The same 100 samples at tt with the servo from its schematic gave 1 under
36 dB (sample 13, 26.1 dB at 1 MHz, an outlier in every variant). Moving only the integrator
nodes' wiring to vss (about 37 fF each) onto vdd in a scratch netlist brought the count under
36 dB from 21 to 7, while doing the same for the sense-filter nodes changed nothing. The
integrator's capacitor returns to vdd so that the trims follow the supply above the loop's
crossover; 37 fF to the substrate against its 1 pF makes them lag by about 3.7%, and the core's
mismatch converts that common trim ripple, as it does vbp's lag at 100 MHz.

The servo now draws an n-well on vdd under the int MIM pair and under the band over int's span,
tied by one n-tap on the axis to the lower vdd rail, with int's metal2 bars stopped at their
risers and a metal1 strip on vdd under the trim resistor's int riser. int's wiring to vss fell
from 37.8 to 10.2 fF (36.4 fF to vdd), mirrored within 0.05 fF, and the same 100 samples at tt
gave 11 under 36 dB and 1 under 30 dB (``signoff sim ... psrr --corner tt --samples 100``).
Covering all of the lower row in a diagnostic moved the last 10 fF by only 1.1 fF, so it most
likely sits at the drains of the upper row's NMOS devices (mirror_out and the preset switch).
The band's n-well also lies under the sense filter's tracks, which now couple about 9 fF each
to vdd. Sample 13 is the one die under 30 dB in every variant, schematic servo included: its
trim_p sits at 1.405 V against about 0.65 V on a typical die, so that half's trim source is
nearly off, which is a limit of the servo's trim range under that die's mismatch.

Model bench on the extracted blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sign-off run on the four extracted blocks left model_agreement unmeasured: the model
bench could not fit the wake-up at any corner, because the zero-crossing delay of its 0.1 GHz
record still moved 1.2 to 2.6% in the last 50 ns (at tt 200 ps at 150 ns and 306 ps at 400 ns).
That was not delay. The output offset drifts from 0 to about -1 mV over the record while the
servo's difference loop settles, and on a 15 mV output each millivolt moves a zero crossing by
about 10 ps at 0.1 GHz. The fit now reads the phase of each cycle's fundamental, as the wakeup
bench does (``measure/wake.py``). The same records then settle (201.7 ps final at tt) and pass
the 1% drift test at every corner, and the model follows the transistors within 0.25 to 0.71%
(``signoff sim signoff/sopra_delay.toml model`` at the five corners). A test with a 1 mV offset
ramp, which the old fit refused, covers it (``tests/test_model_fit.py``).


Multi-tap line
--------------

The line is four sections of the macro in cascade with a tap after each, for the receive
beamformer. ``ip/sopra_line.sp`` holds one bias, four ``line_section`` blocks and three line
drivers. A section (``ip/line_section.sp``) is the drawn pair with its servo, two out_buffer
tap buffers into 150 fF a side and their parks, with the macro's floorplan wires inside it. Each
section has its own 3-bit code, and one sequencer serves the whole line through en.

Both the section and the driver invert at low frequency, so each driver takes its section's
drains in the order of the section's inputs (drain_p to inp) and every tap has the macro's sign.
The bias is the drawn block, unchanged. Its vbp line now carries four cores' loads and feeds,
whose gates add to its decoupling to vdd, and it also feeds the drivers' output sources and
bias copies. The line has no floorplan yet, so the top level carries wire estimates for a row
of sections at the macro's 628 um pitch with the bias at one end: 126 fF on vbp and vbn, 95 fF
on vcm and 10 fF on each driver-to-section net, at the 0.05 fF/um of the macro's own wires.

Line driver
~~~~~~~~~~~

The driver takes a section's two drains, which sit at vcm, and gives the next section a source
at vcm behind about 50 ohm with the gain that restores the section's loss. A follower drops its
input by a VGS, and an NMOS follower would need its gate above vdd to reach vcm, so the output
devices are PMOS followers whose wells ride on their sources, with their gates about 0.8 V under
vcm and their current sources on vbp at the core load's density and length. The gain comes
from a cascoded NMOS pair whose res_high_po loads hang from a shared node, load_top. The level
between the loads and the follower gates is dropped by a resistor that two MIMs a side bypass,
carrying a sink current that follows vbp, so the drop is about 0.7 V at every corner. The pair's
current is a copy of the core's constant-gm current, so gm times the load resistor holds over
the resistor corners. An RC degeneration between the pair's sources gives a peaking whose zero
moves with R times C, as the sections' own roll-off does, and d2 low adds capacitance for codes
0 to 3, which roll off about 0.7 dB more at 1.5 GHz. PMOS bleeds on vbp carry part of the pair's
current, so the loads' drop leaves room for the cascodes at ff_hot and for the loop at
ss_cold_rc_low.

The output common mode is held by a loop. The error pair compares the sensed output common mode
with vcm and moves load_top through a PMOS in triode. load_top is a virtual ground for the
difference, so the loop sees only the common mode. The mirror is a low-threshold PMOS, because a
regular one needs about 1.2 V of gate drive at ss_cold and starved the pair. A MIM on ctl sets
the dominant pole. In power-down ctl is pulled low, which holds load_top, the gain and shift
nodes at vdd with no current, and the outputs are pulled to vss.

Two nodes were slow to start from power-down. The tail mirror's gate (bias_n) carries about
4.5 pF of tail and sink gates on about 100 uA, and ctl had to climb from 0 V to about 0.9 V on
the error pair's 20 uA. While they did, the driver's outputs sat about 180 mV over vcm and the
next section's servo was pushed away from its operating point, which cost the line about 180 ns
of its wake-up (356 ns at tt against 174 ns with a behavioural driver in a scratch run). Both
nodes are now kicked. A small buffer of en drives a node (kick) that is at vss in power-down and
at vdd when enabled, the compensation MIM hangs from kick instead of vdd, and a second MIM couples
kick to bias_n, so charge sharing puts ctl near 0.9 V and bias_n near 0.6 V within a few ns of
en. No current flows in power-down. Note that bias_n now sees part of any supply ripple through
the kick capacitor, and the line has no supply-rejection bench yet.

The followers are 400 um wide, for about 18 mS at 1.7 mA. Narrower ones (240 um) cut the
driver's own delay from 36 to 26 ps on the stage bench (``benches/line_stage.sp``, two sections
and one driver), but they cost a met row of the line (see the design failures below).

The driver's own benches are ``benches/line_stage.sp`` (two sections and one driver, AC over
the codes) and ``benches/line_driver_loop.sp`` (the common-mode loop by double injection, and
the start from power-down). They sit in the line's configuration without rows, so sign-off
leaves them out, and ``make line-driver`` runs them at the five corners; the figures below come
from the same benches run by ``signoff sim`` through a scratch copy of that configuration.

.. list-table:: Line driver at code 4 (stage gain, flatness, output common mode against vcm and
   current from line_stage; loop margin, crossover and settling from en to 2 mV from
   line_driver_loop; schematic driver, extracted blocks)
   :header-rows: 1

   * - Corner
     - Stage gain (dB)
     - Stage flatness (dB)
     - Output CM (mV)
     - Current (mA)
     - Loop margin (deg)
     - Settling (ns)
   * - tt
     - -0.02
     - 0.84
     - -1.8
     - 6.17
     - 72.5
     - 152
   * - ss_cold
     - +0.96
     - 0.87
     - -2.5
     - 4.76
     - 55.0
     - 160
   * - ff_hot
     - -2.20
     - 1.28
     - -2.2
     - 8.11
     - 88.2
     - 194
   * - ss_cold_rc_low
     - -0.72
     - 1.31
     - -6.0
     - 6.89
     - 69.3
     - 149
   * - ff_hot_rc_high
     - -0.79
     - 2.92
     - -0.9
     - 5.62
     - 80.8
     - 168

The stage bench's flatness is a single stage with the code-4 driver; the line's own rows take
the worst of three stages and eight codes. The output impedance a side is 54, 68, 89 and 106 ohm
at 0.1, 0.57, 1.03 and 1.5 GHz at tt (46 to 65 ohm at 0.1 GHz and 85 to 127 ohm at 1.5 GHz over
the corners), because the follower's output impedance tends to the resistance of the node that
drives its gate. In power-down the driver drew 0.45 nA at tt and 52 nA at ff_hot before the
start kick, and under 1 nA at tt with it (line_driver_loop).

Benches and rows of the line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/sopra_line.toml`` is a configuration of its own with the macro's five corners and
project rows, and it simulates the drawn blocks from their extracted netlists and the drivers
from their schematic. The benches include ``benches/lib/line_surroundings.sp``, which puts the
line behind the project's 100 ohm source and iref mirror and loads every tap with 150 fF a side.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Rows
   * - line_ac
     - AC 10 MHz to 3 GHz at the eight codes, every section alike (``measure/line_ac.py``)
     - tap_delay_scaling (tt), tap4_gd_variation_code4, tap4_gd_variation_all_codes,
       tap4_gain_ripple, tap_gain_match, stage_gain, stage_flatness
   * - line_steps
     - tap 4's delay near 0.1 GHz as each section's code runs 0 to 7, the others at 4
     - line_delay_monotonic
   * - line_delay4
     - tap 4's delay near 0.1 GHz at code 4, ten mismatch seeds
     - tap4_delay_sigma
   * - line_power, line_headroom
     - operating point: supply current, and the first driver's output source
     - line_supply_current (tt), driver_source_headroom and driver_source_rout (1.71 V, -20 C)
   * - line_wakeup
     - the line woken by the co-simulated sequencer, tap 4, and an AC run at the enabled
       operating point (``measure/wakeup_bench.py --line``)
     - line_wakeup_time
   * - line_model
     - the line model against the transistors (``measure/line_model_bench.py``)
     - line_model_agreement

The line's wake-up runs a 0.5 GHz sine with a 20 ps step rather than the macro's 1 GHz and
10 ps. Four sections made the macro's settings cost 15.6 minutes of one core at tt, against 7
minutes now with the same points a cycle, and in a scratch run with a behavioural driver the
record's end read 746.2 ps against 743.6 ps in its AC run (0.34% apart). Tap 4 lags by more than
half a period, so the AC deck follows the phase up from 2.5 MHz and prints it, and the bench
checks that the followed phase ends at the response's own. The trim gates of all four sections
are compared with the AC run's operating point. CI starts the line's sign-off beside the other
configurations, because its wake-up records are the longest runs of the whole CI.

The planted fault enters the driver's level-shift bypass MIMs at 3 x 3 um instead of 30 x 30
um (``tests/faults/driver_bypass_too_small.patch``). The shift resistor then feeds the follower
gates through a pole in the band, and tap 4's code-4 group-delay variation reads 71.7% at tt.

Line model
~~~~~~~~~~

``model/sopra_line_model.sv`` models the four-section line as four copies of the section model
in cascade, each with its own code. We cut the line at its taps. Tap 1 is section 1 from the
source EMF through its tap buffer, as in the macro's model, and every later stage runs from the
tap before it to its own tap, so it holds one line driver and the next section. The tap buffers
are alike and their share cancels between two taps, so a stage is again a Padé section, a
transport delay and a gain. The driver's delay lands in the stage's transport delay and its gain
in the stage's gain. Sections 1 to 3 carry the next driver's input on their drains, which adds
about 20 to 25 ps to a section at tt, and section 4 carries none, so the last stage has
parameters of its own. Tap k's delay is the sum of the first k stages' delays and its gain their
product, and the model drives both beside each tap's waveform.

The line model bench (``measure/line_model_bench.py``, decks in ``benches/model/``) fits every
stage from the line's first three sections and two drivers, wired as the line, with every
section at the same code:

.. list-table::
   :header-rows: 1

   * - Block simulation
     - Parameters
   * - active_inductor alone at each section's operating point
     - the bank (from section 1), each section's port conductance
   * - three sections, AC at codes 0, 4 and 7: source to tap 1, tap to tap, and each section
       from its pins to its drains
     - each stage's g_e, L(R_P), C_port, transport delay and gain, as in the macro's fit
   * - three sections, AC at code 4 with the supply 30 mV each way
     - each stage's delay and gain per volt
   * - whole line, AC with every section at code 4, 0 and 7, and at codes 2, 5, 1, 6
     - the transistors' delay and gain at each tap

The bench then runs the model in Icarus at the same code sets and prints tap_delay_err_pct, the
worst relative error of the four taps' delays at 0.1 GHz over the three matched sets, and
mixed_delay_err_pct for the mixed set, whose codes the fit never saw. All four sections of the
model step at the same instants, so a stage reading the tap before it directly would see its new
or its old value by Icarus's order. Each stage therefore reads the tap half a step later, and its
transport delay is that half step short.

The line bench fits no wake-up and no power-down: every stage takes the macro's wake-up, and a
stage passes nothing in power-down. Each driver follows the code of the section that feeds it,
while the model gives a stage the code of its own section; the mixed set shows the cost.

Noise and compression
~~~~~~~~~~~~~~~~~~~~~

We take the noise figure from one ``.noise`` run of the differential output that keeps a summary
at every point, so ngspice lists each device's output noise beside the total. On a resistor
divider these are densities in V/sqrt(Hz) that add as powers to the total. ``measure/noise.py``
adds the devices, stops if they miss the total by more than 0.1%, and divides the total by the
two source resistors' part. Magic numbers the extracted devices, so the script names each by its
role from the labelled nets it connects. The kit's poly resistors make thermal noise here
(R_shift, the R_P bank and R1 carry about 32% of it), and the macro has no nfet_g5v0d10v5, whose
noise the kit gives negative.

At tt the macro reads 28.0, 27.0 and 27.2 dB at 0.1, 0.5 and 1.5 GHz, and 26.7 to 28.8 dB over
the corners and the band (``make datasheet-rf RF_CORNERS=...``, extracted blocks, code 4). No
device dominates. The inductor's own parts make 61% of the noise, M1 with its load and R1 29%,
the buffers 10%. An earlier scratch run read 26.3 to 27.2 dB over the band, and that difference
has not been traced. At tap 4 of the line the figure is 33.3 dB at 0.5 GHz, about 6 dB over tap
1, because every stage has a gain near 0 dB and every section adds about as much as the first.

Compression depends on how long the signal lasts, because the servo answers it. Rectification
in the core moves the drains' mean, and the servo restores zero DC across R1 by raising both trim
gates, which lowers each inductor's feed and takes more gain. The common loop settles in about
300 ns, so the continuous figures fit the last 200 ns of 500 ns records.

.. list-table:: Input at 1 dB compression, 0.5 GHz, tt, code 4 (peak EMF of the 100 ohm source)
   :header-rows: 1

   * - Record
     - Macro
     - Line, tap 4
   * - first 24 ns of a sine (compression benches)
     - 288 mV, -9.8 dBm
     - 155 mV, -15.2 dBm
   * - continuous sine (compression_cw benches)
     - 190 mV, -13.5 dBm
     - 104 mV, -18.7 dBm
   * - trims moved by the continuous sine
     - 21 mV at 200 mV
     - 7.3 mV at 120 mV

The line's figures were taken with the driver before its start kick, which changes nothing once
the line is enabled (the kick node then sits at vdd).

Figures of the line
~~~~~~~~~~~~~~~~~~~

The table gives the worst corner of each row from the line's sign-off run in the fresh-clone
``.ci/run`` (extracted blocks, drivers from their schematic).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
   * - tap_delay_scaling
     - at most 10%
     - 17.7%, missed
     - tt
   * - tap4_gd_variation_code4
     - at most 15%
     - 14.3%
     - ss_cold
   * - tap4_gd_variation_all_codes
     - at most 25%
     - 20.1%
     - ss_cold
   * - tap4_gain_ripple
     - at most 3 dB
     - 4.1 to 14.1 dB, missed
     - ss_cold_rc_low, ff_hot_rc_high
   * - tap_gain_match
     - at most 1.5 dB
     - 6.59 dB, missed (0.07 dB at tt)
     - ff_hot
   * - stage_gain
     - 0 +/- 0.25 dB
     - -2.20 to +0.97 dB, missed
     - ff_hot, ss_cold
   * - stage_flatness
     - at most 0.75 dB
     - 1.32 to 3.84 dB, missed
     - ff_hot_rc_high
   * - line_delay_monotonic
     - at least 0.1 ps
     - 4.08 ps
     - ff_hot
   * - line_wakeup_time
     - at most 300 ns
     - 230 / 216 / 310 / 254 / 260 ns, missed at ff_hot
     - tt / ss_cold / ff_hot / ss_cold_rc_low / ff_hot_rc_high
   * - line_supply_current
     - at most 55 mA
     - 50.6 mA
     - tt
   * - tap4_delay_sigma
     - at most 3%
     - 2.2%
     - tt, ten seeds
   * - line_model_agreement
     - at most 5%
     - 1.6 to 2.6% (mixed codes 0.9 to 1.5%)
     - ff_hot_rc_high
   * - driver_source_headroom
     - at least 0.12 V
     - 0.135 V
     - ss_cold_rc_low
   * - driver_source_rout
     - at least 4.8 kohm
     - 3.3 kohm, missed
     - ss_cold_rc_low

The planted driver fault is caught by tap4_gd_variation_code4 (64.7 to 74.7% over the corners).
Tap 4's delay at code 4 is 1018 ps at tt (944 to 1325 ps over the codes), against 4 x 199 ps; the
excess is the drivers' own delay and their load on the sections before them. In every wake-up
record the last 50 ns agree with the AC run within 0.5% (1020.5 against 1017.9 ps at tt).

Design failures of the line
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first driver's stage gain ran from +3.1 dB (ss_cold) to -3.9 dB (ff_hot).
     - Its pair current came from vbn, the reference's line, so its gm R followed nothing in
       the core.
     - The pair's current is a copy of the constant-gm current. The stage still spans
       +1.0 to -2.2 dB, which stays open (stage_gain).
   * - The line woke in 302 ns (first driver) and 356 ns (second) at tt, against 174 ns with a
       behavioural driver.
     - ctl slewed up from 0 V on the error pair's 20 uA, and bias_n charged 4.5 pF on 100 uA.
       A four times larger error current did not help, because degeneration capped the error.
     - ctl's compensation MIM hangs from a node that rises with en, and a MIM from that node
       kicks bias_n: 230 ns at tt, 310 ns at ff_hot.
   * - Narrower followers (240 um) cut tap 4's excess delay from 17.7 to 14.5%, but tap 4's
       code-4 group-delay variation at ss_cold rose from 14.3 to 16.4%, over its 15%, and the
       planted fault's row then failed without the fault, which sign-off refused.
     - Most likely the narrower follower's higher output resistance, which moves the next
       section's balance; not checked on its own.
     - Reverted to 400 um: a met row of the macro's limit outranks a missed one moving.
   * - Doubling the level shift's sink with half its resistor left ff_hot's wake-up at 312 ns.
     - The tail at ff_hot is not the shift's time constant alone; the bias's vcm still moves at
       300 ns.
     - Not kept.
   * - A triode PMOS in series with each load, meant to give the gain a mobility term, put the
       output common mode 270 mV under vcm at w = 8 um and the stage gain at -27 to +16 dB over
       the corners at w = 20 um.
     - Its drop moved the gain nodes out of the common-mode loop's range; the wide version was
       not diagnosed further.
     - Not kept; a gain set from a replica of a half is the next cut.

Open
~~~~

The line stays open in ``signoff/pending``: the tap-delay scaling, the tap-gain match, the stage
gain and flatness, the tap-4 ripple, the wake-up at ff_hot and the driver source's output
resistance, each with its attempts. The driver is not drawn, the line has no floorplan, its ready
count is the macro's, it has no supply-rejection bench, and the driver's output resistance rises
to about 106 ohm at 1.5 GHz at tt and its current is 6.17 mA against about 6 mA.

Wake-up of the line on the mismatch seeds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make line-wakeup-seeds`` runs the line's wakeup bench on the ten fixed seeds at tt, with 600 ns
records, outside CI (about 12 minutes of one core a seed with six in parallel). The table is
``build/line_wakeup_seeds/table.md`` from that run, on the driver as signed off.

.. list-table::
   :header-rows: 1

   * - Seed
     - Wake-up (ns)
     - Final delay (ps)
     - AC delay (ps)
     - Tap 4 offset (mV)
     - Result
   * - 1
     - 216
     - 1048.65
     - 1045.85
     - -14.5
     - pass
   * - 2
     - 
     - 992.92
     - 977.38
     - 33.0
     - record not final (1.59% from the AC run)
   * - 3
     - 
     - 1008.11
     - 999.09
     - 10.0
     - record not final (0.90%)
   * - 4
     - 260
     - 1005.26
     - 1001.77
     - -21.2
     - pass
   * - 5
     - 
     - 1052.85
     - 1037.99
     - -9.7
     - record not final (1.43%)
   * - 6
     - 212
     - 1036.02
     - 1034.79
     - -12.6
     - trims 436 mV from the AC run's operating point
   * - 7
     - 
     - 1017.78
     - 1004.75
     - -8.8
     - record not final (1.30%)
   * - 8
     - 
     - 1027.98
     - 1003.73
     - 40.5
     - record not final (2.42%)
   * - 9
     - 304
     - 1044.54
     - 1041.03
     - 14.2
     - trims 432 mV from the AC run's operating point
   * - 10
     - 244
     - 1015.12
     - 1010.85
     - -25.2
     - pass

Three seeds pass. The failures are not the driver's start but the line's DC offset. Each servo
holds its own drains to its own inputs, so a section passes on the differential DC at its input,
and every driver adds its own offset and multiplies the difference by its gain of about three.
Section 4's trim gates end 430 to 470 mV in common and 1.1 to 1.4 V apart from the AC run's on
six seeds, against under 10 mV in common at section 1, and tap 4 carries up to 40 mV of offset.
Section 4's servo is then out of range, and on most of these seeds the record is still moving at
600 ns. The driver needs a DC gain well under its gain in the band, or an offset loop of its own
(line_offset in ``signoff/pending``).
