// Test-mode control for the winc filter, in the VDDL domain.
module winc_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] test,    // asynchronous to clk
  output logic       gm_sel,
  output logic       cap_sel,
  output logic       cut
);

  // TEST SYNCHRONISER
  logic [1:0] test_meta;
  logic [1:0] test_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_meta <= 2'b00;
      test_sync <= 2'b00;
    end else begin
      test_meta <= test;
      test_sync <= test_meta;
    end
  end

  // MODE DECODE
  logic gm_next;
  logic cap_next;
  logic cut_next;

  assign gm_next  = (test_sync == 2'b01);
  assign cap_next = (test_sync == 2'b10);
  assign cut_next = test_sync[1];

  // BREAK BEFORE MAKE
  // cut takes its new value when the break starts, so a cut OTA has two cycles to lose
  // its bias before S3 closes, and a restored one is biased again as S3 opens.
  logic [1:0] mode;       // last synchronised TEST acted upon
  logic [1:0] hold;       // break cycles left

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode    <= 2'b00;
      hold    <= 2'd0;
      gm_sel  <= 1'b0;
      cap_sel <= 1'b0;
      cut     <= 1'b0;
    end else if (test_sync != mode) begin
      mode    <= test_sync;
      hold    <= 2'd2;
      gm_sel  <= 1'b0;
      cap_sel <= 1'b0;
      cut     <= cut_next;
    end else if (hold == 2'd1) begin
      hold    <= 2'd0;
      gm_sel  <= gm_next;
      cap_sel <= cap_next;
    end else if (hold != 2'd0) begin
      hold    <= hold - 2'd1;
    end
  end

endmodule
