// Reset test of ag_search: every output bit known after reset, also when RST_N moves mid-count
`timescale 1ns / 1ps

module ag_search_reset_tb;

  logic       CLK = 1'b0;
  logic       RST_N;
  logic       TRIG = 1'b0;
  logic       PD = 1'b0;
  logic       DUMP = 1'b0;
  logic [6:0] C_EN;
  logic [2:0] F_SEL;
  logic       BUSY;

  always #125 CLK = ~CLK;

  ag_search dut (
    .CLK(CLK), .RST_N(RST_N), .TRIG(TRIG), .PD(PD), .DUMP(DUMP),
    .C_EN(C_EN), .F_SEL(F_SEL), .BUSY(BUSY)
  );

  // DUMP source, asynchronous to CLK. T_R grows with the capacitance code, so a search
  // locks after two counts.
  initial begin
    #1_733;
    forever begin
      DUMP = 1'b1;
      #4_013;
      DUMP = 1'b0;
      #(96_031 + 20_000 * $countones(C_EN));
    end
  end

  initial begin : watchdog
    repeat (400_000) @(posedge CLK);
    $display("watchdog: no end after 400000 clock cycles");
    $finish;
  end

  int  unknown_bits = 0;
  int  failures = 0;
  bit  watching = 1'b0;

  function automatic int count_unknown();
    logic [10:0] outputs;
    int count;
    outputs = {C_EN, F_SEL, BUSY};
    count = 0;
    for (int i = 0; i < 11; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check(input string name, input bit pass);
    if (pass) $display("PASS %s", name);
    else begin
      $display("FAIL %s: C_EN %b F_SEL %b BUSY %b", name, C_EN, F_SEL, BUSY);
      failures++;
    end
  endtask

  task automatic check_reset_values(input string name);
    unknown_bits += count_unknown();
    check(name, C_EN === 7'd0 && F_SEL === 3'd0 && BUSY === 1'b1);
  endtask

  // Outputs are sampled twice a clock from the first reset on
  always @(CLK) begin
    #1;
    if (watching) unknown_bits += count_unknown();
  end

  initial begin
    // Power-up in reset. Driven here rather than by an initialiser, so the flops see the edge.
    RST_N = 1'b0;
    #10;
    watching = 1'b1;
    check_reset_values("reset_at_power_up");

    // Release between clock edges and let the search run into its first count
    #2_000_037;
    RST_N = 1'b1;
    wait (dut.state == dut.COUNT);
    #123_457;
    check("first_count_reached", dut.state == dut.COUNT && BUSY === 1'b1);

    // Reset asserted in the middle of a count
    RST_N = 1'b0;
    #3;
    check_reset_values("reset_asserted_mid_count");
    #600;

    // Released in the middle of the next count, while DUMP toggles
    RST_N = 1'b1;
    wait (dut.state == dut.COUNT);
    #60_111;
    RST_N = 1'b0;
    #2_071;
    RST_N = 1'b1;
    #7;
    check_reset_values("reset_released_mid_count");

    // The search goes on to lock after the mid-count release
    wait (BUSY === 1'b0);
    #10_000;
    check("lock_after_release", C_EN === 7'd0 && F_SEL === 3'd0 && BUSY === 1'b0);

    // Reset while the clock is gated
    RST_N = 1'b0;
    #5;
    check_reset_values("reset_while_locked");
    #1_003;
    RST_N = 1'b1;
    #10_000;
    check("busy_after_locked_reset", BUSY === 1'b1);

    $display("unknown_outputs = %0d", unknown_bits);
    $display("failures = %0d", failures);
    $display("ag_search_reset_tb complete");
    $finish;
  end

endmodule
