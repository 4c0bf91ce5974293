`timescale 1ns / 1ps

module ctrl_bench;

  localparam real PERIOD       = 20.0;  // ns, 50 MHz
  localparam real FIRST_EDGE   = PERIOD / 2;
  localparam real GUARD        = 1.0;   // ns kept clear of every rising edge
  localparam int  SYNC_STAGES  = 2;
  localparam int  BREAK_CYCLES = 2;
  localparam int  STEPS        = 4000;
  localparam int  MIN_COVER    = 20;    // least hits of each coverage bin
  localparam int  SHOWN        = 20;    // failed checks printed in full

  // DEVICE UNDER TEST
  logic       clk = 1'b0;
  logic       rst_n;
  logic [1:0] test = 2'b00;
  logic       gm_sel;
  logic       cap_sel;
  logic       cut;

  winc_ctrl dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .test    (test),
    .gm_sel  (gm_sel),
    .cap_sel (cap_sel),
    .cut     (cut)
  );

  always #(PERIOD / 2) clk = ~clk;

  int      edges = 0;
  realtime last_edge = -1.0;

  always @(posedge clk) begin
    edges++;
    last_edge = $realtime;
  end

  // RANDOM NUMBERS
  integer seed = 1;

  function automatic int unsigned pick(input int unsigned count);
    pick = $unsigned($random(seed)) % count;
  endfunction

  // COVERAGE
  int cover_mode [4];         // each code held long enough to be applied
  int cover_one_bit = 0;      // synchronised code moved by one bit
  int cover_two_bits = 0;     // synchronised code moved by both bits at once
  int cover_restart = 0;      // new code during a break
  int cover_skewed = 0;       // bits of one change sampled at different edges
  int cover_reset_closed = 0; // reset with gm_sel or cap_sel high
  int cover_reset_break = 0;  // reset during a break

  // REFERENCE MODEL
  // A synchronised code must be seen on BREAK_CYCLES + 1 edges in a row before gm_sel
  // or cap_sel may follow it. cut follows the synchronised code on its first edge.
  logic [1:0] sampled [SYNC_STAGES];  // TEST at the last edges, newest first
  logic [1:0] code;                   // synchronised code acted on at this edge
  int         steady;                 // edges in a row that have seen code
  logic       expect_gm;
  logic       expect_cap;
  logic       expect_cut;

  task automatic model_reset();
    for (int i = 0; i < SYNC_STAGES; i++) sampled[i] = 2'b00;
    code       = 2'b00;
    steady     = BREAK_CYCLES + 1;
    expect_gm  = 1'b0;
    expect_cap = 1'b0;
    expect_cut = 1'b0;
  endtask

  always @(negedge rst_n) begin
    if (expect_gm === 1'b1 || expect_cap === 1'b1) cover_reset_closed++;
    if (steady <= BREAK_CYCLES) cover_reset_break++;
    model_reset();
  end

  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      if (sampled[SYNC_STAGES - 1] == code) begin
        if (steady <= BREAK_CYCLES) begin
          steady++;
          if (steady > BREAK_CYCLES) cover_mode[code]++;
        end
      end else begin
        if (steady <= BREAK_CYCLES) cover_restart++;
        if ((sampled[SYNC_STAGES - 1] ^ code) == 2'b11) cover_two_bits++;
        else cover_one_bit++;
        steady = 1;
        code   = sampled[SYNC_STAGES - 1];
      end
      for (int i = SYNC_STAGES - 1; i > 0; i--) sampled[i] = sampled[i - 1];
      sampled[0] = test;

      expect_cut = code[1];
      expect_gm  = steady > BREAK_CYCLES && code == 2'b01;
      expect_cap = steady > BREAK_CYCLES && code == 2'b10;
    end
  end

  // CHECKS
  int   checks = 0;
  int   errors = 0;
  bit   armed = 0;         // set once reset has been asserted
  int   quiet_edges = 0;   // checked edges in a row with gm_sel and cap_sel low
  logic last_gm = 1'b0;
  logic last_cap = 1'b0;
  logic last_cut = 1'b0;

  task automatic fail(input string what);
    errors++;
    if (errors <= SHOWN)
      $display("%0.1f ns: %s (test %b, outputs %b%b%b, expected %b%b%b)", $realtime, what,
               test, gm_sel, cap_sel, cut, expect_gm, expect_cap, expect_cut);
  endtask

  task automatic check_outputs(input string when);
    checks += 5;
    if (gm_sel !== expect_gm) fail({"gm_sel differs from the model ", when});
    if (cap_sel !== expect_cap) fail({"cap_sel differs from the model ", when});
    if (cut !== expect_cut) fail({"cut differs from the model ", when});
    if ((^{gm_sel, cap_sel, cut}) === 1'bx) fail({"unknown output ", when});
    if (gm_sel === 1'b1 && cap_sel === 1'b1) fail({"gm_sel and cap_sel high together ", when});
  endtask

  // Checked apart from the model: a switch closes only after BREAK_CYCLES checked edges
  // with both open, and cut moves only at an edge that leaves both open.
  task automatic check_order();
    checks += 2;
    if ((gm_sel === 1'b1 && last_gm !== 1'b1 || cap_sel === 1'b1 && last_cap !== 1'b1)
        && quiet_edges < BREAK_CYCLES)
      fail("switch closed without a full break");
    if (cut !== last_cut && (gm_sel !== 1'b0 || cap_sel !== 1'b0))
      fail("cut moved with a switch closed");

    quiet_edges = (gm_sel === 1'b0 && cap_sel === 1'b0) ? quiet_edges + 1 : 0;
    last_gm  = gm_sel;
    last_cap = cap_sel;
    last_cut = cut;
  endtask

  always @(posedge clk) if (armed) begin
    #(GUARD);
    check_outputs("after a clock edge");
    if (rst_n === 1'b1) check_order();
  end

  // Reset must clear the outputs at once, without a clock edge.
  always @(negedge rst_n) if (armed) begin
    #0.1;
    check_outputs("just after reset");
    quiet_edges = 0;
    last_gm  = 1'b0;
    last_cap = 1'b0;
    last_cut = 1'b0;
  end

  // Registered outputs move only at a clock edge or at reset.
  always @(gm_sel or cap_sel or cut) if (armed) begin
    checks++;
    if ($realtime != last_edge && rst_n !== 1'b0) fail("output moved between clock edges");
  end

  // STIMULUS
  // TEST and rst_n never move within GUARD of a rising edge, so the model samples TEST
  // at the same value as the synchroniser and no race decides the result.
  task automatic wait_ns(input real delay);
    realtime phase;
    #(delay);
    phase = $realtime - FIRST_EDGE - PERIOD * $floor(($realtime - FIRST_EDGE) / PERIOD);
    if (phase < GUARD || phase > PERIOD - GUARD) #(2 * GUARD);
  endtask

  task automatic wait_cycles(input int unsigned low, input int unsigned high);
    wait_ns(PERIOD * (low + pick(high - low + 1)) + 0.5 * pick(40));
  endtask

  function automatic logic [1:0] new_code();
    logic [1:0] flip;
    flip = (pick(3) == 0) ? 2'b11 : (pick(2) ? 2'b01 : 2'b10);
    new_code = test ^ flip;
  endfunction

  // Short holds land inside the break of the change before, long ones reach its mode.
  task automatic hold();
    if (pick(5) < 2) wait_cycles(0, BREAK_CYCLES + 1);
    else wait_cycles(SYNC_STAGES + BREAK_CYCLES + 1, 16);
  endtask

  task automatic change();
    test = new_code();
    hold();
  endtask

  task automatic skewed_change();
    int first_bit;
    int first_edge;
    first_bit  = pick(2);
    first_edge = edges;
    test[first_bit] = ~test[first_bit];
    if (pick(2)) wait_ns(0.5 + 0.5 * pick(20));
    else wait_ns(0.5 + 0.5 * pick(90));
    test[1 - first_bit] = ~test[1 - first_bit];
    if (edges != first_edge) cover_skewed++;
    hold();
  endtask

  task automatic glitch();
    logic [1:0] previous;
    previous = test;
    test = new_code();
    wait_ns(0.5 + 0.5 * pick(60));
    test = previous;
    hold();
  endtask

  task automatic reset_pulse();
    rst_n = 1'b0;
    if (pick(2)) begin
      wait_ns(0.5 + 0.5 * pick(10));
      if (pick(2)) test = new_code();
    end
    wait_ns(0.5 + 0.5 * pick(120));
    rst_n = 1'b1;
    hold();
  endtask

  initial begin
    if ($value$plusargs("seed=%d", seed)) $display("seed = %0d", seed);
    else $display("seed = %0d (default)", seed);
    for (int i = 0; i < 4; i++) cover_mode[i] = 0;
    model_reset();

    #2 rst_n = 1'b0;
    armed = 1;
    wait_ns(3 * PERIOD + 5.0);
    rst_n = 1'b1;
    wait_cycles(3, 5);

    for (int step = 0; step < STEPS; step++) begin
      case (pick(20))
        0, 1, 2, 3, 4, 5, 6, 7, 8, 9: change();
        10, 11, 12:                   skewed_change();
        13, 14:                       glitch();
        15, 16:                       begin change(); reset_pulse(); end
        default:                      wait_cycles(1, 20);
      endcase
    end
    wait_cycles(SYNC_STAGES + BREAK_CYCLES + 2, SYNC_STAGES + BREAK_CYCLES + 2);

    // COVERAGE BINS
    checks += 10;
    tally("mode 00", cover_mode[0]);
    tally("mode 01 (gm_sel)", cover_mode[1]);
    tally("mode 10 (cap_sel)", cover_mode[2]);
    tally("mode 11 (cut alone)", cover_mode[3]);
    tally("one bit moved", cover_one_bit);
    tally("both bits moved", cover_two_bits);
    tally("change during a break", cover_restart);
    tally("bits sampled apart", cover_skewed);
    tally("reset, switch closed", cover_reset_closed);
    tally("reset during a break", cover_reset_break);

    $display("steps = %0d", STEPS);
    $display("cycles = %0d", edges);
    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $finish;
  end

  task automatic tally(input string bin, input int hits);
    $display("cover %-24s %6d", bin, hits);
    if (hits < MIN_COVER) begin
      errors++;
      $display("coverage bin '%s' hit %0d times, fewer than %0d", bin, hits, MIN_COVER);
    end
  endtask

endmodule
