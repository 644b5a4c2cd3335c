// Control logic and decimator of the modulator.
module digital (
  input  logic        clk,
  // The decimator has its own clock pin, tied to CLK at the macro's top. CTS
  // then builds it a tree of its own, and ctrl keeps the short clock latency
  // of a few flops, because dclear_n must be high within 2 ns of the edge.
  input  logic        filter_clk,
  input  logic        rst_n,
  input  logic        d,
  output logic        bs,
  output logic        intrst,
  output logic        intrst_n,
  output logic        dclear_n,
  output logic [24:0] dout,
  output logic        dvalid
);

  ctrl control (
    .clk, .rst_n, .d,
    .bs, .intrst, .intrst_n, .dclear_n
  );

  decimator decimation (
    .clk(filter_clk), .rst_n, .intrst, .bs,
    .dout, .dvalid
  );

endmodule
