// Wake-up sequencer for the sopra-delay bias. The wake request is synchronised to clk by two
// flip-flops, en rises on the next edge (the third rising clk edge after wake rises), and ready
// follows exactly SETTLE_CYCLES rising edges after en. When the synchronised wake is low, en and
// ready drop together on the next edge, which is the third rising clk edge after wake falls.
// rst_n, from the chip's power-on reset, clears every flip-flop asynchronously.

`timescale 1ns / 1ps

module sopra_seq #(
  parameter int SETTLE_CYCLES = 22
) (
  input  logic clk,
  input  logic rst_n,
  input  logic wake,
  output logic en,
  output logic ready
);

  localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES + 1);
  localparam logic [COUNT_WIDTH-1:0] LAST_COUNT = COUNT_WIDTH'(SETTLE_CYCLES - 1);

  logic wake_meta;
  logic wake_sync;
  logic [COUNT_WIDTH-1:0] count;

  // wake synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wake_meta <= 1'b0;
      wake_sync <= 1'b0;
    end else begin
      wake_meta <= wake;
      wake_sync <= wake_meta;
    end
  end

  // enable and settle count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en    <= 1'b0;
      ready <= 1'b0;
      count <= '0;
    end else if (!wake_sync) begin
      en    <= 1'b0;
      ready <= 1'b0;
      count <= '0;
    end else begin
      en <= 1'b1;
      if (en && !ready) begin
        count <= count + 1'b1;
        if (count == LAST_COUNT)
          ready <= 1'b1;
      end
    end
  end

endmodule
