// Self-checking bench of sopra_seq driving the real-number model of the macro

`timescale 1ns / 1ps

module seq_tb;

  parameter int SETTLE_CYCLES = 0;

  localparam real PERIOD = 10.0;
  localparam real CLOCK_START = 20.0;
  localparam int HOLD_EDGES = 100;
  localparam real SETTLED = 0.05;
  localparam int HISTORY = 4096;
  localparam real WATCHDOG = 100000.0;

  // en rises on the third rising edge after wake rises, behind the two-flop synchroniser, and
  // falls on the third rising edge after wake falls
  localparam int SYNC_EDGES = 3;

  // The bench reads only delay_s, which the model computes from the time since en, so a 50 ps
  // step is enough and runs fifty times faster than the model's default.
  localparam real MODEL_STEP = 50.0e-12;

  logic clk = 1'b0;
  logic rst_n;
  logic wake = 1'b0;
  logic en;
  logic ready;

  real in_v = 0.0;
  real out_v;
  real delay_s;
  real gain;

  sopra_seq #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (
    .clk   (clk),
    .rst_n (rst_n),
    .wake  (wake),
    .en    (en),
    .ready (ready)
  );

  sopra_delay_model #(.STEP(MODEL_STEP)) model (
    .in_v    (in_v),
    .code    (3'd4),
    .vdd     (1.8),
    .en      (en),
    .out_v   (out_v),
    .delay_s (delay_s),
    .gain    (gain)
  );

  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;
  string scenario = "power-up";
  bit reset_asserted = 1'b0;
  real final_delay = 0.0;

  // results
  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s at %0.3f ns", scenario, message, $realtime);
    end
  endtask

  function automatic bit unknown(input logic value);
    return value === 1'bx || value === 1'bz;
  endfunction

  task automatic sample(input string where);
    if (reset_asserted && (unknown(en) || unknown(ready))) begin
      unknown_outputs++;
      $display("UNKNOWN %s: en %b, ready %b %s at %0.3f ns", scenario, en, ready, where, $realtime);
    end
  endtask

  // clock and power-on reset
  // The power-on reset is unknown until time 0 and then low, as a real one is, so the flops see
  // its falling edge. A reset that starts at 0 has no edge and leaves them unknown.
  initial begin
    rst_n <= 1'b0;
    reset_asserted <= 1'b1;
  end

  initial begin
    #(CLOCK_START);
    forever #(PERIOD / 2) clk = ~clk;
  end

  // rising edges and the reference sequence
  // After edge k, en must equal wake as sampled on edge k - 2, and ready must be high once en
  // has been high after SETTLE_CYCLES + 1 edges in a row. Samples taken before the last reset
  // assertion count as low.
  int edges = 0;
  int reset_edge = 0;
  int high_run = 0;
  real last_edge_time = -1.0;
  bit wake_at [0:HISTORY-1];
  bit expected_en = 1'b0;
  bit expected_ready = 1'b0;

  always @(posedge clk) begin
    edges = edges + 1;
    last_edge_time = $realtime;
    wake_at[edges % HISTORY] = (rst_n === 1'b1) && wake;
    expected_en = edges - (SYNC_EDGES - 1) > reset_edge && wake_at[(edges - (SYNC_EDGES - 1)) % HISTORY];
    high_run = expected_en ? high_run + 1 : 0;
    expected_ready = high_run > SETTLE_CYCLES;
  end

  always @(negedge rst_n) begin
    reset_edge = edges;
    high_run = 0;
    expected_en = 1'b0;
    expected_ready = 1'b0;
  end

  always @(posedge clk) begin
    #1;
    sample("after a rising edge");
    check(en === expected_en, $sformatf("en is %b, the reference %b", en, expected_en));
    check(ready === expected_ready, $sformatf("ready is %b, the reference %b", ready, expected_ready));
  end

  always @(negedge clk) sample("on a falling edge");

  // changes of en and ready since clear_marks
  int en_rises, en_falls, ready_rises, ready_falls;
  int en_rise_edge, en_fall_edge, ready_rise_edge, ready_fall_edge;
  real en_fall_time, ready_fall_time;
  real ready_delay;

  task automatic clear_marks();
    en_rises = 0; en_falls = 0; ready_rises = 0; ready_falls = 0;
    en_rise_edge = -1; en_fall_edge = -1; ready_rise_edge = -1; ready_fall_edge = -1;
    en_fall_time = -1.0; ready_fall_time = -1.0;
    ready_delay = -1.0;
  endtask

  always @(en) begin
    if (en === 1'b1) begin
      en_rises++;
      en_rise_edge = edges;
    end else if (en === 1'b0) begin
      en_falls++;
      en_fall_edge = edges;
      en_fall_time = $realtime;
    end else if (reset_asserted) begin
      sample("on a change");
    end
    check($realtime == last_edge_time || rst_n !== 1'b1, "en changed between clock edges");
  end

  always @(ready) begin
    if (ready === 1'b1) begin
      ready_rises++;
      ready_rise_edge = edges;
      ready_delay = delay_s;
    end else if (ready === 1'b0) begin
      ready_falls++;
      ready_fall_edge = edges;
      ready_fall_time = $realtime;
    end else if (reset_asserted) begin
      sample("on a change");
    end
    check($realtime == last_edge_time || rst_n !== 1'b1, "ready changed between clock edges");
  end

  // stimulus steps
  task automatic after_edge(input real offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic pass_edges(input int count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  // expected sequences
  task automatic check_wakeup(input int start);
    check(en_rises == 1, $sformatf("en rose %0d times after wake, not once", en_rises));
    check(en_rise_edge - start == SYNC_EDGES,
          $sformatf("en rose on rising edge %0d after wake, not %0d", en_rise_edge - start, SYNC_EDGES));
    check(ready_rises == 1, $sformatf("ready rose %0d times after wake, not once", ready_rises));
    check(ready_rise_edge - en_rise_edge == SETTLE_CYCLES,
          $sformatf("ready rose %0d rising edges after en, not %0d",
                    ready_rise_edge - en_rise_edge, SETTLE_CYCLES));
    check(en_falls == 0 && ready_falls == 0, "en or ready fell with wake held");
  endtask

  task automatic check_settled();
    check(ready_delay > 0.0 && final_delay > 0.0 && ready_delay <= (1.0 + SETTLED) * final_delay &&
          ready_delay >= (1.0 - SETTLED) * final_delay,
          $sformatf("the model's delay is %0.2f ps as ready rises, against %0.2f ps settled",
                    ready_delay * 1.0e12, final_delay * 1.0e12));
  endtask

  task automatic check_dropped(input int start);
    check(en_falls == 1 && en_fall_edge - start == SYNC_EDGES,
          $sformatf("en fell %0d times, on rising edge %0d after wake fell, not once on edge %0d",
                    en_falls, en_fall_edge - start, SYNC_EDGES));
    check(ready_falls == 1 && ready_fall_edge == en_fall_edge, "ready did not fall with en");
    check(en_rises == 0 && ready_rises == 0, "en or ready rose after wake fell");
  endtask

  // one full wake-up from wake low, then wake low again
  task automatic full_sequence(input real rise_offset, input real fall_offset);
    int start;
    after_edge(rise_offset);
    clear_marks();
    wake = 1'b1;
    start = edges;
    pass_edges(SYNC_EDGES + SETTLE_CYCLES + 2);
    check_wakeup(start);
    check_settled();

    after_edge(fall_offset);
    clear_marks();
    wake = 1'b0;
    start = edges;
    pass_edges(SYNC_EDGES + 2);
    check_dropped(start);
  endtask

  // A pulse on wake may be missed or caught by the synchroniser. Either way en must stay high
  // for exactly the rising edges that saw the pulse, ready must stay low, and nothing may be
  // left over, which the full sequence after it shows.
  task automatic pulse(input real offset, input real width);
    int start, seen;
    after_edge(offset);
    clear_marks();
    wake = 1'b1;
    start = edges;
    #(width);
    wake = 1'b0;
    seen = edges - start;
    pass_edges(SYNC_EDGES + SETTLE_CYCLES + 2);
    if (seen == 0) begin
      check(en_rises == 0 && en_falls == 0, "en moved after a pulse that no rising edge saw");
    end else begin
      check(en_rises == 1 && en_rise_edge - start == SYNC_EDGES,
            $sformatf("en rose %0d times, on rising edge %0d after the pulse, not once on edge %0d",
                      en_rises, en_rise_edge - start, SYNC_EDGES));
      check(en_falls == 1 && en_fall_edge - en_rise_edge == seen,
            $sformatf("en stayed high for %0d rising edges, not the %0d that saw the pulse",
                      en_fall_edge - en_rise_edge, seen));
    end
    check(ready_rises == 0, "ready rose after a short pulse");
    check(en === 1'b0 && ready === 1'b0, "en or ready left high after a short pulse");
    full_sequence(4.2, 7.7);
  endtask

  // watchdog, in simulated time
  initial begin
    #(WATCHDOG);
    $display("seq_tb: watchdog at %0.3f ns", $realtime);
    $finish;
  end

  // bench
  initial begin : stimulus
    int start;
    real reset_time;

    clear_marks();
    if (SETTLE_CYCLES < 1) begin
      failures++;
      $display("FAIL setup: SETTLE_CYCLES was not given to the bench");
    end

    // reset asserted from time 0, before any clock
    #0.001;
    sample("just after time 0");
    check(en === 1'b0 && ready === 1'b0, "en or ready not low under reset at time 0");
    repeat (19) begin
      #1;
      sample("under reset before the clock");
    end
    check(edges == 0 && en === 1'b0 && ready === 1'b0, "en or ready not low before the first clock edge");

    // reset released between edges, wake low
    scenario = "reset release";
    after_edge(3.3);
    rst_n = 1'b1;
    pass_edges(SETTLE_CYCLES + 5);
    check(en_rises == 0 && ready_rises == 0, "en or ready rose with wake low");

    // first wake-up, held long enough for the model's delay to settle
    scenario = "first wake-up";
    after_edge(3.7);
    clear_marks();
    wake = 1'b1;
    start = edges;
    pass_edges(SYNC_EDGES + SETTLE_CYCLES + HOLD_EDGES);
    check_wakeup(start);
    final_delay = delay_s;
    check(final_delay > 0.0, "the model's delay is not positive with en held");
    check_settled();

    scenario = "first wake falls";
    after_edge(6.1);
    clear_marks();
    wake = 1'b0;
    start = edges;
    pass_edges(SYNC_EDGES + 2);
    check_dropped(start);

    // wake and its fall at several phases of the clock
    scenario = "wake at other phases";
    full_sequence(0.4, 7.3);
    full_sequence(2.5, 0.8);
    full_sequence(5.9, 4.4);
    full_sequence(9.6, 9.1);

    // pulses shorter than the synchroniser: under a clock, missed and caught, and about two clocks
    scenario = "pulse between edges";
    pulse(2.0, 4.0);
    scenario = "pulse across an edge";
    pulse(8.0, 4.0);
    scenario = "narrow pulse across an edge";
    pulse(9.8, 0.3);
    scenario = "pulse of two clocks";
    pulse(4.6, 19.3);

    // wake dropped during the settle count, then a new wake counts from zero
    scenario = "wake dropped in the count";
    after_edge(1.9);
    clear_marks();
    wake = 1'b1;
    pass_edges(SYNC_EDGES + SETTLE_CYCLES / 2);
    after_edge(5.5);
    wake = 1'b0;
    pass_edges(SYNC_EDGES + SETTLE_CYCLES + 2);
    check(en_rises == 1 && en_falls == 1, "en did not rise and fall once");
    check(ready_rises == 0, "ready rose although wake fell during the count");
    full_sequence(8.3, 2.2);

    // the synchronised fall arrives on the very edge that would raise ready
    scenario = "wake dropped at the end of the count";
    after_edge(6.6);
    clear_marks();
    wake = 1'b1;
    pass_edges(SETTLE_CYCLES - 1);
    after_edge(3.1);
    wake = 1'b0;
    pass_edges(SYNC_EDGES + 3);
    check(en_fall_edge - en_rise_edge == SETTLE_CYCLES,
          $sformatf("en fell %0d rising edges after it rose, not %0d",
                    en_fall_edge - en_rise_edge, SETTLE_CYCLES));
    check(ready_rises == 0, "ready rose on the edge that the synchronised fall of wake reached");
    full_sequence(0.7, 5.2);

    // reset during the count, released with wake still high
    scenario = "reset in the count";
    after_edge(2.8);
    clear_marks();
    wake = 1'b1;
    pass_edges(SYNC_EDGES + SETTLE_CYCLES / 2);
    after_edge(3.3);
    start = edges;
    reset_time = $realtime;
    rst_n = 1'b0;
    #0.1;
    check(en === 1'b0 && ready === 1'b0 && edges == start, "en and ready not low at once under reset");
    check(en_fall_time == reset_time, "en did not fall as reset was asserted");
    pass_edges(2);
    after_edge(6.4);
    clear_marks();
    rst_n = 1'b1;
    start = edges;
    pass_edges(SYNC_EDGES + SETTLE_CYCLES + 2);
    check_wakeup(start);
    check_settled();

    // reset with ready high drops en and ready together
    scenario = "reset with ready high";
    check(en === 1'b1 && ready === 1'b1, "en and ready not high before the reset");
    after_edge(7.9);
    clear_marks();
    start = edges;
    reset_time = $realtime;
    rst_n = 1'b0;
    #0.1;
    check(en === 1'b0 && ready === 1'b0 && edges == start, "en and ready not low at once under reset");
    check(en_fall_time == reset_time && ready_fall_time == reset_time,
          "en and ready did not fall together as reset was asserted");
    wake = 1'b0;
    pass_edges(3);
    after_edge(1.2);
    rst_n = 1'b1;
    clear_marks();
    pass_edges(SYNC_EDGES + 2);
    check(en_rises == 0 && ready_rises == 0, "en or ready rose after reset with wake low");
    full_sequence(3.9, 6.8);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("seq_tb: %0d checks", checks);
    $display("seq_tb: end");
    $finish;
  end

endmodule
