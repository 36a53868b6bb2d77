Design review
=============

The plan was reviewed before any transistor work, and the findings below were worked into it.
Each row gives the failing case, its severity, the fix and the test or run that now covers it.
In the first table "seen" is the result of the first cut's sign-off run on the schematic; two
of its cases came from a second reading of the plan and follow the first eleven. The second
table holds the findings on that first cut, read before the corner, matching and layout work,
and its "seen" column is the sign-off run that the README names, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and seen
   * - 1
     - The half was balanced for the 50 ohm source, but delay was to be measured pin to pin,
       which gave 201 ps and 16% / 27.5% delay variation at codes 4 / 7.
     - high
     - Every delay and gain figure is taken from the source's open-circuit voltage
       (v(srcp) - v(srcn)) to the output at the 150 fF loads.
     - ac, delay4 and pulse benches read v(srcp) - v(srcn); tests/test_group_delay.py. The
       planted fault r1_without_source (R1 = 2/gm1) is caught by gd_variation_code4.
   * - 2
     - Neutralisation doubles Cgd on the port and the gate. At k = 6 the port reached about
       260 fF against 135 fF.
     - high
     - k = gm_i/g_e held near 3.7 (gm_i 17.8 mS, g_e 4.8 mS at tt); the port carries no MIM
       at all, its capacitance is the devices' own.
     - ac at every corner: gd_variation rows met. Port itemised in the design notes from the
       devices bench (Mind 4.8 fF/mS with its dummy, against 7 fF/mS in the plan).
   * - 3
     - Delay budget did not follow from the table (L was 21.8 nH, the drain node and buffer
       added 30 to 60 ps).
     - high
     - Sized on the whole macro, not the budget: code 4 lands at 207 ps at tt.
     - ac: delay_code4 207 ps at tt, delay_span 1.57 or more at every corner.
   * - 4
     - Headroom: with body effect the stack needed 1.72 V at ss_cold.
     - high
     - M1 in an isolated p-well with its body on its source, as planned. That was not enough in
       this kit (VGS_i + VGS1 = 1.65 V at ss_cold against 1.40 V planned), so a level shift was
       added: the feed enters R_P's fixed part and holds the port 0.24 V under Mind's gate.
     - headroom bench: load_vsd_v 0.26 V at ss_cold, 0.46 V at tt. ac met at ss_cold.
   * - 5
     - Series switch R_on at code 0 took the span to 1.39 at ss_cold.
     - high
     - Parallel bank: every branch has its own series switch, so no switch carries the bank.
       Switch bodies sit in isolated wells to keep their threshold low.
     - ac: delay_span 1.60 at ss_cold.
   * - 6
     - Switch capacitance by code made the delay non-monotonic.
     - high
     - Switches sit at the tap end of each branch, behind the 250 ohm fixed part, and their
       channel capacitance is in every simulation.
     - ac: delay_monotonic, smallest step 7.4 ps (ff_hot).
   * - 7
     - Power-down path input - R1 - M1 - port - R_P - pull-down drew about 0.33 mA a half.
     - high
     - The en branch and every code branch open in power-down. Each port is also tied to its own
       input in power-down, so M1 sits at zero gate voltage.
     - power at ff_hot with the driver held at its common mode: 0.21 uA. The planted fault for
       this path is not made yet, because the held driver supplies that current, not vdd (see
       the design notes).
   * - 8
     - Gate lines slewed from 20 uA alone took 250 ns.
     - high
     - The constant-gm cell's PMOS diode (220 uA) drives vbp directly.
     - wakeup: t_wake_ns 37 to 38 ns over the corners.
   * - 9
     - A bench mirror on the macro's vdd counted 20 uA in power-down.
     - medium
     - The bench mirror runs on its own supply, vbench; idd_pd is vdd plus the iref pin.
     - power bench (benches/lib/driver.sp, iref_feed).
   * - 10
     - ready rose during a supply ramp before the core had bias.
     - medium
     - rst_n comes from the power-on reset, released 50 ns after the ramp; t_ready_ns is printed
       beside t_wake_ns, and the project's own row ready_after_settle holds their difference
       at or above 0.
     - startup (t_ready 225 ns after the ramp) and wakeup (t_ready 175 ns against t_wake
       37 to 38 ns), at every corner; row ready_after_settle.
   * - 11
     - A MIM Cn does not track Cgd over corners.
     - medium
     - Cn is a dummy nfet of half Mind's width, source and drain on one port, gate on the other
       half's gate.
     - ac at ss_cold and ff_hot: gain_ripple 1.3 dB and 2.1 dB.
   * - 12
     - A series R_P bank cannot have both its switch resistance and its capacitance at ss_cold.
     - high
     - Parallel branches of about 1.3, 3, 6 and 12 kohm (with their switches) after a 250 ohm
       fixed part; switch capacitance is simulated.
     - ac at ss_cold: span 1.60, smallest step 10.8 ps.
   * - 13
     - Mind alone nearly fills the port budget, and M1's isolated well is not in the
       transistor model.
     - high
     - The well junction of M1 (47 um2) is on the port in every simulation. The port carries
       no MIM, and k stays near 3.7 (superseded by R2-4 and R2-8).
     - ac at every corner; itemised port in the design notes.

