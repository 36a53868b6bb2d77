// Timed real-number model of the sopra-delay macro, for the chip's mixed-signal simulations.
// The section is the second-order Pade all-pass (1 - s a1 + s^2 a2)/(1 + s a1 + s^2 a2) with
// a1 = L(code) g_e and a2 = L(code) C_port, so its low-frequency delay is 2 L g_e, and L follows
// R_P(code) through the bank's formula. A transport delay stands for the fixed part (input
// network, M1's drain node and the buffer). The defaults are the typical corner's values from the
// model bench on the extracted core (signoff sim signoff/sopra_delay.toml model --corner tt),
// which the bench replaces with those of each corner.

`timescale 1ns / 1fs

module sopra_delay_model #(
  // R_P bank: R_P(code) = R_SHIFT + 1 / (G_ENABLE + (7 - code) G_BRANCH)
  parameter real R_SHIFT = 231.1,
  parameter real G_ENABLE = 2.240e-3,
  parameter real G_BRANCH = 0.7258e-3,

  // inductor and section: L = L_PER_OHM R_P + L_FIXED
  parameter real G_E = 8.454e-3,
  parameter real L_PER_OHM = 15.42e-12,
  parameter real L_FIXED = 4.364e-9,
  parameter real C_PORT = 268.7e-15,

  // fixed part and gain at 0.1 GHz
  parameter real TAU_FIXED = 7.75e-12,
  parameter real GAIN_CODE0 = 0.3089,
  parameter real GAIN_PER_CODE = 0.00004,

  // supply, relative change per volt about VDD_FIT
  parameter real VDD_FIT = 1.8,
  parameter real DELAY_PER_VOLT = -0.548,
  parameter real GAIN_PER_VOLT = 0.362,

  // power-down and wake-up
  parameter real ISOLATION = 0.130,
  parameter real WAKE_DEAD = 70.2e-9,
  parameter real WAKE_DELAY_START = 0.385,
  parameter real WAKE_GAIN_START = 0.330,
  parameter real WAKE_TAU = 11.4e-9,

  parameter real STEP = 1.0e-12
) (
  input  real        in_v,
  input  logic [2:0] code,
  input  real        vdd,
  input  logic       en,
  output real        out_v,
  output real        delay_s,
  output real        gain
);

  localparam real NS = 1.0e-9;
  localparam int HISTORY = 4096;

  real r_p;
  real inductance;
  real a1;
  real a2;
  real tau;
  real supply_scale;
  real gain_scale;
  real settle;
  real gain_settle;

  real x1, x2, y1, y2;
  real fixed_line [0:HISTORY-1];
  int  head;

  real en_time;
  bit  awake;

  // wake state
  initial begin
    awake = 1'b0;
    en_time = 0.0;
    x1 = 0.0; x2 = 0.0; y1 = 0.0; y2 = 0.0;
    head = 0;
    for (int i = 0; i < HISTORY; i++) fixed_line[i] = 0.0;
    out_v = 0.0;
    delay_s = 0.0;
    gain = ISOLATION;
  end

  always @(posedge en) begin
    en_time = $realtime * NS;
    x1 = 0.0; x2 = 0.0; y1 = 0.0; y2 = 0.0;
  end

  // section and fixed part, one step at a time
  always #(STEP / NS) begin : section_step
    real since;
    real k, k2, b0, b1, b2, d0, d1, d2, y;
    real delayed, fraction, position;
    int  index, older;

    since = $realtime * NS - en_time;
    awake = (en === 1'b1) && since >= WAKE_DEAD;

    // L from the bank
    r_p = R_SHIFT + 1.0 / (G_ENABLE + (7 - code) * G_BRANCH);
    inductance = L_PER_OHM * r_p + L_FIXED;

    // supply and settling after en
    supply_scale = 1.0 + DELAY_PER_VOLT * (vdd - VDD_FIT);
    gain_scale = 1.0 + GAIN_PER_VOLT * (vdd - VDD_FIT);
    settle = awake ? 1.0 + WAKE_DELAY_START * $exp(-(since - WAKE_DEAD) / WAKE_TAU) : 1.0;
    gain_settle = awake ? 1.0 - WAKE_GAIN_START * $exp(-(since - WAKE_DEAD) / WAKE_TAU) : 0.0;

    a1 = inductance * G_E * supply_scale * settle;
    a2 = inductance * C_PORT * (supply_scale * settle) ** 2;
    tau = TAU_FIXED * supply_scale * settle;

    // bilinear step of the all-pass
    k = 2.0 / STEP;
    k2 = k * k;
    b0 = 1.0 - a1 * k + a2 * k2;
    b1 = 2.0 - 2.0 * a2 * k2;
    b2 = 1.0 + a1 * k + a2 * k2;
    d0 = b2;
    d1 = b1;
    d2 = b0;
    y = (b0 * in_v + b1 * x1 + b2 * x2 - d1 * y1 - d2 * y2) / d0;
    x2 = x1; x1 = in_v;
    y2 = y1; y1 = y;

    // fixed part as a line of past section outputs, read between taps
    // The input is sampled once a step, which lags it by half a step on average, so the line
    // is read half a step short.
    fixed_line[head] = y;
    position = tau / STEP - 0.5;
    if (position < 0.0) position = 0.0;
    if (position > HISTORY - 2) position = HISTORY - 2;
    index = $rtoi(position);
    fraction = position - index;
    older = (head - index - 1 + HISTORY) % HISTORY;
    index = (head - index + HISTORY) % HISTORY;
    delayed = (1.0 - fraction) * fixed_line[index] + fraction * fixed_line[older];
    head = (head + 1) % HISTORY;

    // output
    if (awake) begin
      gain = (GAIN_CODE0 + GAIN_PER_CODE * code) * gain_scale * gain_settle;
      out_v = gain * delayed;
      delay_s = 2.0 * a1 + tau;
    end else begin
      gain = ISOLATION;
      out_v = ISOLATION * in_v;
      delay_s = 0.0;
    end
  end

endmodule
