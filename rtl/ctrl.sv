// Reset synchroniser, integrator reset and bitstream register of the modulator.
module ctrl (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic bs,
  output logic intrst,
  output logic intrst_n,
  output logic dclear_n   // clears the comparator's latch, active low
);

  localparam int SYNC_STAGES = 2;
  localparam int HOLD_CYCLES = 2;

  // RESET SYNCHRONISER AND HOLD
  logic [SYNC_STAGES-1:0] sync;
  logic [HOLD_CYCLES-1:0] hold;
  // released is also the asynchronous clear of bs, on purpose.
  // verilator lint_off SYNCASYNCNET
  logic                   released;
  // verilator lint_on SYNCASYNCNET

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync <= '0;
      hold <= '0;
    end else begin
      sync <= {sync[SYNC_STAGES-2:0], 1'b1};
      hold <= {hold[HOLD_CYCLES-2:0], released};
    end
  end

  assign released = sync[SYNC_STAGES-1];

  // INTEGRATOR RESET
  // intrst gets its own flop instead of an inverter after intrst_n, so that
  // both lines switch on the same clock edge with little skew.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) intrst <= 1'b1;
    else        intrst <= !hold[HOLD_CYCLES-2];
  end

  assign intrst_n = hold[HOLD_CYCLES-1];

  // DECISION CLEAR
  // The comparator's decision at the edge that releases INTRST is taken on a
  // reset second integrator, so its sign is arbitrary. dclear_n holds the
  // latch at -1 through that edge and rises at the next rising edge, a few ns
  // before the comparator clock, so it never races an evaluation.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) dclear_n <= 1'b0;
    else        dclear_n <= intrst_n;
  end

  // BITSTREAM REGISTER
  // Clear from the synchronised reset, so that release comes half a cycle
  // before the falling edge that clocks this flop.
  always_ff @(negedge clk or negedge released) begin
    if (!released) bs <= 1'b0;
    else           bs <= d;
  end

endmodule
