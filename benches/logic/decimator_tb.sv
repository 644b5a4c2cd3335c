// Self-checking testbench of the digital block's decimator path against reference models.
`timescale 1ns / 1ps

module decimator_tb;

  localparam int HALF = 100;        // ns, CLK at 5 MHz
  localparam int SETTLE = 10;       // ns before every CLK edge, outputs sampled
  localparam int D_DELAY = 30;      // ns after the rising edge, D changes
  localparam int SHOWN = 20;        // mismatches printed in full
  localparam int RATIO = 256;
  localparam int FIRST_WORD = 3 * RATIO + 2;  // counted edge of the first flagged word
  localparam int WORDS_PER_CASE = 5;

  logic        clk, rst_n, d;
  logic        bs, intrst, intrst_n, dclear_n, dvalid;
  logic [24:0] dout;
  logic        model_bs, model_intrst, model_intrst_n, model_dclear_n, model_dvalid;
  logic [24:0] model_dout;

  int seed = 1;
  string tone_path = "";
  int cycles, checks, failures, words;

  digital dut (
    .clk, .filter_clk(clk), .rst_n, .d,
    .bs, .intrst, .intrst_n, .dclear_n,
    .dout, .dvalid
  );

  ctrl_model control_model (
    .clk, .rst_n, .d,
    .bs(model_bs), .intrst(model_intrst), .intrst_n(model_intrst_n), .dclear_n(model_dclear_n)
  );

  decimator_model decimation_model (
    .clk, .rst_n, .intrst(model_intrst), .bs(model_bs),
    .dout(model_dout), .dvalid(model_dvalid)
  );

  // COUNTED EDGES SINCE RELEASE
  int counted;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n)             counted <= 0;
    else if (!model_intrst) counted <= counted + 1;
  end

  // COMPARISON
  logic [24:0] expected_word;  // X when the case has no fixed word

  task automatic compare(input string name, input logic [24:0] actual, input logic [24:0] expected);
    checks++;
    if (actual !== expected) begin
      failures++;
      if (failures <= SHOWN)
        $display("mismatch at %0d ns: %s is %0d, expected %0d", $time, name, actual, expected);
    end
  endtask

  // dvalid is also checked against the word schedule counted here, apart
  // from the model.
  task automatic compare_outputs();
    logic scheduled;
    scheduled = counted > FIRST_WORD && (counted - FIRST_WORD - 1) % RATIO == 0;
    compare("bs", bs, model_bs);
    compare("intrst", intrst, model_intrst);
    compare("intrst_n", intrst_n, model_intrst_n);
    compare("dclear_n", dclear_n, model_dclear_n);
    compare("dout", dout, model_dout);
    compare("dvalid", dvalid, model_dvalid);
    compare("dvalid schedule", dvalid, scheduled);
    if (!clk && model_dvalid) begin
      words++;
      if (!$isunknown(expected_word))
        compare("dout word", dout, expected_word);
    end
  endtask

  // CLOCK AND SAMPLING
  // Outputs are sampled just ahead of each edge rather than mid-phase, so
  // that a routed netlist with unit delays has settled its adders.
  initial begin
    clk = 1'b0;
    forever begin
      #(HALF - SETTLE);
      compare_outputs();
      #SETTLE clk = !clk;
      if (clk) cycles++;
    end
  end

  // STIMULUS
  typedef enum {ONES, ZEROS, ALTERNATE, RANDOM, TONE} pattern_t;

  `include "bit_file.svh"

  task automatic load_tone(input string path);
    load_bits(path);
    if (bit_count < FIRST_WORD + RATIO)
      $fatal(1, "tone bitstream '%s' holds %0d bits, too few", path, bit_count);
  endtask

  function automatic logic next_bit(input pattern_t pattern, input int index);
    case (pattern)
      ONES:      return 1'b1;
      ZEROS:     return 1'b0;
      ALTERNATE: return index % 2;
      RANDOM:    return $random(seed);
      TONE:      return index < bit_count ? bits[index] : 1'b0;
    endcase
  endfunction

  // Reset for three cycles from the middle of a high phase, released in the
  // middle of the low phase.
  task automatic restart();
    @(posedge clk);
    #(HALF / 2) rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk);
    #(HALF / 2) rst_n = 1'b1;
  endtask

  // The bit driven after a rising edge is taken at the next one, so it
  // becomes bit number counted of the word sequence.
  task automatic run(input pattern_t pattern, input int last);
    while (counted < last) begin
      @(posedge clk);
      #D_DELAY d = next_bit(pattern, counted);
    end
  endtask

  task automatic run_case(input pattern_t pattern, input logic [24:0] word);
    expected_word = word;
    d = next_bit(pattern, 0);
    restart();
    run(pattern, FIRST_WORD + WORDS_PER_CASE * RATIO);
  endtask

  // SEQUENCE
  initial begin
    void'($value$plusargs("seed=%d", seed));
    if (!$value$plusargs("tone=%s", tone_path))
      $fatal(1, "no +tone bitstream given");
    load_tone(tone_path);
    $display("seed %0d, %0d tone bits", seed, bit_count);

    expected_word = 'x;
    d = 1'b0;
    #5 rst_n = 1'b0;

    // constant and alternating bits
    run_case(ONES, 25'd1 << 24);
    run_case(ZEROS, 25'd0);
    run_case(ALTERNATE, 25'd1 << 23);

    // reset in mid-word after the word count has saturated, then a full restart
    expected_word = 'x;
    restart();
    run(RANDOM, FIRST_WORD + RATIO + RATIO / 2);
    restart();
    run(RANDOM, FIRST_WORD + 2 * RATIO + 8);

    // model tone, bit 0 of the file taken at counted edge 0
    restart();
    run(TONE, bit_count + 3);
    @(posedge clk);

    // RESULTS
    @(posedge clk);
    #(HALF - 1);
    $display("cycles = %0d", cycles);
    $display("checks = %0d", checks);
    $display("words = %0d", words);
    $display("failures = %0d", failures);
    $display("end of decimator_tb");
    $finish;
  end

endmodule
