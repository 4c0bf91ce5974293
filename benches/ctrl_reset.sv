`timescale 1ns / 1ps

module ctrl_reset;

  localparam real PERIOD = 20.0;  // ns, 50 MHz

  // DEVICE UNDER TEST
  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic [1:0] test = 2'bxx;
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

  // CHECKS
  int checks = 0;
  int unknown = 0;
  int high = 0;     // known outputs left high while reset is asserted
  int reached = 0;  // modes in force when reset came

  task automatic check(input string when, input bit in_reset);
    logic [2:0] outputs;
    outputs = {gm_sel, cap_sel, cut};
    for (int i = 0; i < 3; i++) begin
      checks++;
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        $display("%0.1f ns: %s unknown %s", $realtime, name(i), when);
      end else if (in_reset && outputs[i] === 1'b1) begin
        high++;
        $display("%0.1f ns: %s high %s", $realtime, name(i), when);
      end
    end
  endtask

  function automatic string name(input int index);
    case (index)
      2:       name = "gm_sel";
      1:       name = "cap_sel";
      default: name = "cut";
    endcase
  endfunction

  task automatic cycle();
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  endtask

  // Edges through X are still edges to the flip-flops, so each must leave reset in force.
  task automatic unknown_clock(input int count);
    repeat (count) begin
      #(PERIOD / 4) clk = 1'b1;
      #(PERIOD / 4) clk = 1'bx;
      #(PERIOD / 4) clk = 1'b0;
      #(PERIOD / 4) clk = 1'bx;
      check("with reset asserted, clk and test unknown", 1);
    end
  endtask

  initial begin
    // POWER-UP: EVERY INPUT UNKNOWN
    #5 rst_n = 1'b0;
    #1 check("at reset, clk and test unknown", 1);
    unknown_clock(4);

    // RELEASE WITH DEFINED INPUTS
    clk  = 1'b0;
    test = 2'b00;
    #5 rst_n = 1'b1;
    repeat (4) begin
      cycle();
      check("after release, TEST = 00", 0);
    end

    // RESET OUT OF EACH MODE, INPUTS UNKNOWN AGAIN
    for (int mode = 1; mode < 4; mode++) begin
      test = mode[1:0];
      repeat (6) begin
        cycle();
        check($sformatf("in mode %b", mode[1:0]), 0);
      end
      if ({gm_sel, cap_sel, cut} === {mode == 1, mode == 2, mode[1] == 1'b1}) reached++;
      else $display("%0.1f ns: mode %b not reached before reset, outputs %b%b%b",
                    $realtime, mode[1:0], gm_sel, cap_sel, cut);

      #3 clk = 1'bx;
      test   = 2'bxx;
      #2 rst_n = 1'b0;
      #1 check($sformatf("at reset from mode %b, clk and test unknown", mode[1:0]), 1);
      unknown_clock(2);

      clk  = 1'b0;
      test = 2'b00;
      #5 rst_n = 1'b1;
      cycle();
      check("after release, TEST = 00", 0);
    end

    $display("checks = %0d", checks);
    $display("modes_reached = %0d", reached);
    $display("high_outputs = %0d", high);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