Second round: corners, matching, the port and the drawn core
------------------------------------------------------------

These findings come from the first cut's run, from the same benches at the two crossing corners,
and from bench diagnostics that used ideal elements only to size a cause. "Seen" is the sign-off
run of ``signoff/sopra_delay.toml`` that the README names, with apf_pair simulated from its
extraction, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 28 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and seen
   * - R2-1
     - Crossed passives: fast devices with high R and C varied 30.4% with 3.28 dB of ripple,
       slow devices with low R and C 25.2%, with the load 0.234 V from vdd.
     - high
     - Both crossings are locked corners, and the core was re-sized on the extracted
       netlist at all five: more gm1, R1 set on the extraction, load at L = 0.7, feed at
       L = 0.35, the MIM at its least size.
     - ac at five corners: worst variation 16.98% (ss_cold_rc_low), ripple 2.43 dB
       (ff_hot_rc_high), span 1.448 or more.
   * - R2-2
     - Supply rejection under mismatch: 25.8 dB at ss_cold, 18.3 dB at ss_cold_rc_low.
     - high
     - A servo on each half nulls the DC across R1; the constant-gm cell's mirror is
       cascoded and vbp is decoupled to vdd by a 4 pF MOS capacitor.
     - psrr at five corners, ten samples: 30.9 dB worst (ss_cold_rc_low sample 3), met. The
       36 dB aim is missed at three corners, listed in signoff/pending with three attempts.
   * - R2-3
     - The constant-gm cell's drop (78 mV, sigma 5.9 mV) moved every core current 7.5%.
     - medium
     - Cell at 32:1 density, resistor of six 2.85 um units, drop about 160 mV.
     - delay4, 30 samples at tt: cell drop sigma/mean 1.32% (project stretch row, met);
       code-4 delay sigma/mean 3.2% (stretch row, 3%, missed).
   * - R2-4
     - No MIM, port already over its budget, layout to come.
     - high
     - Two cap_mim_m3_1 halves of 2 x 2 um on each port; the core re-centred on the
       extraction by its devices, because the drawn port holds about 78 fF of wiring.
     - ac on the extracted core, all rows met. The MIM holds less than the port's wiring,
       listed as open (port_mim_share).
   * - R2-5
     - An ideal high-gain servo found a second operating point (feed cancelled, Mind off).
     - medium
     - The real servo trims a separate source and is preset on vbp at wake; its operating
       point was read node by node at five corners on ten seeds (design notes).
     - wakeup and startup at five corners: 127 ns worst wake-up, 1.01% worst delay error
       after the supply ramp.
   * - R2-6
     - A one-pole servo cannot meet wake-up, the 0.1 GHz delay and the step row together.
     - high
     - Integrator with a two-section RC sense filter, loop gain falling faster than 1/f^2
       above three times crossover, preset at wake.
     - servo_loop: crossover 0.31 to 0.39 MHz, phase margin 54 deg or more; step 0.28% worst,
       0.22% over ten samples. wakeup on ten seeds misses (497 ns, tt sample 2), and so does
       ready_after_settle on those seeds; both listed with their attempts.
   * - R2-7
     - A servo that owns the feed gate tracks vdd only 42%.
     - high
     - The main feed stays on vbp; the servo trims its own source (20% of the feed) and its
       7 pF capacitor returns to vdd.
     - psrr at five corners, ten samples (as R2-2). The trim gate's tracking of vdd was
       measured on the schematic in a diagnostic (0.4 to 3.5%); the half-to-half difference
       was not measured.
   * - R2-8
     - M1's wells: two per port in ABBA, Magic extracts p-well to deep n-well at area only,
       LVS refuses linear junction capacitors.
     - high
     - The schematics hold kit devices only; layout/junctions.py adds each pocket's pw2dn
       junction at the kit's values to Magic's extraction, which sign-off simulates.
     - apf_pair sign-off: DRC clean, LVS match (SIGNOFF PASS); make extracted adds 12.9 fF per
       M1 well (25.9 fF a port).
   * - R2-9
     - The cell's sigma budget against the bias budget.
     - medium
     - Density ratio and a wider resistor first, no extra area on the pair.
     - delay4 (as R2-3); power at tt: 8.03 mA for the whole macro.
   * - R2-10
     - Headroom budgeted at the wrong cold corner: the load near VDSsat at ss_cold_rc_low.
     - medium
     - The load at L = 0.7 and the shift with 1.2 mA through 240 ohm.
     - headroom bench (make characterise): VSD - VDSsat 59 mV at ss_cold_rc_low, 132 mV at
       ss_cold; r_out 3.6 kohm there, about 17 times R1 against the 20 times budgeted.

