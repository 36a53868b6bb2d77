sopra-delay datasheet
=====================

Tunable true-time delay for a 0.1 to 1.5 GHz differential pulse, SKY130, 1.71 to 1.89 V,
-20 to 85 C. Every figure below is simulated on the schematic in the sign-off run of
``signoff/sopra_delay.toml`` (no extracted layout and no model yet).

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

.. list-table:: Group delay at 0.1 GHz (ps), ac bench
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
     - 167
     - 177
     - 186
     - 198
     - 207
     - 224
     - 240
     - 264
   * - ss_cold
     - 204
     - 216
     - 227
     - 243
     - 253
     - 274
     - 295
     - 326
   * - ff_hot
     - 144
     - 152
     - 160
     - 170
     - 178
     - 192
     - 206
     - 227

The absolute delay follows R C of the kit, so only the typical corner holds 200 ps at code 4;
the span (1.57 to 1.60) and the order hold at every corner.

Response at tt
--------------

.. image:: figures/response_tt.png

The group delay of every code stays within 23% of its 0.1 GHz value up to 1.5 GHz, and the
gain sits near -7.3 dB with at most 2.1 dB of ripple over the corners.

Supply and wake-up
------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bench
   * - supply current, code 4, tt
     - 6.8 mA
     - power
   * - power-down current, ff_hot
     - 0.21 uA
     - power
   * - wake-up to 5% of the final delay
     - 37 to 38 ns
     - wakeup
   * - ready after wake (SETTLE_CYCLES = 15 at 100 MHz)
     - 175 ns
     - wakeup
