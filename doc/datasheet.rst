sopra-delay datasheet
=====================

Tunable true-time delay for a 0.1 to 1.5 GHz differential pulse, SKY130, 1.71 to 1.89 V,
-20 to 85 C. Every figure below comes from the sign-off run of ``signoff/sopra_delay.toml``
that the README names, with the all-pass pair simulated from its extracted layout and the bias,
servos and buffers from their schematics. There is no real-number model yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - in
     - signal from a 100 ohm differential source, common mode from vcm
   * - outp, outn
     - out
     - delayed signal, about 0.54 V common mode, 150 fF a side; parked at vdd in power-down
   * - d2, d1, d0
     - in
     - delay code, d2 the MSB
   * - en
     - in
     - bias enable from the sequencer, low is power-down
   * - iref
     - in
     - 20 uA reference, sunk by the macro, about 0.83 V at tt; cut in power-down
   * - vcm
     - out
     - common-mode reference for the driving stage, low in power-down
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V

Delay against code
------------------

.. image:: figures/delay_vs_code.png

.. list-table:: Group delay at 0.1 GHz (ps), ac bench, extracted core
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
     - 177
     - 182
     - 186
     - 193
     - 199
     - 212
     - 228
     - 258
   * - ss_cold
     - 219
     - 226
     - 232
     - 242
     - 252
     - 268
     - 290
     - 327
   * - ff_hot
     - 157
     - 160
     - 164
     - 171
     - 177
     - 188
     - 203
     - 230
   * - ss_cold_rc_low
     - 205
     - 212
     - 219
     - 229
     - 240
     - 257
     - 279
     - 314
   * - ff_hot_rc_high
     - 184
     - 188
     - 192
     - 199
     - 205
     - 218
     - 234
     - 266

The absolute delay follows R C of the kit, so only the typical corner holds 200 ps at code 4;
the span (1.45 to 1.54) and the order hold at every corner, with steps of 3.9 ps or more.

Response at tt
--------------

.. image:: figures/response_tt.png

The group delay of every code stays within 17% of its 0.1 GHz value up to 1.5 GHz at every
corner (7% at tt), and the gain falls by at most 2.4 dB over the band (ff_hot_rc_high). The
insertion loss at 0.1 GHz and code 4 is 10.2 dB at tt (9.7 to 11.7 dB over the corners), from
the open-circuit source voltage to the differential output at the loads.

Supply and wake-up
------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bench
   * - supply current, code 4, tt
     - 8.03 mA
     - power
   * - power-down current, ff_hot
     - 0.36 uA
     - power
   * - wake-up to 5% of the final delay, nominal
     - 110 to 127 ns
     - wakeup
   * - wake-up on ten mismatch samples, tt
     - 127 to 497 ns (open)
     - wakeup
   * - ready after wake (SETTLE_CYCLES = 15 at 100 MHz)
     - 175 ns
     - wakeup
   * - supply rejection, 1 to 100 MHz, ten samples
     - 30.9 dB worst (ss_cold_rc_low)
     - psrr
   * - pulse span, code 7 over code 0
     - 1.47 to 1.48
     - pulse

Layout
------

.. image:: figures/apf_pair_layout.png

The drawn pair is 21,738 um2, clean in the kit's DRC decks and matched by LVS.