Third round: model, sequencer and wake-up
-----------------------------------------

The plan for the real-number model, its bench, the sequencer's bench and flow, and the servo's
acquisition was read against the drawn core. Each row gives a case worked through on the
extracted netlist or the RTL. "Seen" is again the sign-off run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 28 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and seen
   * - R3-1
     - A model fitted to the eight codes of the same ac run it is compared with only shows its
       fit residual, and would pass any circuit.
     - high
     - The bank's R_P comes from its own block run, the delay parameters from codes 0, 4 and 7
       alone; codes 1, 2, 3, 5 and 6 are predictions of the bank's formula and of L linear in
       R_P.
     - model bench, model_agreement at five corners. The bank's formula holds within 0.1% at
       every corner (bank_fit_err_pct).
   * - R3-2
     - The bank cannot be reached in the extracted pair, since the inductor's gate is no pin of
       apf_pair.
     - medium
     - The bank and the port's DC conductance are resistive and the extraction adds
       capacitance only, so the active inductor's schematic is run alone at the macro's
       operating point.
     - model bench, bank deck (benches/model/bank.sp).
   * - R3-3
     - Source and model stepped at the same instants in Icarus, and the order of evaluation
       moved the measured delay by up to 1 ps (0.5%).
     - medium
     - Source half a step off, crossings timed at the output's own events, transport delay half
       a step short for the sampled input.
     - model bench: codes 0 and 7, where the fit is exact, agree within 0.2 ps at tt.
   * - R3-4
     - After en rises the outputs step from their park at vdd, and those crossings read as
       delays of 2.6 to 8.8 ns; a settling fit through them gave a start error of 1200%.
     - medium
     - The fit starts at the first crossing from which every delay stays within 100% of final.
     - tests/test_model_fit.py (a known wake-up recovered, a doubled time constant seen).
   * - R3-5
     - The model's supply slope took a step under 1.71 V at the low-supply corners, where the
       loads reach their knee (-372%/V at ss_cold_rc_low).
     - medium
     - Steps of 30 mV kept inside 1.71 to 1.89 V.
     - tests/test_model_fit.py; model bench at ss_cold_rc_low: -281%/V, the loads' headroom.
   * - R3-6
     - The power-down test let the driver's common mode fall with vcm, unlike the power bench,
       and gave 17.7 dB of isolation at tt instead of 21.9 dB.
     - low
     - The driver's common mode is held at its enabled value in power-down, as in the power
       bench.
     - model bench, isolation_db at five corners.
   * - R3-7
     - An asynchronous reset already low at time zero gives the flip-flops no edge, so en and
       ready stay X until the first clock.
     - low
     - The testbench drives rst_n from X to low at time zero; in the co-simulation en sits at
       the bridge's undefined level for the first 5 ns, while the bench holds the macro in
       reset.
     - seq_bench: logic_reset, unknown_outputs 0.
   * - R3-8
     - The wakeup bench's 600 ns record ends before the slowest mismatch seeds settle, so their
       wake-up was timed against a delay that was not final.
     - high
     - measure/wake.py refuses a record whose delay still moves by more than 1% in its last
       50 ns.
     - tests/test_wake.py; wakeup_time_mismatch stays open with its attempts (signoff/pending).
   * - R3-9
     - A fast acquisition mode nulls the DC across R1 at its own offset, about 1 mV from the
       slow mode's, and a millivolt there moves the delay by several percent.
     - high
     - None kept: the fast mode (attempt 4), a filter bypass during the preset (attempt 5) and
       a switched integrator with a tracking buffer (attempt 6, one offset for both speeds) were
       run on ten seeds and left four, eight and at best two of them over 300 ns. Attempt 6's
       switch back to the slow loop kicks the trim gate by the buffer's offset and lag.
     - design notes (Wake-up on the mismatch seeds); signoff/pending.
   * - R3-10
     - A settle count past about 40 clocks stopped every co-simulated wake-up with 'timestep
       too small' just after ready rose.
     - medium
     - The count stays at 15, which the nominal corners need; 25 and 32 were run and pass.
     - wakeup at five corners: ready 48 ns or more after settling.
   * - R3-11
     - The pulse bench applies its pulses 250 to 450 ns after wake, while the servos still
       settle, and reads 1.3 to 3.8 ps away from the settled delay.
     - low
     - Not changed, since the row holds either way; the datasheet's pulse sweep runs each code
       from the operating point with en held, which gives the settled figure.
     - pulse (200.1 ps at code 4, tt) against pulse_sweep (202.5 ps), datasheet.

