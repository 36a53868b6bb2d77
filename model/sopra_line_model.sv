// Timed real-number model of the four-section multi-tap line, for the receive beamformer's simulations.
// Tap 1 is the macro's model, and each later tap adds one stage: a line driver and the next
// section, taken from tap to tap so that the equal tap buffers cancel. A stage is again a Pade
// section, a transport delay and a gain, with its own code. Section 4 drives no driver, so its
// stage has parameters of its own. The defaults are the typical corner's from the line's model
// bench (measure/line_model_bench.py), which replaces them with those of each corner.

`timescale 1ns / 1fs

module sopra_line_model #(
  // R_P bank, shared by the four sections
  parameter real R_SHIFT = 227.7,
  parameter real G_ENABLE = 1.999e-3,
  parameter real G_BRANCH = 0.6548e-3,

  // section 1 from the source EMF to tap 1
  parameter real FIRST_G_E = 9.123e-3,
  parameter real FIRST_L_PER_OHM = 12.91e-12,
  parameter real FIRST_L_FIXED = 5.63e-9,
  parameter real FIRST_C_PORT = 285.3e-15,
  parameter real FIRST_TAU_FIXED = 8.571e-12,
  parameter real FIRST_GAIN_CODE0 = 0.3152,
  parameter real FIRST_GAIN_PER_CODE = 4.161e-05,
  parameter real FIRST_DELAY_PER_VOLT = -0.4924,
  parameter real FIRST_GAIN_PER_VOLT = 0.3186,

  // driver and section from one tap to the next
  parameter real STAGE_G_E = 9.123e-3,
  parameter real STAGE_L_PER_OHM = 12.86e-12,
  parameter real STAGE_L_FIXED = 5.664e-9,
  parameter real STAGE_C_PORT = 285.4e-15,
  parameter real STAGE_TAU_FIXED = 69.45e-12,
  parameter real STAGE_GAIN_CODE0 = 0.9875,
  parameter real STAGE_GAIN_PER_CODE = 0.000118,
  parameter real STAGE_DELAY_PER_VOLT = -0.3613,
  parameter real STAGE_GAIN_PER_VOLT = 0.4963,

  // the last driver and section 4, with no driver on its drains
  parameter real LAST_G_E = 9.116e-3,
  parameter real LAST_L_PER_OHM = 12.86e-12,
  parameter real LAST_L_FIXED = 4.259e-9,
  parameter real LAST_C_PORT = 284.5e-15,
  parameter real LAST_TAU_FIXED = 71.3e-12,
  parameter real LAST_GAIN_CODE0 = 0.9881,
  parameter real LAST_GAIN_PER_CODE = 0.0001078,
  parameter real LAST_DELAY_PER_VOLT = -0.3963,
  parameter real LAST_GAIN_PER_VOLT = 0.4971,

  // supply, power-down and wake-up
  // The line bench fits neither, so every stage takes the macro's wake-up, and a stage passes
  // nothing in power-down because its driver is off.
  parameter real VDD_FIT = 1.8,
  parameter real ISOLATION = 0.0882,
  parameter real STAGE_ISOLATION = 0.0,
  parameter real WAKE_DEAD = 34.95e-9,
  parameter real WAKE_DELAY_START = 0.899,
  parameter real WAKE_GAIN_START = 0.542,
  parameter real WAKE_TAU = 12.66e-9,

  parameter real STEP = 1.0e-12
) (
  input  real        in_v,
  input  logic [2:0] code1,
  input  logic [2:0] code2,
  input  logic [2:0] code3,
  input  logic [2:0] code4,
  input  real        vdd,
  input  logic       en,
  output real        tap1_v,
  output real        tap2_v,
  output real        tap3_v,
  output real        tap4_v,
  output real        tap1_delay_s,
  output real        tap2_delay_s,
  output real        tap3_delay_s,
  output real        tap4_delay_s,
  output real        tap1_gain,
  output real        tap2_gain,
  output real        tap3_gain,
  output real        tap4_gain
);

  localparam real NS = 1.0e-9;
  localparam real LINK = STEP / 2.0;

  real stage2_in, stage3_in, stage4_in;
  real delay1, delay2, delay3, delay4;
  real gain1, gain2, gain3, gain4;

  // section 1 from the source, then one stage a tap
  sopra_delay_model #(
    .R_SHIFT(R_SHIFT), .G_ENABLE(G_ENABLE), .G_BRANCH(G_BRANCH),
    .G_E(FIRST_G_E), .L_PER_OHM(FIRST_L_PER_OHM), .L_FIXED(FIRST_L_FIXED), .C_PORT(FIRST_C_PORT),
    .TAU_FIXED(FIRST_TAU_FIXED), .GAIN_CODE0(FIRST_GAIN_CODE0), .GAIN_PER_CODE(FIRST_GAIN_PER_CODE),
    .VDD_FIT(VDD_FIT), .DELAY_PER_VOLT(FIRST_DELAY_PER_VOLT), .GAIN_PER_VOLT(FIRST_GAIN_PER_VOLT),
    .ISOLATION(ISOLATION), .WAKE_DEAD(WAKE_DEAD), .WAKE_DELAY_START(WAKE_DELAY_START),
    .WAKE_GAIN_START(WAKE_GAIN_START), .WAKE_TAU(WAKE_TAU), .STEP(STEP)
  ) section1 (
    .in_v(in_v), .code(code1), .vdd(vdd), .en(en), .out_v(tap1_v), .delay_s(delay1), .gain(gain1)
  );

  sopra_delay_model #(
    .R_SHIFT(R_SHIFT), .G_ENABLE(G_ENABLE), .G_BRANCH(G_BRANCH),
    .G_E(STAGE_G_E), .L_PER_OHM(STAGE_L_PER_OHM), .L_FIXED(STAGE_L_FIXED), .C_PORT(STAGE_C_PORT),
    .TAU_FIXED(STAGE_TAU_FIXED - LINK), .GAIN_CODE0(STAGE_GAIN_CODE0), .GAIN_PER_CODE(STAGE_GAIN_PER_CODE),
    .VDD_FIT(VDD_FIT), .DELAY_PER_VOLT(STAGE_DELAY_PER_VOLT), .GAIN_PER_VOLT(STAGE_GAIN_PER_VOLT),
    .ISOLATION(STAGE_ISOLATION), .WAKE_DEAD(WAKE_DEAD), .WAKE_DELAY_START(WAKE_DELAY_START),
    .WAKE_GAIN_START(WAKE_GAIN_START), .WAKE_TAU(WAKE_TAU), .STEP(STEP)
  ) section2 (
    .in_v(stage2_in), .code(code2), .vdd(vdd), .en(en), .out_v(tap2_v), .delay_s(delay2), .gain(gain2)
  );

  sopra_delay_model #(
    .R_SHIFT(R_SHIFT), .G_ENABLE(G_ENABLE), .G_BRANCH(G_BRANCH),
    .G_E(STAGE_G_E), .L_PER_OHM(STAGE_L_PER_OHM), .L_FIXED(STAGE_L_FIXED), .C_PORT(STAGE_C_PORT),
    .TAU_FIXED(STAGE_TAU_FIXED - LINK), .GAIN_CODE0(STAGE_GAIN_CODE0), .GAIN_PER_CODE(STAGE_GAIN_PER_CODE),
    .VDD_FIT(VDD_FIT), .DELAY_PER_VOLT(STAGE_DELAY_PER_VOLT), .GAIN_PER_VOLT(STAGE_GAIN_PER_VOLT),
    .ISOLATION(STAGE_ISOLATION), .WAKE_DEAD(WAKE_DEAD), .WAKE_DELAY_START(WAKE_DELAY_START),
    .WAKE_GAIN_START(WAKE_GAIN_START), .WAKE_TAU(WAKE_TAU), .STEP(STEP)
  ) section3 (
    .in_v(stage3_in), .code(code3), .vdd(vdd), .en(en), .out_v(tap3_v), .delay_s(delay3), .gain(gain3)
  );

  sopra_delay_model #(
    .R_SHIFT(R_SHIFT), .G_ENABLE(G_ENABLE), .G_BRANCH(G_BRANCH),
    .G_E(LAST_G_E), .L_PER_OHM(LAST_L_PER_OHM), .L_FIXED(LAST_L_FIXED), .C_PORT(LAST_C_PORT),
    .TAU_FIXED(LAST_TAU_FIXED - LINK), .GAIN_CODE0(LAST_GAIN_CODE0), .GAIN_PER_CODE(LAST_GAIN_PER_CODE),
    .VDD_FIT(VDD_FIT), .DELAY_PER_VOLT(LAST_DELAY_PER_VOLT), .GAIN_PER_VOLT(LAST_GAIN_PER_VOLT),
    .ISOLATION(STAGE_ISOLATION), .WAKE_DEAD(WAKE_DEAD), .WAKE_DELAY_START(WAKE_DELAY_START),
    .WAKE_GAIN_START(WAKE_GAIN_START), .WAKE_TAU(WAKE_TAU), .STEP(STEP)
  ) section4 (
    .in_v(stage4_in), .code(code4), .vdd(vdd), .en(en), .out_v(tap4_v), .delay_s(delay4), .gain(gain4)
  );

  // links between the stages
  // Every section steps at the same instants, so a stage reading the previous tap directly
  // would see its new or its old value by the simulator's order. The links take each tap half
  // a step later, as the macro's testbench feeds its source, and the stages' transport delays
  // are that half step short.
  initial begin
    stage2_in = 0.0;
    stage3_in = 0.0;
    stage4_in = 0.0;
    #(LINK / NS);
    forever begin
      stage2_in = tap1_v;
      stage3_in = tap2_v;
      stage4_in = tap3_v;
      #(STEP / NS);
    end
  end

  // tap delays and gains
  always @* begin
    tap1_delay_s = delay1;
    tap2_delay_s = tap1_delay_s + LINK + delay2;
    tap3_delay_s = tap2_delay_s + LINK + delay3;
    tap4_delay_s = tap3_delay_s + LINK + delay4;
    tap1_gain = gain1;
    tap2_gain = tap1_gain * gain2;
    tap3_gain = tap2_gain * gain3;
    tap4_gain = tap3_gain * gain4;
  end

endmodule
