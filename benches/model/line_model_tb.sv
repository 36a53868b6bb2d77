// Low-frequency delay and gain at the line model's four taps, 0.1 GHz sine, code sets from line_codes.svh

`timescale 1ns / 1fs

// rising crossings of one tap against the source's last one, and its peak
module tap_meter (
  input real    tap_v,
  input real    in_cross,
  input bit     measuring,
  output real   delay_sum,
  output int    delays,
  output real   peak
);

  real last_v, last_time;

  always @(posedge measuring) begin
    delay_sum = 0.0;
    delays = 0;
    peak = 0.0;
  end

  always @(tap_v) begin
    if (measuring && last_v < 0.0 && tap_v >= 0.0) begin
      delay_sum += last_time + ($realtime - last_time) * last_v / (last_v - tap_v) - in_cross;
      delays++;
    end
    if (measuring && tap_v > peak) peak = tap_v;
    last_v = tap_v;
    last_time = $realtime;
  end

endmodule

module line_model_tb;

  localparam real FREQUENCY = 0.1;    // GHz
  localparam real AMPLITUDE = 0.05;
  localparam real STEP = 0.001;       // ns
  localparam real PI = 3.14159265358979;
  localparam int CYCLES = 5;

  real in_v, vdd;
  real tap_v [1:4];
  real tap_delay_s [1:4];
  real tap_gain [1:4];
  logic [2:0] code [1:4];
  logic en;

  sopra_line_model #(
`include "line_parameters.svh"
  ) line (
    .in_v(in_v), .code1(code[1]), .code2(code[2]), .code3(code[3]), .code4(code[4]),
    .vdd(vdd), .en(en),
    .tap1_v(tap_v[1]), .tap2_v(tap_v[2]), .tap3_v(tap_v[3]), .tap4_v(tap_v[4]),
    .tap1_delay_s(tap_delay_s[1]), .tap2_delay_s(tap_delay_s[2]),
    .tap3_delay_s(tap_delay_s[3]), .tap4_delay_s(tap_delay_s[4]),
    .tap1_gain(tap_gain[1]), .tap2_gain(tap_gain[2]), .tap3_gain(tap_gain[3]), .tap4_gain(tap_gain[4])
  );

  // source, half a step off the model's own steps
  initial begin
    #(STEP / 2.0);
    forever begin
      in_v = AMPLITUDE * $sin(2.0 * PI * FREQUENCY * $realtime);
      #(STEP);
    end
  end

  real last_in, last_in_time, in_cross;

  always @(in_v) begin
    if (last_in < 0.0 && in_v >= 0.0)
      in_cross = last_in_time + ($realtime - last_in_time) * last_in / (last_in - in_v);
    last_in = in_v;
    last_in_time = $realtime;
  end

  // one meter a tap
  bit measuring;
  real delay_sum [1:4];
  int delays [1:4];
  real peak [1:4];

  for (genvar k = 1; k <= 4; k++) begin : meter
    tap_meter tap (
      .tap_v(tap_v[k]), .in_cross(in_cross), .measuring(measuring),
      .delay_sum(delay_sum[k]), .delays(delays[k]), .peak(peak[k])
    );
  end

  // The whole line's delay stays under half a period at 0.1 GHz, so each tap's crossing
  // follows the source's latest one.
  task automatic measure_codes(input int c1, input int c2, input int c3, input int c4);
    code[1] = c1;
    code[2] = c2;
    code[3] = c3;
    code[4] = c4;
    #(2.0 / FREQUENCY);
    measuring = 1'b1;
    #(CYCLES / FREQUENCY);
    measuring = 1'b0;
    for (int k = 1; k <= 4; k++) begin
      if (delays[k] != CYCLES) begin
        $display("line_model_tb: %0d crossings at tap %0d, codes %0d%0d%0d%0d, expected %0d",
                 delays[k], k, c1, c2, c3, c4, CYCLES);
        $fatal(1);
      end
      $display("model codes %0d%0d%0d%0d tap %0d delay_ps %.6f gain %.6f line_delay_ps %.6f line_gain %.6f",
               c1, c2, c3, c4, k, 1000.0 * delay_sum[k] / delays[k], peak[k] / AMPLITUDE,
               1.0e12 * tap_delay_s[k], tap_gain[k]);
    end
  endtask

  initial begin
    vdd = `SUPPLY;
    en = 1'b0;
    for (int k = 1; k <= 4; k++) code[k] = 3'd4;
    measuring = 1'b0;
    #10 en = 1'b1;
    #(`WAKE_WAIT_NS);
`include "line_codes.svh"
    $display("line_model_tb done");
    $finish;
  end

endmodule
