sopra-delay datasheet
=====================

sopra-delay is a tunable true-time delay for a 0.1 to 1.5 GHz differential pulse, made for the
receive path of a UWB impulse radar on SKY130. A 3-bit code sets the delay, 199 ps at code 4 on
the typical corner, in steps of 4 to 37 ps. The macro runs from one 1.71 to 1.89 V supply at
-20 to 85 C and draws 8.9 mA at tt (11.4 mA at ff_hot). A sequencer wakes it from power-down
and raises ready a set number of clock periods after it enables the bias.

Design
------

The delay is one pseudo-differential second-order Padé all-pass section, after the all-pass
paper (Aghazadeh et al., "Tunable Wide-Band Second-Order All-Pass Filter-Based Time Delay Cell
Using Active Inductor", eq. 3a, 14 and 16). Each half is a single NMOS (M1) with its input on
the gate, a resistor R1 from gate to drain and a PMOS current-source load. M1's source is the
port. It holds a grounded MIM and a grounded one-transistor active inductor, and with
R1 = 2/gm1 plus the 50 ohm source the half passes every frequency at one gain while its phase
turns through 360 degrees. The section is tuned for Q = 1/sqrt(3), the maximally flat delay, at
code 4.

The active inductor is an NMOS (Mind) with its drain on the port and a gate resistor R_P from
the port to its gate. Its inductance grows with R_P, and so does the delay. R_P is a fixed 240 ohm level shift in
series with a bank of parallel branches, each with its own switch, so the code changes L alone
and the steps grow towards code 7 (R_P = R_shift + 1/(G_en + (7 - code) G_0)). A dummy NMOS from
each port to the other half's gate cancels Mind's Cgd for the differential signal.

A constant-gm bias keeps gm R steady over process and temperature, so the flatness and the
span hold at the five corners while the absolute delay moves with the corner. A slow servo on
each half trims a fifth of that half's inductor feed until no DC flows through R1. The driving
stage's common mode must equal vcm, as in every testbench, because the trims take up only a
small offset between the two. NMOS source followers drive 150 fF a side. The section
inverts, so each half drives the opposite output pin and the macro as a whole does not invert.

Every block is drawn in Magic from the kit's device generators: the pair of halves with their
inductors (apf_pair), with M1 and Mind of both halves in common-centroid groups, the bias, the
servo and the two output buffers. The figures below come from the extracted blocks.

Wake-up
~~~~~~~

The sequencer (sopra_seq) synchronises ``wake`` to ``clk``, raises ``en``, and raises
``ready`` SETTLE_CYCLES clock periods after en (220 ns at 22 and 100 MHz). On the wakeup bench
(1 GHz sine, wake request at 50 ns) ready rises 245 ns after the request, and the delay has
come within 5% of its final value 80 to 152 ns after it at the five corners (extracted,
signoff sim wakeup, read on the 1 GHz fundamental). The delay has also settled by then on the
ten mismatch seeds, but a die with larger mismatch can still be settling when ready rises. A
user who needs the delay within 5% on every die waits the wake-up row's 300 ns after en
(SETTLE_CYCLES of 30 at 100 MHz).

With ``en`` low the bank's switches open, Mind's gate is pulled down, the reference is cut,
each port is tied to its own input and each output is pulled to vdd.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - in
     - signal from a 100 ohm differential source (50 ohm a side), whose common mode must equal
       vcm (the servo's trims take up only a small offset between the two)
   * - outp, outn
     - out
     - delayed signal into 150 fF a side, pulled to vdd in power-down
   * - d2, d1, d0
     - in
     - delay code, static CMOS, d2 the MSB
   * - en
     - in
     - bias enable from the sequencer, low for power-down
   * - iref
     - in
     - 20 uA reference, sunk by the macro, cut in power-down
   * - vcm
     - out
     - common-mode reference for the driving stage, low in power-down
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V

Results
-------

Every delay and gain figure runs from the open-circuit voltage of the 100 ohm differential
source to the differential output at the 150 fF loads. Each comes from the sign-off run of
``signoff/sopra_delay.toml`` that ``.ci/run`` makes (the bench is named in the table), except
the schematic curves and the pulse sweep, which come from the make targets under Figures.
"Extracted" means every block (apf_pair, bias, servo and both buffers) from its extracted
layout (Magic's extraction with the isolated wells' junctions added at the kit's values and
each device's fingers merged), with the top level's wire estimates between them. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V,
-20 C), ff_hot (1.89 V, 85 C), and ss_cold_rc_low and ff_hot_rc_high, the same with the
resistors and capacitors crossed. Each figure is the worst over the five unless a corner is
named. The wake-up and ringing mismatch rows use ten fixed seeds at tt, and the supply
rejection row ten at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 18 10 12

   * - Figure
     - Limit
     - Value
     - Where
     - Bench
     - Source
   * - delay at code 4, 0.1 GHz
     - 170 to 230 ps
     - 199.1 ps
     - tt
     - ac
     - extracted
   * - delay at code 4 over the five corners (fast transistors at -20 C, which none of them
       holds, give a shorter delay, so this is no bound over supply and temperature)
     -
     - 178.4 to 248.7 ps
     - ff_hot, ss_cold
     - ac
     - extracted
   * - group-delay variation, 0.1 to 1.5 GHz, code 4
     - at most 15%
     - 8.3%
     - ff_hot_rc_high
     - ac
     - extracted
   * - group-delay variation, every code
     - at most 25%
     - 18.3%
     - ss_cold_rc_low, code 7
     - ac
     - extracted
   * - gain ripple, 0.1 to 1.5 GHz
     - at most 3 dB
     - 2.57 dB
     - ff_hot_rc_high
     - ac
     - extracted
   * - smallest delay step
     - at least 0.1 ps
     - 4.1 ps
     - ff_hot
     - ac
     - extracted
   * - span, code 7 over code 0
     - at least 1.4
     - 1.462
     - ff_hot_rc_high
     - ac
     - extracted
   * - insertion loss, 0.1 GHz, code 4
     -
     - 10.0 dB (9.4 to 11.6 dB)
     - tt (ss_cold to ff_hot)
     - ac
     - extracted
   * - model against transistors, every code
     - at most 5%
     - 0.71%
     - ff_hot_rc_high
     - model
     - model and extracted
   * - pulse delay at code 4
     - 170 to 230 ps
     - 202.5 ps
     - tt
     - pulse
     - extracted
   * - pulse fidelity, codes 0, 4 and 7
     - at least 0.9
     - 0.995
     - ff_hot_rc_high
     - pulse
     - extracted
   * - supply rejection, 1 to 100 MHz, ten mismatch samples
     - at least 30 dB
     - 32.8 dB
     - ss_cold, sample 8
     - psrr
     - extracted
   * - isolation in power-down, 0.1 GHz, code 4
     -
     - 20.7 dB (21.1 dB at tt)
     - ff_hot_rc_high
     - model
     - extracted
   * - supply current, code 4
     - at most 18 mA
     - 8.94 mA
     - tt
     - power
     - extracted
   * - power-down current
     - at most 5 uA
     - 0.29 uA
     - ff_hot
     - power
     - extracted
   * - wake-up to 5% of the final 1 GHz delay
     - at most 300 ns
     - 152 ns
     - ff_hot
     - wakeup
     - extracted
   * - ready after the delay has settled
     - at least 0 ns
     - 94 ns
     - ff_hot
     - wakeup
     - extracted
   * - wake-up, ten mismatch samples
     - at most 300 ns
     - 199 ns
     - tt, sample 9
     - wakeup
     - extracted
   * - ready after the delay has settled, ten mismatch samples
     - at least 0 ns
     - 46.5 ns
     - tt, sample 9
     - wakeup
     - extracted
   * - ringing after steps
     - at most 1%
     - 0.12%
     - ss_cold_rc_low
     - step
     - extracted
   * - ringing after steps, ten mismatch samples
     - at most 1%
     - 0.20%
     - tt, sample 8
     - step
     - extracted
   * - delay error after a 1 us supply ramp
     - at most 5%
     - 2.69%
     - ff_hot_rc_high
     - startup
     - extracted
   * - sequencer testbench around the model, failed checks
     - none
     - 0
     -
     - seq_bench
     - RTL and model
   * - sequencer outputs X or Z after reset
     - none
     - 0
     -
     - seq_bench
     - RTL
   * - sequencer setup and hold slack, 10 ns clock, 5% derate
     - at least 0 ns
     - 6.30 ns and 0.21 ns
     - slow and fast cells
     - seq_flow
     - routed sequencer
   * - sequencer routing violations
     - none
     - 0
     -
     - seq_flow
     - routed sequencer
   * - sigma/mean of the code-4 delay (stretch)
     - at most 3%
     - 2.6% on 30 samples, 3.4% on 100, missed
     - tt
     - delay4 (100 samples: make yield)
     - extracted (100 samples: core extracted, other blocks from schematics)
   * - supply rejection (stretch)
     - at least 40 dB
     - 32.8 dB, missed
     - ss_cold, sample 8
     - psrr
     - extracted

The servo's common-mode loop takes out the replica's error in vcm near 2 MHz, so on the ten
seeds that the supply rejection row uses the delay settles 82 to 199 ns after the request
(extracted, tt, each 600 ns record proven against its AC run). Ready rises 245 ns after
the request, 46.5 ns after the slowest of them settles. The output offset of those seeds (-14
to +7 mV at 600 ns) settles more slowly, with the difference loop near 0.3 MHz, and does not move
the delay.

Delay against code
------------------

.. image:: figures/delay_vs_code.png

The figure shows the low-frequency group delay (at 0.1 GHz) at every code and corner from the
ac bench on the extracted blocks, from the same bench on the schematic (``signoff sim ... ac
--schematic``, ``make datasheet-schematic``), and from the real-number model as the model bench
runs it in Icarus with the parameters fitted at that corner. The model stays within 0.71% of
the extracted blocks at every code and corner. The schematic reads about 25% short because the
drawn blocks' wiring, M1's well junctions and the top level's wire estimates are in the
extracted netlist only, and the devices were sized on the extracted core. It misses the delay
row at tt (148.4 ps), and is shown only
to give the size of the layout's share.

.. list-table:: Group delay at 0.1 GHz (ps), ac bench, extracted
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 176.7
     - 181.1
     - 185.5
     - 192.5
     - 199.1
     - 211.6
     - 228.2
     - 258.7
   * - ss_cold
     - 215.9
     - 222.2
     - 228.9
     - 238.6
     - 248.7
     - 265.4
     - 287.5
     - 324.4
   * - ff_hot
     - 157.3
     - 161.4
     - 165.6
     - 172.1
     - 178.4
     - 190.2
     - 205.9
     - 234.6
   * - ss_cold_rc_low
     - 201.9
     - 209.0
     - 216.8
     - 227.4
     - 239.2
     - 257.0
     - 280.4
     - 316.4
   * - ff_hot_rc_high
     - 182.8
     - 187.1
     - 191.5
     - 198.4
     - 205.0
     - 217.7
     - 234.9
     - 267.3

Each step of the code takes the same conductance G_0 out of the bank, so R_P, and with it
the delay, rises faster towards code 7. At tt the step between adjacent codes grows from 4.4 ps
at the low codes to 31 ps from code 6 to 7.

.. list-table:: Delay step from each code to the next (ps), ac bench, extracted
   :header-rows: 1

   * - Corner
     - 0 to 1
     - 1 to 2
     - 2 to 3
     - 3 to 4
     - 4 to 5
     - 5 to 6
     - 6 to 7
   * - tt
     - 4.4
     - 4.4
     - 7.0
     - 6.5
     - 12.6
     - 16.6
     - 30.5
   * - ss_cold
     - 6.3
     - 6.7
     - 9.7
     - 10.1
     - 16.7
     - 22.1
     - 36.8
   * - ff_hot
     - 4.1
     - 4.2
     - 6.5
     - 6.3
     - 11.8
     - 15.7
     - 28.7
   * - ss_cold_rc_low
     - 7.1
     - 7.8
     - 10.6
     - 11.8
     - 17.7
     - 23.4
     - 36.1
   * - ff_hot_rc_high
     - 4.3
     - 4.3
     - 7.0
     - 6.5
     - 12.8
     - 17.2
     - 32.4

Only the typical corner holds 200 ps at code 4. Over the five corners the delay at code 4 runs
from 178 ps at ff_hot to 249 ps at ss_cold, while the span (1.46 to 1.57) and the order of the
codes hold at each of them. None of the five pairs fast transistors with -20 C, which give a
shorter delay, so these ranges do not bound the delay over the supply and temperature range.

Response at tt
--------------

.. image:: figures/response_tt.png

Group delay and gain at every code on the typical corner, ac bench, extracted blocks. The grey
band is 0.1 to 1.5 GHz. The delay rises towards the top of the band at the low codes, where
Q is highest, and is flattest at code 7. The gain at 0.1 GHz is -10.0 dB, the same within
0.01 dB at every code, and varies by at most 0.93 dB over the band at tt.

Pulse delay against code
------------------------

.. image:: figures/pulse_vs_code.png

The pulse delay is the lag of the peak of the cross-correlation between the source and the
output for a Gaussian monocycle (first derivative, sigma 200 ps, 50 mV peak), whose energy lies
between 0.1 and 1.5 GHz. The pulse bench, which holds the sign-off rows on the pulse, wakes the
macro through the co-simulated sequencer and sends one monocycle at each of codes 4, 0 and 7
(squares). The pulse_sweep bench (``make datasheet-pulse``, outside the sign-off rows) sends the
same monocycle at all eight codes from the operating point with en held high (dots). Both use
the extracted blocks.

.. list-table:: Pulse delay (ps), pulse_sweep bench, extracted
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 177.9
     - 182.6
     - 187.6
     - 195.0
     - 202.5
     - 215.4
     - 232.5
     - 261.4
   * - ss_cold
     - 218.1
     - 224.8
     - 232.3
     - 242.2
     - 253.3
     - 269.7
     - 291.2
     - 322.5
   * - ff_hot
     - 158.3
     - 162.6
     - 167.2
     - 173.9
     - 181.0
     - 192.9
     - 209.0
     - 236.1

The fidelity (peak of the normalised correlation) is at least 0.999 at every code. With its
pulses 250 to 450 ns after the wake request, while the servos were still settling, the pulse
bench read 2.3 to 2.5 ps more than the sweep at tt, 1.9 to 2.1 ps more at ss_cold and 6.6 to
7.9 ps more at ff_hot. With the core before its feed was raised, a scratch copy of the pulse
bench with every pulse 1 us later came within 0.3 ps of the sweep, so the sweep gives the
settled delay. The pulse bench now sends its pulses 350 to 550 ns after the wake request, so
that ready comes first at a settle count of up to 30. With the count of 22 it reads 202.5,
178.2 and 261.2 ps at codes 4, 0 and 7 at tt, and 181.1 ps (ff_hot) to 253.8 ps (ss_cold) at
code 4 over the corners (the sign-off run), within 0.8 ps of the sweep at tt, ss_cold and
ff_hot. The span of the pulse delay (code 7 over code 0) is 1.466 at tt and 1.466 to 1.490
over the corners, against 1.464 at tt and 1.462 to 1.567 at 0.1 GHz.

Supply rejection
----------------

.. image:: figures/psrr.png

Supply rejection is the differential gain from the source over the gain from vdd to the
differential output, at code 4, with the driver's common mode following vcm as the driving
stage would pass on supply ripple. The psrr bench runs it on ten fixed-seed mismatch samples at
every corner, since a matched pair turns supply ripple into common mode only. The figure shows
every sample at tt and at the worst corner (thin) with the worst sample of each (thick).

.. list-table:: Worst supply rejection from 1 to 100 MHz over ten samples, psrr bench, extracted
   :header-rows: 1

   * - Corner
     - Worst (dB)
     - Sample
   * - tt
     - 35.9
     - 8
   * - ss_cold
     - 32.8
     - 8
   * - ff_hot
     - 37.0
     - 3
   * - ss_cold_rc_low
     - 33.5
     - 3
   * - ff_hot_rc_high
     - 36.7
     - 8

With every block extracted, the rejection of most samples is lowest near 3 MHz, just above the
servo's common-mode crossover, where the trim gates follow vdd through the integrator's
capacitance and any lag becomes a common tap current that the mismatch of a sample makes
differential; the rest are lowest at 100 MHz, where the bias line of the loads and feeds (vbp)
lags vdd in the same way. Over 100 samples (``make yield``) the worst is 20.6 dB at tt (one die
whose p trim has run out of range, with 10 of 100 under 36 dB) and 30.0 dB at ss_cold_rc_low
(20 of 100 under 36 dB). The fixed samples meet the specification's 30 dB; the design's aim of
36 dB and the 40 dB stretch row are open (``signoff/pending``).

Noise and compression
---------------------

The macro has about 10 dB of loss and a noise figure near 27 dB, so it belongs behind the
receiver's gain. Both figures are taken against the 100 ohm differential source that every
other figure uses. The noise figure is the total differential output noise over the part of it
that the two 50 ohm source resistors make, both from one ``.noise`` run that lists every
device's share (noise bench). That run is at 27 C, so the source makes the noise of 300 K rather
than the 290 K of the standard definition, which would read about 0.15 dB higher. Compression is
the gain of a 0.5 GHz differential sine against its amplitude, read on the fundamental over
whole cycles. The amplitude is the peak of the source's open-circuit voltage (EMF), and the dBm
figure is the power that the source makes available to a matched 100 ohm load.

.. list-table:: Noise, insertion loss and compression at tt, code 4, ``make datasheet-rf``, extracted
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - Value
     - Bench
   * - noise figure at 0.1 GHz
     - 28.0 dB
     - noise
   * - noise figure at 0.5 GHz
     - 27.0 dB
     - noise
   * - noise figure at 1.5 GHz
     - 27.2 dB
     - noise
   * - differential output noise at 0.5 GHz
     - 9.0 nV/sqrt(Hz)
     - noise
   * - insertion loss at 0.1 GHz, source EMF to the section's gates
     - 2.27 dB
     - noise
   * - insertion loss at 0.1 GHz, the section's gates to its drains
     - 7.27 dB
     - noise
   * - insertion loss at 0.1 GHz, the drains to the outputs at 150 fF
     - 0.48 dB
     - noise
   * - insertion loss at 0.1 GHz, in all
     - 10.02 dB
     - noise
   * - small-signal gain at 0.5 GHz (20 mV peak)
     - -10.07 dB
     - compression
   * - input at 1 dB compression, first 24 ns of a sine
     - 288 mV peak, -9.8 dBm
     - compression
   * - output at that input
     - 80 mV peak
     - compression
   * - input at 1 dB compression, continuous sine
     - 190 mV peak, -13.5 dBm
     - compression_cw

The noise figure lies between 26.9 and 28.0 dB over the band and is highest at its low end. No
single device sets it. At 0.5 GHz the inductors' own parts make 61% of the output noise, M1 with
its load and R1 29%, and the output buffers 10%. The bias reaches both halves alike and leaves
as common mode, and the servo adds 0.3%. A lower figure would need more transconductance in
nearly every core device at once, so the cheaper remedy is gain ahead of the macro.

.. list-table:: Shares of the differential output noise at 0.5 GHz, both halves together (noise bench, tt, code 4, extracted)
   :header-rows: 1
   :widths: 60 20

   * - Devices
     - Share
   * - inductor feeds (PMOS 215/0.35 on vbp)
     - 22.1%
   * - R_shift (240 ohm)
     - 12.8%
   * - M1
     - 12.1%
   * - R_P bank resistors
     - 11.7%
   * - PMOS loads
     - 9.6%
   * - Mind
     - 7.3%
   * - R1
     - 7.2%
   * - output followers
     - 5.4%
   * - output sinks
     - 4.2%
   * - trim sources
     - 3.8%
   * - R_P bank switches
     - 3.3%
   * - servo
     - 0.3%
   * - source resistors
     - 0.2%

The compression bench starts each amplitude from the enabled operating point and records
24 ns, so its figure holds for a burst that the servo has no time to answer. Within that record
the trim gates move by 0.85 mV at 300 mV and the output offset by 5 uV. A continuous sine makes
the servo move both trims (by 21 mV at 200 mV), since rectification in the core moves the
drains' mean and the servo restores zero DC across R1 by lowering each inductor's feed. The
lower feed takes more gain, so the compression_cw bench records 500 ns, by which time the common
loop has settled, and fits the last 200 ns. We expect the pulses of an impulse radar, with
their low duty cycle, to move the trims far less, so the burst figure applies to them. A
continuous interferer in the band is held to the continuous figure.

Over the corners the noise figure moves by at most 1.0 dB from tt and the burst compression
level by at most 0.8 dB (``make datasheet-rf RF_CORNERS="tt ss_cold ff_hot ss_cold_rc_low ff_hot_rc_high"``,
extracted, code 4). The continuous-sine figure was run at tt only.

.. list-table:: Noise and compression over the corners, code 4, noise and compression benches, extracted
   :header-rows: 1

   * - Corner
     - NF at 0.1 GHz (dB)
     - NF at 0.5 GHz (dB)
     - NF at 1.5 GHz (dB)
     - Loss at 0.1 GHz (dB)
     - Input at 1 dB compression, burst
   * - tt
     - 28.0
     - 27.0
     - 27.2
     - 10.0
     - 288 mV, -9.8 dBm
   * - ss_cold
     - 28.2
     - 27.3
     - 27.4
     - 9.4
     - 264 mV, -10.6 dBm
   * - ff_hot
     - 28.3
     - 27.2
     - 27.5
     - 11.5
     - 307 mV, -9.3 dBm
   * - ss_cold_rc_low
     - 28.8
     - 27.5
     - 26.7
     - 11.1
     - 269 mV, -10.4 dBm
   * - ff_hot_rc_high
     - 27.9
     - 27.1
     - 28.2
     - 10.0
     - 283 mV, -10.0 dBm

By Friis, the system noise factor is F = F_LNA + (F_macro - 1)/G, with G the available gain
ahead of the macro into its 100 ohm source impedance. For an LNA of 2 dB, the macro adds at
most 0.5 dB when G is at least 35.2 dB at tt (from its 28.0 dB at 0.1 GHz) and 35.9 dB at every
corner (from 28.8 dB at ss_cold_rc_low). With 36 dB ahead the system figure is 2.42 dB at tt and
2.49 dB at ss_cold_rc_low, both at 0.1 GHz. The same 36 dB brings the macro's compression at tt
to the antenna as -45.8 dBm for a burst and -49.5 dBm for a continuous sine, as long as the
stages ahead are still linear there. A receiver that must take stronger signals splits its gain
around the macro or puts a variable gain ahead of it. Noise and compression were run at code 4
only.

Power-down
----------

In power-down the macro draws 0.29 uA at ff_hot (power bench, supply and reference pin,
codes 0 and 7). The model bench measures the gain from the source to the output with en low at
code 4, with the driver holding its enabled common mode as in the power bench. The isolation at
0.1 GHz is 20.7 to 21.2 dB over the corners, 10 to 12 dB below the gain with en high, and the
real-number model passes that gain in power-down. Where the receive path needs more isolation,
the stage ahead of the macro has to give it.

Real-number model
-----------------

``model/sopra_delay_model.sv`` stands for the macro in the chip's simulations. It steps the
section's Padé all-pass every 1 ps (the STEP parameter), and its defaults are the typical
corner's parameters. The model bench fits them again at each corner and leaves them, ready to
paste into an instance's parameter list, in ``model_parameters.svh`` of its run folder
(``build/signoff/sopra_delay/spec/model/CORNER`` after a sign-off run, or ``make model
CORNER=...``).

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - in_v
     - real in
     - differential input, the source's open-circuit voltage (V)
   * - code
     - 3-bit in
     - delay code
   * - vdd
     - real in
     - supply (V); delay and gain follow it linearly about VDD_FIT
   * - en
     - in
     - enable; low is power-down, where the output is ISOLATION times the input
   * - out_v
     - real out
     - differential output at the 150 fF loads (V)
   * - delay_s
     - real out
     - present low-frequency delay (s), 0 while the output is not live
   * - gain
     - real out
     - present low-frequency gain

After en rises the output stays at the power-down level for WAKE_DEAD (35 to 45 ns over the
corners), then appears with a delay error that decays with WAKE_TAU (10 to 57 ns, the longest at
ff_hot and ff_hot_rc_high). At tt the model's delay is within 5% of final 72 ns after en. The
model follows the transistors' delay at 0.1 GHz within 0.71% at every code and corner. It does not model the gain's ripple over the
band, the servos' slow tail after wake-up, mismatch, or noise.

Multi-tap line
--------------

sopra_line is four sections of the macro in cascade with a tap after each, for the receive
beamformer. Each section is the drawn pair with its own servo, its own two tap buffers and its
own 3-bit code, and the line shares one bias. A line driver between two sections takes the
first one's drains to the next one's inputs at vcm behind about 50 ohm a side, with the gain
that restores the section's loss, so every tap carries the macro's signal delayed by one more
section. The line drivers are simulated from their schematic and the rest from the extracted
blocks.

The line is not signed off. Its sign-off run (``signoff run signoff/sopra_line.toml``, fresh-clone
``.ci/run``) meets the tap-4 group-delay variation at code 4 and over the codes (14.3% and 20.1%
worst), monotonic codes in every section (4.1 ps smallest step), the supply current (50.6 mA at
tt), tap 4's delay spread over ten mismatch seeds (2.2%), the driver's output-source margin and
the model's agreement (2.6% worst). It misses the tap-delay scaling (17.7% at tt against 10%), the
tap-gain match (6.6 dB at ff_hot against 1.5 dB), the stage gain and flatness, the tap-4 ripple
(4.9 dB at tt, 14.1 dB at ff_hot_rc_high against 3 dB), the wake-up at ff_hot (310 ns against
300 ns) and the driver source's output resistance. On mismatch dice the DC offset grows from
section to section, and section 4's servo runs out of range on six of ten seeds
(``make line-wakeup-seeds``). Each is listed with what was tried in ``signoff/pending``.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - in
     - signal from a 100 ohm differential source (50 ohm a side), whose common mode must equal
       vcm (the servo's trims take up only a small offset between the two)
   * - tap1p, tap1n to tap4p, tap4n
     - out
     - the signal after sections 1 to 4, into 150 fF a side, pulled to vdd in power-down
   * - c1_d2, c1_d1, c1_d0 to c4_d2, c4_d1, c4_d0
     - in
     - delay code of sections 1 to 4, static CMOS, d2 the MSB
   * - en
     - in
     - bias enable from the sequencer, low for power-down
   * - iref
     - in
     - 20 uA reference, sunk by the line, cut in power-down
   * - vcm
     - out
     - common-mode reference for the driving stage, low in power-down
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V

Delay, gain and current
~~~~~~~~~~~~~~~~~~~~~~~

The delay of tap k at code 4 in every section, read as the group delay at 0.1 GHz from the
source's open-circuit voltage to the tap at its 150 fF loads, comes from the line's sign-off
run (``signoff run signoff/sopra_line.toml``, line_ac bench, extracted blocks and the drivers'
schematic).

.. list-table:: Tap delay at code 4 in every section (ps), line_ac bench
   :header-rows: 1

   * - Corner
     - tap 1
     - tap 2
     - tap 3
     - tap 4
   * - tt
     - 217.5
     - 492.3
     - 767.1
     - 1023.6
   * - ss_cold
     - 268.8
     - 593.9
     - 918.9
     - 1224.1
   * - ff_hot
     - 195.0
     - 446.5
     - 698.1
     - 933.1
   * - ss_cold_rc_low
     - 254.6
     - 562.7
     - 870.8
     - 1163.5
   * - ff_hot_rc_high
     - 226.9
     - 518.1
     - 809.4
     - 1079.2

.. list-table:: Tap 4 delay against the code of every section (ps), line_ac bench
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - 0
     - 894.9
     - 1043.7
     - 820.4
     - 982.6
     - 944.1
   * - 1
     - 912.4
     - 1068.7
     - 836.7
     - 1010.9
     - 961.2
   * - 2
     - 929.9
     - 1095.2
     - 853.3
     - 1042.4
     - 978.3
   * - 3
     - 957.7
     - 1133.5
     - 879.4
     - 1085.0
     - 1005.8
   * - 4
     - 1023.6
     - 1224.1
     - 933.1
     - 1163.5
     - 1079.2
   * - 5
     - 1073.5
     - 1290.3
     - 980.1
     - 1234.5
     - 1129.6
   * - 6
     - 1139.4
     - 1377.9
     - 1042.8
     - 1328.4
     - 1197.5
   * - 7
     - 1260.7
     - 1523.4
     - 1157.3
     - 1472.6
     - 1325.2

.. figure:: figures/line_delay_vs_code.png

   Group delay at 0.1 GHz at each tap against the code of every section, five corners (line_ac
   bench of the line's sign-off run, extracted blocks and the drivers' schematic).

.. list-table:: Tap gains at 0.1 GHz, code 4, and supply current, line_ac and line_power benches
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - Range over the five corners
   * - tap 1 gain
     -
     - -10.02 dB
     - -11.55 to -9.40 dB
   * - tap 2 gain
     -
     - -10.05 dB
     - -13.75 to -8.44 dB
   * - tap 3 gain
     -
     - -10.07 dB
     - -15.95 to -7.49 dB
   * - tap 4 gain
     -
     - -10.09 dB
     - -18.14 to -6.53 dB
   * - spread of the four tap gains, worst code
     - at most 1.5 dB
     - 0.07 dB
     - 0.07 to 6.59 dB (ff_hot), missed
   * - supply current, enabled, code 4
     - at most 55 mA
     - 50.6 mA
     - held at tt only

.. figure:: figures/line_tap_gain.png

   Gain at 0.1 GHz at each tap, code 4 in every section, five corners (line_ac bench of the line's
   sign-off run). Each stage's error repeats, so the taps fan out at ff_hot and ss_cold.

Wake-up takes 216 to 260 ns at four corners and 310 ns at ff_hot, from the wake request to the
last time tap 4's 0.5 GHz delay leaves 5% of its final value (line_wakeup bench, 600 ns records).
The sequencer raises ready 245 ns after the wake request, so at ff_hot ready comes about 65 ns
before tap 4 has settled.

``model/sopra_line_model.sv`` stands for the line in the chip's simulations: four section models
in cascade, each with its own code, every later stage holding one driver. Its parameters come
from the line model bench (``make line-model``), and it follows the transistors' tap delays at
0.1 GHz within 1.6 to 2.6% over the corners (line_model bench of the sign-off run).

Noise and compression
~~~~~~~~~~~~~~~~~~~~~

Noise and compression are taken as for the macro, at tt with code 4 in every section (the
line_noise and line_compression benches by ``signoff sim``, extracted blocks and the drivers'
schematic). Tap 1 has the macro's noise figure, since the driver behind it adds almost nothing
at that tap. Each stage of driver and section has a gain near 0 dB, so every section adds about
as much noise as the first, and four of them raise the figure by about 10 log10(4) = 6 dB at
tap 4. The three drivers add 11.4% of tap 4's noise. At tap 4 the figure climbs from 33.3 dB at
0.5 GHz to 35.7 dB at 1.5 GHz.

.. list-table:: Noise and compression of the line at tt, code 4 in every section
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tap 1
     - tap 4
     - Bench
   * - noise figure at 0.1 GHz
     - 28.0 dB
     - 34.2 dB
     - line_noise
   * - noise figure at 0.5 GHz
     - 27.0 dB
     - 33.3 dB
     - line_noise
   * - noise figure at 1.5 GHz
     - 27.3 dB
     - 35.7 dB
     - line_noise
   * - differential output noise at 0.5 GHz
     - 9.0 nV/sqrt(Hz)
     - 17.8 nV/sqrt(Hz)
     - line_noise
   * - small-signal gain at 0.5 GHz (20 mV peak)
     -
     - -10.50 dB
     - line_compression
   * - input at 1 dB compression, first 24 ns of a sine
     -
     - 155 mV peak, -15.2 dBm
     - line_compression
   * - input at 1 dB compression, continuous sine
     -
     - 104 mV peak, -18.7 dBm
     - line_compression_cw

.. list-table:: Shares of tap 4's differential output noise at 0.5 GHz (line_noise bench, tt, code 4)
   :header-rows: 1
   :widths: 60 20

   * - Stage
     - Share
   * - section 1
     - 21.1%
   * - line driver 1
     - 3.7%
   * - section 2
     - 21.0%
   * - line driver 2
     - 3.8%
   * - section 3
     - 21.7%
   * - line driver 3
     - 3.9%
   * - section 4
     - 24.8%
   * - source resistors
     - 0.05%

Within each section the devices share the noise as in the macro (the inductor feeds 21.0%,
R_shift 12.2% and M1 11.5% of tap 4's noise over the four sections).

At tap 4 the gain of a 0.5 GHz sine falls by 1 dB at 155 mV peak, about half the macro's level.
Each section sees about the source's level, since each stage restores its loss, so the four
sections' compression adds up. The output at tap 4 reaches 78 mV peak at 600 mV in, against
119 mV for the macro at its peak. Within the 24 ns records the trims of sections 1 and 4 move by
at most 0.9 mV up to 300 mV. Under a continuous sine every section's servo lowers its own
feed as the macro's does, and the 1 dB point falls to 104 mV peak (line_compression_cw bench,
500 ns records with the last 200 ns fitted, 32 minutes of one core for three amplitudes).

By Friis, as for the macro, tap 4's 34.2 dB at 0.1 GHz needs 41.4 dB of gain ahead of the line
to keep its share of the system figure under 0.5 dB behind a 2 dB LNA, about 6 dB more than the
macro alone (42.8 dB from its 35.7 dB at 1.5 GHz). With the 36 dB that suits the macro the
system figure at tap 4 is 3.5 dB at 0.1 GHz.

Layout
------

Every block is drawn in Magic by its own script in ``layout/`` from the kit's device generators,
and each is clean in the kit's KLayout deck and in Magic's rules and matches its schematic in
LVS (``signoff run signoff/BLOCK.toml``, SIGNOFF PASS for all four in the fresh-clone
``.ci/run``). The macro's outline comes from ``make floorplan``, which places the drawn blocks
and gives the lengths of the wires between them; the top level of ``ip/sopra_delay.sp`` carries
those wires as its only estimates. Every figure on this page is from the four extracted blocks
unless it says schematic or model.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Matching
   * - apf_pair
     - 22,473 um2
     - M1 and Mind of both halves in ABBA groups on one axis, Cn beside Mind, MIM halves
       mirrored
   * - bias
     - 20,882 um2
     - constant-gm pair interleaved with end dummies, resistor units interleaved, mirror pairs
       ABBA
   * - servo
     - 49,088 um2
     - halves mirrored with their tracks, input pairs and mirrors ABBA, integrator nodes over
       an n-well on vdd
   * - out_buffer (two)
     - 1,142 um2 each
     - follower in its own p-well beside the sink
   * - sopra_delay
     - 627.5 x 235.1 um (147,543 um2 outline)
     - floorplan below

.. image:: figures/sopra_delay_floorplan.png

.. image:: figures/apf_pair_layout.png

.. image:: figures/bias_layout.png

.. image:: figures/servo_layout.png

.. image:: figures/out_buffer_layout.png

The block pictures come from ``make layout-picture`` and the floorplan from ``make floorplan``;
each carries the command that drew it.

Figures
-------

``make figures`` redraws every curve above with ``doc/plots.py`` from the spec folder of a
sign-off run (``RUN``, by default ``build/signoff/sopra_delay/spec``: the ac, psrr, pulse and
model benches) and from ``build/datasheet`` (``make datasheet-schematic`` and ``make
datasheet-pulse``). It stops with the list of missing inputs if any is absent, and prints the
tables of this page. Each picture carries the name of its generator and the folders it was
drawn from. The pictures on this page were drawn from the spec folder of the sign-off run that
the README names (``signoff run signoff/sopra_delay.toml`` in a working tree) and from
``make datasheet-schematic`` and ``make datasheet-pulse``.

.. list-table::
   :header-rows: 1

   * - Target
     - What it runs
     - CPU time
   * - ``make datasheet-schematic``
     - ``signoff sim signoff/sopra_delay.toml ac --schematic`` at the five corners, copied to
       ``build/datasheet/schematic/CORNER``
     - 20 s
   * - ``make datasheet-pulse``
     - the pulse_sweep bench at tt, ss_cold and ff_hot (``PULSE_CORNERS``), copied to
       ``build/datasheet/pulse/CORNER``
     - 50 s a corner
   * - ``make datasheet-rf``
     - the noise and compression benches at tt (``RF_CORNERS``) and the compression_cw bench at
       tt, copied to ``build/datasheet/rf/CORNER``
     - 9 min at tt, 1.5 min a further corner
   * - ``make datasheet-extracted``
     - the ac, psrr, pulse and model benches at the five corners by ``signoff sim``, into
       ``build/datasheet/run`` laid out as a sign-off run, for ``make figures
       RUN=build/datasheet/run/spec`` while designing
     - 20 min
   * - ``make figures``
     - ``doc/plots.py`` on those folders
     - 2 s
