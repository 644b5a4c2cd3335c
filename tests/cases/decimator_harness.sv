// Drives a bit file into the decimator and prints dout and dvalid once a cycle.
`timescale 1ns / 1ps

module decimator_harness;

  localparam int HALF_PERIOD = 100;  // ns, 5 MHz clk
  localparam int RESET_CYCLES = 4;   // intrst high after rst_n is released
  localparam int MAX_BITS = 1 << 20;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        intrst = 1'b1;
  logic        bs = 1'b0;
  logic [24:0] dout;
  logic        dvalid;

  logic  bits [MAX_BITS];
  string path;
  int    count;
  int    rearm = -1;        // bit index where intrst is asserted again
  int    rearm_cycles = 0;

  decimator dut (.*);

  always #HALF_PERIOD clk = ~clk;

  // INPUTS FOR THE NEXT RISING EDGE
  task automatic drive(input int cycle);
    int index;
    index = cycle - RESET_CYCLES;
    intrst = index < 0 || (index >= rearm && index < rearm + rearm_cycles);
    bs = index >= 0 && index < count ? bits[index] : 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("bits=%s", path) || !$value$plusargs("count=%d", count))
      $fatal(1, "usage: vvp HARNESS +bits=FILE +count=N [+rearm=INDEX +rearm_cycles=N]");
    if (count < 1 || count > MAX_BITS)
      $fatal(1, "count %0d is outside 1 to %0d", count, MAX_BITS);
    void'($value$plusargs("rearm=%d", rearm));
    void'($value$plusargs("rearm_cycles=%d", rearm_cycles));
    $readmemb(path, bits, 0, count - 1);

    // RESET
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    drive(0);

    // ONE LINE A CYCLE
    // Each line holds the registers after one rising edge, read 1 ns before the next.
    for (int cycle = 0; cycle < RESET_CYCLES + count; cycle++) begin
      @(posedge clk);
      @(negedge clk);
      drive(cycle + 1);
      #(HALF_PERIOD - 1);
      $display("%0d %0d", dout, dvalid);
    end
    $finish(0);
  end

endmodule
