// Activity of the routed digital block on a recorded bitstream, dumped for the power analysis.
`timescale 1ns / 1ps

module digital_power_tb;

  localparam int HALF = 100;     // ns, CLK at 5 MHz
  localparam int D_DELAY = 30;   // ns after the rising edge, D changes
  localparam int RATIO = 256;

  logic        clk, rst_n, d;
  logic        bs, intrst, intrst_n, dclear_n, dvalid;
  logic [24:0] dout;

  string bits_path = "";
  string vcd_path = "";
  int    window_words = 2;
  int    released_cycles, dumped_cycles;

  digital dut (
    .clk, .filter_clk(clk), .rst_n, .d,
    .bs, .intrst, .intrst_n, .dclear_n,
    .dout, .dvalid
  );

  // CLOCK
  initial begin
    clk = 1'b0;
    forever #HALF clk = !clk;
  end

  always @(posedge clk) if (rst_n && !intrst) released_cycles++;

  `include "bit_file.svh"

  // SEQUENCE
  // The window is the last whole words of the bitstream, so that the
  // integrators have run for thousands of cycles and it holds one word edge
  // each 256 cycles.
  initial begin
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "no +bits bitstream given");
    if (!$value$plusargs("vcd=%s", vcd_path)) $fatal(1, "no +vcd file given");
    void'($value$plusargs("words=%d", window_words));
    load_bits(bits_path);
    if (bit_count < (window_words + 4) * RATIO)
      $fatal(1, "'%s' holds %0d bits, too few for a %0d-word window", bits_path, bit_count, window_words);

    d = 1'b0;
    rst_n = 1'b0;
    #(5 * HALF) rst_n = 1'b1;

    for (int index = 0; index < bit_count; index++) begin
      @(posedge clk);
      #D_DELAY d = bits[index];
      if (index == bit_count - window_words * RATIO) begin
        $dumpfile(vcd_path);
        $dumpvars(0, dut);
        dumped_cycles = 0;
      end
      if (index >= bit_count - window_words * RATIO) dumped_cycles++;
    end
    @(posedge clk);
    #D_DELAY $dumpoff;

    $display("released_cycles = %0d", released_cycles);
    $display("dumped_cycles = %0d", dumped_cycles);
    $display("end of digital_power_tb");
    $finish;
  end

endmodule
