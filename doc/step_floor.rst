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
