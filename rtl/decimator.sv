// Sinc3 decimator by 256 of the bitstream, in Hogenauer form.
module decimator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        intrst,  // synchronous clear, high in reset
  input  logic        bs,
  output logic [24:0] dout,
  output logic        dvalid
);

  localparam int WIDTH = 25;
  localparam int PHASE_BITS = 8;
  localparam logic [PHASE_BITS-1:0] WORD_PHASE = 2;
  localparam logic [1:0] SETTLED = 3;  // words before the first whole window

  // INTEGRATORS
  logic [WIDTH-1:0]      integ1, integ2, integ3;
  logic [PHASE_BITS-1:0] phase;
  logic                  word_edge;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
      phase  <= '0;
    end else if (intrst) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
      phase  <= '0;
    end else begin
      integ1 <= integ1 + WIDTH'(bs);
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
      phase  <= phase + 1'b1;
    end
  end

  // The word is taken two edges into the phase count, because integ3 lags
  // bs by three edges. Words then cover whole blocks of 256 bits from release.
  assign word_edge = phase == WORD_PHASE;

  // COMBS
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] comb1, comb2, comb3;

  assign comb1 = integ3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      dout   <= '0;
    end else if (intrst) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      dout   <= '0;
    end else if (word_edge) begin
      delay1 <= integ3;
      delay2 <= comb1;
      delay3 <= comb2;
      dout   <= comb3;
    end
  end

  // WORD FLAG
  logic [1:0] words;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      words  <= '0;
      dvalid <= 1'b0;
    end else if (intrst) begin
      words  <= '0;
      dvalid <= 1'b0;
    end else begin
      dvalid <= word_edge && words == SETTLED;
      if (word_edge && words != SETTLED) words <= words + 1'b1;
    end
  end

endmodule
