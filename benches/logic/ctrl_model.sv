// Reference model of ctrl, written from its register table.
module ctrl_model (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic bs,
  output logic intrst,
  output logic intrst_n,
  output logic dclear_n
);

  localparam int RELEASE_EDGE = 2;  // released rises
  localparam int INTRST_EDGE  = 4;  // INTRST falls
  localparam int DCLEAR_EDGE  = 5;  // dclear_n rises

  // RISING EDGES SINCE RELEASE
  logic [2:0] edges;
  logic       released;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n)                   edges <= '0;
    else if (edges < DCLEAR_EDGE) edges <= edges + 1'b1;
  end

  assign released = edges >= RELEASE_EDGE;

  // INTEGRATOR RESET AND DECISION CLEAR
  assign intrst_n = edges >= INTRST_EDGE;
  assign intrst   = !(edges >= INTRST_EDGE);
  assign dclear_n = edges >= DCLEAR_EDGE;

  // BITSTREAM
  // BS is cleared from RST_N, which takes released low in the same instant.
  always @(negedge clk or negedge rst_n) begin
    if (!rst_n)        bs <= 1'b0;
    else if (released) bs <= d;
    else               bs <= 1'b0;
  end

endmodule