Fourth round: margin under mismatch
-----------------------------------

The plan's third revision was reviewed against the macro as signed off, with 2 us scratch runs
of the wakeup deck on the supply-rejection row's ten seeds at tt. Its findings carry the plan's
own labels R3-1 to R3-7, which are not the rows of the table above. R3-5 to R3-7 concern the
multi-tap line and its long records; the seventh round below covers them as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and seen
   * - R3-1
     - The wake-up figure timed raw zero crossings of a 15 mV output, so each seed's slowly
       settling output offset (-2.3 to +1.0 mV) read as delay: 385 to 1113 ns raw against 121
       to 620 ns on the fundamental, and a 600 ns record of seed 3 passed its tail test 8% from
       its final delay.
     - high
     - ``measure/wake.py`` reads the delay cycle by cycle as the phase of the 1 GHz
       fundamental and prints the offset on its own. The wakeup bench runs an AC deck at the
       enabled operating point beside the transient, refuses a record whose last 50 ns is more
       than 0.7% from it, and times settling against the AC value.
     - tests/test_wake.py (a known delay with 2 mV of DC, seed 3's drifting tail, factor of 2,
       flipped sign, garbled input); wakeup at five corners and ten seeds, every record within
       0.7% of its AC run; ``make wakeup-long``.
   * - R3-2
     - The trims' error was mostly common mode (the replica's error in vcm), carried by one
       0.35 MHz loop a half whose sense also saw the signal.
     - high
     - One servo block for both halves. Each half's amplifier integrates onto its own trim
       gate, and capacitors floating between the halves set the difference's speed, so the
       common mode closes near 2 MHz and the difference near 0.28 MHz, and no loop can
       integrate against another's offset.
     - servo_loop: cm and dm rows at five corners; wakeup_time_mismatch and
       ready_after_settle_mismatch on ten seeds.
   * - R3-3
     - A one-pole 3 MHz common loop would move the trims inside the step row's 5 to 10 ns
       window and fail stability_mismatch. A first cut with a 7.5 k, 1.5 pF first sense
       section did worse: the section loaded the drain by 3% with an 11 ns time constant.
     - high
     - Two common-mode poles, the sense filter near 5 MHz and a 40 k pole at each trim gate
       near 10 MHz, under a crossover of 1.9 to 2.4 MHz, with 35 k sense sections that load the
       drain lightly. The common-mode range is stated by servo_loop.
     - step and stability_mismatch (ten seeds), servo_cm_crossover at most 3 MHz.
   * - R3-4
     - A trim held through power-down leaks or draws current from vdd.
     - high
     - Dropped: no state is held. Both integrators are preset on vbp in power-down and for
       110 ns after en, and the amplifiers' mirrors are precharged on vbn during the preset.
     - power at ff_hot; wakeup from power-down; startup from a supply ramp.
   * - R3-5
     - The line's stage budgets did not compose over four sections.
     - high
     - Stage gain 0 +/- 0.25 dB with a driver gain that follows the section, and each stage
       flat to 0.75 dB with a peaking that follows R times C and the code.
     - The line's rows stage_gain, stage_flatness, tap_gain_match and tap4_gain_ripple at five
       corners (``signoff run signoff/sopra_line.toml``); all four are missed and pending with
       their attempts (seventh round, L-1 and L-2).
   * - R3-6
     - The line driver and the line over their current.
     - medium
     - Driver at most 6 mA, line at most 55 mA, headroom budget on the driver's source.
     - line_supply_current at tt (met); the line_headroom bench's driver_source_headroom (met)
       and driver_source_rout (missed, pending); the driver's 6.17 mA in line_driver_budget.
   * - R3-7
     - Long records break the CI time: 2 us ten-seed records cost about 650 s of CPU each.
     - medium
     - CI keeps 600 ns records proven final by the AC run; 2 us ten-seed records are
       ``make wakeup-long``, the 100-sample runs are ``make yield``, and the line's wake-up on
       the ten seeds is ``make line-wakeup-seeds``. The line's CI wake-up runs at 0.5 GHz with
       a 20 ps step (L-5), and its sign-off runs beside the others.
     - CI time on a fresh clone; the make targets' tables in the design notes.

