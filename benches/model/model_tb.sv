// Low-frequency delay and gain of the real-number model at the eight codes, 0.1 GHz sine

`timescale 1ns / 1fs

module model_tb;

  localparam real FREQUENCY = 0.1;    // GHz
  localparam real AMPLITUDE = 0.05;
  localparam real STEP = 0.001;       // ns
  localparam real PI = 3.14159265358979;

  real in_v, out_v, delay_s, gain, vdd;
  logic [2:0] code;
  logic en;

  sopra_delay_model #(
`include "model_parameters.svh"
  ) model (
    .in_v(in_v), .code(code), .vdd(vdd), .en(en), .out_v(out_v), .delay_s(delay_s), .gain(gain)
  );

  // source, half a step off the model's own steps
  initial begin
    #(STEP / 2.0);
    forever begin
      in_v = AMPLITUDE * $sin(2.0 * PI * FREQUENCY * $realtime);
      #(STEP);
    end
  end

  // rising crossings, interpolated between the times each signal changed
  real last_in, last_in_time, in_cross;
  real last_out, last_out_time, out_peak;
  real delay_sum;
  int  delays;
  bit  measuring;

  always @(in_v) begin
    if (last_in < 0.0 && in_v >= 0.0)
      in_cross = last_in_time + ($realtime - last_in_time) * last_in / (last_in - in_v);
    last_in = in_v;
    last_in_time = $realtime;
  end

  always @(out_v) begin
    if (measuring && last_out < 0.0 && out_v >= 0.0) begin
      delay_sum += last_out_time + ($realtime - last_out_time) * last_out / (last_out - out_v)
                   - in_cross;
      delays++;
    end
    if (measuring && out_v > out_peak) out_peak = out_v;
    last_out = out_v;
    last_out_time = $realtime;
  end

  initial begin
    vdd = `SUPPLY;
    en = 1'b0;
    code = 3'd0;
    measuring = 1'b0;
    #10 en = 1'b1;
    #(`WAKE_WAIT_NS);

    for (int k = 0; k < 8; k++) begin
      code = k;
      #(2.0 / FREQUENCY);
      delay_sum = 0.0;
      delays = 0;
      out_peak = 0.0;
      measuring = 1'b1;
      #(5.0 / FREQUENCY);
      measuring = 1'b0;
      if (delays != 5) begin
        $display("model_tb: %0d output crossings at code %0d, expected 5", delays, k);
        $fatal(1);
      end
      $display("model_delay_code%0d_ps %.6f", k, 1000.0 * delay_sum / delays);
      $display("model_gain_code%0d %.6f", k, out_peak / AMPLITUDE);
    end
    $display("model_tb done");
    $finish;
  end

endmodule
