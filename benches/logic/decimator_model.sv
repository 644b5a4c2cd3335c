// Reference model of the decimator as a direct sum over its sinc3 taps.
module decimator_model (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        intrst,
  input  logic        bs,
  output logic [24:0] dout,
  output logic        dvalid
);

  localparam int RATIO = 256;
  localparam int TAPS = 3 * (RATIO - 1) + 1;
  localparam int LAG = 3;           // edges from a bit to the word that first holds it
  localparam int FIRST_VALID = 3;   // first word over a whole window
  localparam int HISTORY = 1024;    // bits kept, at least TAPS + LAG

  // TAPS OF ((1 - z^-256) / (1 - z^-1))^3
  longint taps [TAPS];

  initial begin
    longint box2 [2 * RATIO - 1];
    for (int k = 0; k < 2 * RATIO - 1; k++)
      box2[k] = 0;
    for (int i = 0; i < RATIO; i++)
      for (int k = 0; k < RATIO; k++)
        box2[i + k]++;
    for (int k = 0; k < TAPS; k++)
      taps[k] = 0;
    for (int i = 0; i < RATIO; i++)
      for (int k = 0; k < 2 * RATIO - 1; k++)
        taps[i + k] += box2[k];
  end

  // COUNTED EDGES AND BIT HISTORY
  bit     history [HISTORY];
  longint counted;  // counted edges since reset

  function automatic bit past(input longint index);
    return index < 0 ? 1'b0 : history[index % HISTORY];
  endfunction

  function automatic longint word(input longint last);
    longint sum = 0;
    for (int k = 0; k < TAPS; k++)
      sum += taps[k] * past(last - k);
    return sum;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n || intrst) begin
      counted = 0;
      dout   <= '0;
      dvalid <= 1'b0;
    end else begin
      history[counted % HISTORY] = bs;
      if (counted % RATIO == LAG - 1) begin
        dout   <= 25'(word(counted - LAG));
        dvalid <= counted / RATIO >= FIRST_VALID;
      end else begin
        dvalid <= 1'b0;
      end
      counted++;
    end
  end

endmodule
