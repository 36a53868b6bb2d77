// sopra_seq with one input and one output vector for ngspice d_cosim

`timescale 1ns / 1ps

module sopra_seq_cosim #(
  parameter int SETTLE_CYCLES = 22
) (
  input  logic [2:0] inputs,   // clk, rst_n, wake (MSB first, as listed on the d_cosim line)
  output logic [1:0] outputs   // en, ready
);

  sopra_seq #(.SETTLE_CYCLES(SETTLE_CYCLES)) sequencer (
    .clk   (inputs[2]),
    .rst_n (inputs[1]),
    .wake  (inputs[0]),
    .en    (outputs[1]),
    .ready (outputs[0])
  );

endmodule