Fifth round: supply rejection at the top of the band, the ready count
----------------------------------------------------------------------

The margin work landed with two open items, and the plan's fourth revision read them against
the bench curves and the simulator. Its findings carry the plan's labels R4-1 to R4-6.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and seen
   * - R4-1
     - The ready count was held by the simulator, not the circuit. ngspice's smallest step is
       1e-11 of the max step, under the spacing of doubles past about 240 ns at 5 ps, so counts
       of 21 to 25 stopped the pulse bench at ready's edge.
     - high
     - Every transient keeps its max step at 2.5e-5 of the time of its last logic-to-analog edge
       or more. The pulse bench runs at 10 ps with its monocycles at 400, 500 and 600 ns, after
       ready at any count up to 30. SETTLE_CYCLES is 22 (ready 245 ns after wake).
     - The pulse bench ran to its end at the five corners with the count of 22 in the
       sign-off run (202.8 ps at tt); ready_after_settle_mismatch met on ten seeds, 41.5 ns
       worst (tt sample 3); the comparison against the halved step in the design notes
       (Transient step floor).
   * - R4-2
     - Supply rejection is lost at 100 MHz, not in the common loop's band: ss_cold_rc_low sample
       3 read 40.1 dB at 1 MHz and 30.8 dB at 100 MHz.
     - high
     - Paths separated by holds on sample 3 and on the yield run's worst: vbp's lag, through the
       feeds, is the largest. vbp is now decoupled at about 27 pF with a wider start-up kick.
     - psrr at five corners on ten seeds: 41.2 dB worst (was 30.8); the path table and
       ``make yield`` in the design notes (Supply rejection at the top of the band).
   * - R4-3
     - vbp within 1% cannot reach 36 dB alone, because the paths add.
     - medium
     - Confirmed: vbp held exactly gives 36.6 dB worst over the old netlist's fifty dies, and
       the two worst old dies read 33.5 and 34.4 dB with the repair. The feeds' conductance and
       the wells' junctions are the next paths, both in the drawn core.
     - The path table; supply_rejection_budget in signoff/pending with the yield figures.
   * - R4-4
     - More decoupling on vbp slows the wake by about 2.5 ns a pF.
     - high
     - The start-up kick is six times wider, so vbp settles within 1% 51 to 61 ns after en at
       the five corners with 27 pF (62 to 74 ns with 9 pF before). The count was set after.
     - Scratch transients of the macro with en stepped (design notes); in the sign-off run
       wakeup_time 90 to 109 ns at five corners and wakeup_time_mismatch 80 to 204 ns on ten
       seeds, with ready 137 ns or more after settling at the corners.
   * - R4-5
     - The finer-step comparison has nothing to compare at the new count.
     - low
     - Compared at the count of 15, where every edge comes before 240 ns.
     - Pulse, wakeup and step at tt at the committed and halved max step: 0.09 ps of pulse
       delay at most, wake-up and ringing unchanged within their tolerances (design notes).
   * - R4-6
     - The sequencer's bench cannot tell a short count, since the model's typical wake-up settles
       long before the slowest seed.
     - low
     - ready_after_settle_mismatch alone holds the count.
     - ready_after_settle_mismatch on ten seeds; seq_bench passes at 22 (1765 checks).

