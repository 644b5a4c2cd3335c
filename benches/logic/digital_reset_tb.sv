// Reset test of the digital block from an unknown power-up state.
`timescale 1ns / 1ps

module digital_reset_tb;

  localparam int HALF = 100;         // ns, CLK at 5 MHz
  localparam int SETTLE = 10;        // ns before every CLK edge, outputs sampled
  localparam int RESET_DELAY = 20;   // ns from RST_N falling to the first check
  localparam int RESET_CYCLES = 4;
  localparam int RUN_CYCLES = 800;   // past the first flagged word
  localparam int SHOWN = 20;         // unknown outputs printed in full

  // No initial values: every flop and input starts at X.
  logic        clk, rst_n, d;
  logic        bs, intrst, intrst_n, dclear_n, dvalid;
  logic [24:0] dout;

  int seed = 1;
  int checks, unknown_outputs;

  digital dut (
    .clk, .filter_clk(clk), .rst_n, .d,
    .bs, .intrst, .intrst_n, .dclear_n,
    .dout, .dvalid
  );

  // CHECKS
  task automatic check_known(input string name, input logic value);
    checks++;
    if ($isunknown(value)) begin
      unknown_outputs++;
      if (unknown_outputs <= SHOWN)
        $display("unknown output at %0d ns: %s is %b", $time, name, value);
    end
  endtask

  task automatic check_outputs();
    check_known("bs", bs);
    check_known("intrst", intrst);
    check_known("intrst_n", intrst_n);
    check_known("dclear_n", dclear_n);
    check_known("dvalid", dvalid);
    for (int i = 0; i < $bits(dout); i++)
      check_known($sformatf("dout[%0d]", i), dout[i]);
  endtask

  task automatic half_cycles(input int count);
    repeat (count) begin
      #(HALF - SETTLE);
      check_outputs();
      #SETTLE clk = !clk;
    end
  endtask

  // Called at a rising edge. D stays X through reset and the synchroniser,
  // and gets known values just after the rising edge that raises released,
  // before BS first takes it.
  task automatic release_and_run();
    half_cycles(1);
    #(HALF - 2 * SETTLE) rst_n = 1'b1;
    #SETTLE check_outputs();
    #SETTLE clk = 1'b1;
    half_cycles(2);
    #10 d = $random(seed);
    #(HALF - SETTLE - 10);
    check_outputs();
    #SETTLE clk = 1'b0;
    repeat (2 * RUN_CYCLES - 1) begin
      #30 d = $random(seed);
      #(HALF - SETTLE - 30);
      check_outputs();
      #SETTLE clk = !clk;
    end
  endtask

  // SEQUENCE
  initial begin
    void'($value$plusargs("seed=%d", seed));

    // power-up with CLK and RST_N at X, then CLK held low
    #20 clk = 1'b0;

    // asynchronous reset without a clock edge
    #20 rst_n = 1'b0;
    #RESET_DELAY check_outputs();

    // reset held with CLK running
    #(HALF - 20 - RESET_DELAY) clk = 1'b1;
    half_cycles(2 * RESET_CYCLES);

    // first release
    release_and_run();

    // reset again mid-run with D back to X, CLK high
    #20 rst_n = 1'b0;
    d = 1'bx;
    #RESET_DELAY check_outputs();
    #(HALF - 20 - RESET_DELAY) clk = !clk;
    half_cycles(2 * RESET_CYCLES - 1);
    release_and_run();

    // RESULTS
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("end of digital_reset_tb");
    $finish;
  end

endmodule
