// Self-checking testbench of ctrl against its reference model.
`timescale 1ns / 1ps

module ctrl_tb;

  localparam int HALF = 100;         // ns, CLK at 5 MHz
  localparam int SAMPLE = HALF / 2;  // ns after every CLK edge
  localparam int SHOWN = 20;         // mismatches printed in full

  logic clk, rst_n, d;
  logic bs, intrst, intrst_n, dclear_n;
  logic model_bs, model_intrst, model_intrst_n, model_dclear_n;

  int seed = 1;
  int random_cycles = 5000;
  int cycles, checks, failures, releases;

  ctrl dut (
    .clk, .rst_n, .d,
    .bs, .intrst, .intrst_n, .dclear_n
  );

  ctrl_model model (
    .clk, .rst_n, .d,
    .bs(model_bs), .intrst(model_intrst), .intrst_n(model_intrst_n), .dclear_n(model_dclear_n)
  );

  // COMPARISON
  task automatic compare(input string name, input logic actual, input logic expected);
    checks++;
    if (actual !== expected) begin
      failures++;
      if (failures <= SHOWN)
        $display("mismatch at %0d ns: %s is %b, model %b", $time, name, actual, expected);
    end
  endtask

  always @(negedge model_intrst) releases++;

  // CLOCK AND SAMPLING
  initial begin
    clk = 1'b0;
    forever begin
      #SAMPLE;
      compare("bs", bs, model_bs);
      compare("intrst", intrst, model_intrst);
      compare("intrst_n", intrst_n, model_intrst_n);
      compare("dclear_n", dclear_n, model_dclear_n);
      #(HALF - SAMPLE) clk = !clk;
      if (clk) cycles++;
    end
  end

  // STIMULUS HELPERS
  task automatic after_rise(input int delay);
    @(posedge clk);
    #delay;
  endtask

  task automatic after_fall(input int delay);
    @(negedge clk);
    #delay;
  endtask

  task automatic drive_bits(input logic [31:0] pattern, input int count);
    for (int i = 0; i < count; i++) begin
      after_rise(30);
      d = pattern[i];
    end
  endtask

  function automatic bit chance(input int one_in);
    return $unsigned($random(seed)) % one_in == 0;
  endfunction

  // Offsets skip the sampling time, so that no input changes under a check.
  function automatic int offset();
    int value;
    value = 1 + $unsigned($random(seed)) % (HALF - 2);
    return value >= SAMPLE ? value + 1 : value;
  endfunction

  // DIRECTED AND RANDOM SEQUENCES
  int reset_at, pulse_end, d_at;

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("cycles=%d", random_cycles));
    $display("seed %0d, %0d random cycles", seed, random_cycles);

    // reset held, D toggling
    d = 1'b0;
    #5 rst_n = 1'b0;
    repeat (6) begin
      after_rise(30);
      d = 1'b1;
      after_fall(30);
      d = 1'b0;
    end

    // release mid-cycle, D patterns
    after_fall(30);
    rst_n = 1'b1;
    drive_bits(32'h5555_5555, 8);
    drive_bits(32'h3333_3333, 8);
    drive_bits(32'hffff_ffff, 4);
    drive_bits(32'h0000_0000, 4);
    drive_bits(32'h0f0f_0f0f, 8);

    // D 1 ns either side of the falling edge
    repeat (4) begin
      after_rise(HALF - 1);
      d = 1'b1;
      after_fall(1);
      d = 1'b0;
      after_rise(HALF - 1);
      d = 1'b0;
      after_fall(1);
      d = 1'b1;
    end

    // re-assertion with CLK high, release 1 ns before a rising edge
    after_rise(20);
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    after_fall(HALF - 1);
    rst_n = 1'b1;
    drive_bits(32'h9669_9669, 10);

    // assertion and release 1 ns after rising edges
    after_rise(1);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    after_rise(1);
    rst_n = 1'b1;
    drive_bits(32'hc3c3_c3c3, 10);

    // 2 ns pulse across a falling edge
    after_rise(HALF - 1);
    rst_n = 1'b0;
    after_fall(1);
    rst_n = 1'b1;
    drive_bits(32'h6666_6666, 10);

    // re-assertion 1 ns before and 1 ns after each rising edge of the
    // release sequence
    for (int edge_count = 1; edge_count <= 6; edge_count++) begin
      after_rise(10);
      rst_n = 1'b0;
      after_fall(40);
      rst_n = 1'b1;
      d = 1'b1;
      #(HALF - 40 - 1 + (edge_count - 1) * 2 * HALF) rst_n = 1'b0;
      repeat (2) @(posedge clk);
      after_fall(40);
      rst_n = 1'b1;
      d = 1'b0;
      #(HALF - 40 + 1 + (edge_count - 1) * 2 * HALF) rst_n = 1'b0;
      repeat (2) @(posedge clk);
      after_fall(40);
      rst_n = 1'b1;
      drive_bits($random(seed), 8);
    end

    // 10 ns pulse with CLK low
    after_fall(20);
    rst_n = 1'b0;
    #10 rst_n = 1'b1;
    drive_bits(32'ha5a5_a5a5, 10);

    // seeded random RST_N and D
    for (int half_cycle = 0; half_cycle < 2 * random_cycles; half_cycle++) begin
      @(clk);
      reset_at = offset();
      pulse_end = offset();
      d_at = offset();
      fork
        if (!rst_n && chance(4)) begin
          #reset_at rst_n = 1'b1;
        end else if (rst_n && chance(40)) begin
          #reset_at rst_n = 1'b0;
        end else if (rst_n && pulse_end > reset_at && chance(100)) begin
          #reset_at rst_n = 1'b0;
          #(pulse_end - reset_at) rst_n = 1'b1;
        end
        if (chance(2)) begin
          #d_at d = $random(seed);
        end
      join
    end

    // RESULTS
    @(posedge clk);
    #(HALF - 1);
    $display("cycles = %0d", cycles);
    $display("checks = %0d", checks);
    $display("releases = %0d", releases);
    $display("failures = %0d", failures);
    $display("end of ctrl_tb");
    $finish;
  end

endmodule