Sixth round: every block drawn
------------------------------

Drawing the bias, the servo and the buffers, and redrawing the core, turned up the findings
below. Each names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and seen
   * - D-1
     - Magic extracts one device a finger, which made the macro on four extracted blocks about
       twice as many devices to simulate and put CI far over its 30 minutes. A finger given no
       diffusion of its own also reads its gate-edge junction twice.
     - high
     - ``layout/fingers.py`` merges each device's fingers into one instance with nf and summed
       junctions, after ``layout/junctions.py``. Single devices simulate the same merged and
       split; mismatch is drawn once a device.
     - ``tests/test_fingers.py``; the pex check of each block's sign-off run accepts the merged
       netlist; the ac and step benches at tt before and after (design notes, Extracted
       netlists); the fresh-clone .ci/run on every block extracted took 16.5 to 22.7 min
   * - D-2
     - The port MIM cannot re-centre the redrawn core: the delay follows the gate's capacitance,
       not the port's (10 fF on each port moved it by -0.3 ps, on each gate by +3.2 ps), and a
       MIM above the port's wiring pushes the code-4 variation over 15%.
     - medium
     - The MIM stays at its least size and the delay moved with the gate's wiring. The port and
       gate budgets stay open with three recorded cuts.
     - delay_code4 and gd_variation_code4 in the sign-off run (199.1 ps at tt); port_mim_share in
       signoff/pending with the wiring of each cut
   * - D-3
     - The drawn servo's tracks were packed, not mirrored, and trim_p carried about 1.5 fF more
       wiring to other nets than trim_n. The trim gate is a high-impedance node that follows
       vdd, so the psrr bench fell to 28.5 dB on tt sample 7, under the 30 dB row, and 42.5 dB
       nominal.
     - high
     - The trim gate pole has a third of the resistance and three times the capacitance, which
       keeps the pole and cuts the share threefold, and the servo's tracks are mirrored (p and
       n wiring within 0.06 fF).
     - Nominal psrr at tt 48.8 then 58.1 dB (schematic servo 58.3 dB); supply_rejection at five
       corners on ten seeds in the sign-off run (32.8 dB worst, ss_cold sample 8); scratch symmetrised netlists in the
       design notes
   * - D-8
     - The fixed seeds gave other dice after every redraw, because the simulator draws mismatch
       in the netlist's device order and Magic's order follows the drawing: reversing the
       servo's device lines alone moved the worst ss_cold sample by 5 dB.
     - medium
     - ``layout/fingers.py`` lists the devices by model and nets.
     - ``tests/test_fingers.py``; the design notes' comparison on grafted netlists
   * - D-9
     - The fifty fixed dice hide a yield loss: with the servo extracted, ``make yield`` put 21
       of 100 samples at tt under the 36 dB aim (2 under 30 dB), most near 3 MHz, against 1
       with the servo's schematic. The integrator nodes carry about 37 fF to the substrate
       against their 1 pF to vdd, so the trims lag the supply by about 3.7% above the loop's
       crossover and the core's mismatch converts it.
     - high
     - An n-well on vdd under the int MIM pair and int's band span, tied on the axis: int's
       wiring to vss 37.8 to 10.2 fF. The trim-range limit of sample 13 stays open.
     - ``make yield`` before and after, a scratch netlist with int's capacitors to vss moved
       to vdd (7 under 36 dB), and the drawn shield (11 under 36 dB, 1 under 30 dB); supply_rejection_budget in signoff/pending
   * - D-10
     - The model bench's wake-up fit timed zero crossings of a 15 mV output at 0.1 GHz, and read
       the output offset's slow drift as delay: with every block extracted no corner passed its
       drift test, and model_agreement went unmeasured.
     - high
     - The fit reads each cycle's fundamental, as the wakeup bench does.
     - ``tests/test_model_fit.py`` (an offset ramp that the old fit refused); model_agreement in
       the sign-off run (0.25 to 0.71%)
   * - D-4
     - LVS compares resistor lengths, and the core's script no longer reads the schematic, so
       a fault that patched the schematic alone broke the build instead of a row.
     - medium
     - Each core fault makes its slip in the script's part table and, where the designer would
       have written it there too, in the schematic.
     - The three core faults in the sign-off run, each caught by its row (4 of 4 faults caught)
   * - D-5
     - The kit's generators named two different devices alike within one Magic run in the
       bias, so a later device overwrote an earlier one.
     - medium
     - The bias script renames every generated cell as soon as it is made.
     - LVS of the bias (``signoff run signoff/bias.toml``)
   * - D-6
     - The buffer's schematic held an ideal 29 fF for its pocket's junction, which LVS refuses.
     - low
     - The capacitor left the schematic and the extraction carries the pocket's pw2dn junction
       at the kit's values (16.0 fF added to Magic's 6.2 fF).
     - buffer_bandwidth in ``signoff run signoff/out_buffer.toml``; the macro's rows on the
       extracted buffers
   * - D-7
     - With every block drawn, the wires between them are the top level's own and were missing
       on the drains, inputs, trims and bias lines.
     - medium
     - ``make floorplan`` places the blocks and gives each net's length; ``ip/sopra_delay.sp``
       carries them at 0.05 fF/um.
     - The macro's rows in the sign-off run with the estimates in place
   * - D-11
     - Five datasheet and README statements held under fewer conditions than they said.
     - medium
     - The corner range, delay sigma, ready, input common mode and open rows narrowed.
     - ac, delay4, wakeup and ``make yield``; delay_sigma_stretch and servo_trim_range in
       signoff/pending

