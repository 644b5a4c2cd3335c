// Reset test of ctrl from an unknown power-up state.
`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam int HALF = 100;         // ns, CLK at 5 MHz
  localparam int SAMPLE = HALF / 2;  // ns after every CLK edge
  localparam int RESET_CYCLES = 4;
  localparam int RUN_CYCLES = 64;
  localparam int SHOWN = 20;         // unknown outputs printed in full

  // No initial values: every flop and input starts at X.
  logic clk, rst_n, d;
  logic bs, intrst, intrst_n, dclear_n;

  int seed = 1;
  int checks, unknown_outputs;

  ctrl dut (
    .clk, .rst_n, .d,
    .bs, .intrst, .intrst_n, .dclear_n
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
  endtask

  task automatic half_cycles(input int count);
    repeat (count) begin
      #SAMPLE;
      check_outputs();
      #(HALF - SAMPLE) clk = !clk;
    end
  endtask

  // Called at a rising edge. D stays X through reset and the synchroniser,
  // and gets known values just after the rising edge that raises released,
  // before BS first takes it.
  task automatic release_and_run();
    half_cycles(1);
    #SAMPLE;
    check_outputs();
    #(HALF - SAMPLE - 20) rst_n = 1'b1;
    #20 clk = 1'b1;
    half_cycles(2);
    #10 d = $random(seed);
    #(SAMPLE - 10);
    check_outputs();
    #(HALF - SAMPLE) clk = 1'b0;
    repeat (2 * RUN_CYCLES - 1) begin
      #30 d = $random(seed);
      #(SAMPLE - 30);
      check_outputs();
      #(HALF - SAMPLE) clk = !clk;
    end
  endtask

  // SEQUENCE
  initial begin
    void'($value$plusargs("seed=%d", seed));

    // power-up with CLK and RST_N at X, then CLK held low
    #20 clk = 1'b0;

    // asynchronous reset without a clock edge
    #20 rst_n = 1'b0;
    #5 check_outputs();

    // reset held with CLK running
    #(HALF - 45) clk = 1'b1;
    half_cycles(2 * RESET_CYCLES);

    // first release
    release_and_run();

    // reset again mid-run with D back to X, CLK high
    #20 rst_n = 1'b0;
    d = 1'bx;
    #5 check_outputs();
    #(HALF - 25) clk = !clk;
    half_cycles(2 * RESET_CYCLES - 1);
    release_and_run();

    // RESULTS
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("end of ctrl_reset_tb");
    $finish;
  end

endmodule