Seventh round: the multi-tap line
---------------------------------

Building the line, its driver and its benches turned up the findings below. Each names the run
that covers it. Figures are from the line's configuration (``signoff/sopra_line.toml``) with the
drawn blocks extracted and the line driver from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and seen
   * - L-1
     - Even a flat driver cannot meet the tap-4 ripple row: with a behavioural driver of fixed
       gain behind 50 ohm (a scratch run), tap 4 read 3.11 dB at tt against 0.93 dB at tap 1,
       because the sections' own roll-off adds in dB, and the section alone is over a stage's
       0.75 dB at ff_hot_rc_high.
     - high
     - The driver peaks with an RC degeneration whose zero follows R times C, and more for codes
       0 to 3. Not enough: tap 4 still reads 3.9 dB at tt.
     - tap4_gain_ripple and stage_flatness in the line's sign-off run; pending with three attempts
   * - L-2
     - The first driver biased its pair from vbn, the reference's line, so its gm R followed
       nothing in the core: the stage gain ran from +3.1 dB (ss_cold) to -3.9 dB (ff_hot).
     - high
     - The pair's current is a copy of the core's constant-gm current. The stage still runs
       from +1.0 to -2.2 dB, because the section's loss moves with temperature and with the
       resistor corner in ways a gm R does not.
     - stage_gain and tap_gain_match at five corners; pending with three attempts
   * - L-3
     - The driver's start from power-down slowed the line's wake-up to 356 ns at tt (174 ns with a
       behavioural driver): ctl slewed up from 0 V on 20 uA and bias_n charged 4.5 pF on 100 uA.
     - high
     - Both nodes are kicked near their operating levels as en rises.
     - line_wakeup at five corners and ``make line-wakeup-seeds``; ff_hot stays 10 to 14 ns over
       the row, pending
   * - L-4
     - The driver's input loads the section before it (about 22 ps and 0.65 dB of ripple at
       tap 1) and the driver adds its own delay, so tap 4 sits 14.5% over four times tap 1.
     - medium
     - Narrower followers cut the driver's own delay by about 10 ps. The row stays open.
     - tap_delay_scaling at tt; pending with three attempts
   * - L-5
     - A 600 ns line wake-up at the macro's 1 GHz and 10 ps step took 15.6 minutes of one core,
       which five corners beside the macro's run would push CI past its 30 minutes.
     - medium
     - The line's wake-up runs a 0.5 GHz sine with a 20 ps step, the same points a cycle: 7
       minutes, with the record's end within 0.34% of its AC run.
     - line_wakeup in the line's sign-off run; CI time on a fresh clone
   * - L-6
     - Tap 4 lags by more than half a period at the wake-up frequency, so an AC delay placed near
       200 ps would read a wrong period.
     - medium
     - The line's AC deck follows the phase up from 2.5 MHz and prints it, and the bench refuses
       a followed phase that does not end at the response's own.
     - ``tests/test_wake.py`` (a line log, a phase off the response, a missing phase)
   * - L-7
     - The driver's output source keeps its voltage margin at the headroom corners (135 mV at
       ss_cold_rc_low) but not the core's output-resistance budget (3.3 kohm against 20 x R1).
     - medium
     - Not fixed; a longer source needs more width at the same VSD.
     - driver_source_headroom and driver_source_rout (line_headroom); pending
   * - L-8
     - The section model is fitted behind the bench's 50 ohm source, but in the line the second
       to fourth sections are fed by a driver and the first three carry the next driver on
       their drains (about 20 to 25 ps more at tt), so four copies of the macro's model would
       not give the taps.
     - medium
     - The line model cuts the line at its taps and fits each stage (driver, section, tap
       buffer) from the line's own first three sections at codes 0, 4 and 7, with the last
       stage on its own parameters.
     - line_model_agreement at five corners (line_model bench), and a mixed code set the fit
       never saw; ``tests/test_line_fit.py``
   * - L-9
     - The macro's input at 1 dB compression depends on how long the signal lasts: under a
       continuous sine the servo answers the core's rectified DC by raising both trim gates,
       which takes more gain (190 mV against 288 mV for the first 24 ns at tt, 104 against
       155 mV at the line's tap 4).
     - medium
     - Both figures are given, each named by its record, and the servo's shift is printed.
     - compression and compression_cw benches (``make datasheet-rf``), line_compression and
       line_compression_cw (``make datasheet-line-rf``); datasheet, Noise and compression
   * - L-10
     - On mismatch dice the line's DC offset grows from section to section: each servo holds its
       own drains to its own inputs, and each driver multiplies the difference it is given by
       about three and adds its own. Section 4's trims end 430 to 470 mV from the AC run's
       operating point on six of the ten seeds, and only three seeds pass the wakeup bench.
     - high
     - Not fixed: the driver needs a DC gain well under its band gain, or an offset loop.
     - ``make line-wakeup-seeds`` (table in the design notes); line_offset in signoff/pending
