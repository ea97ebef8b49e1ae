// ============================================================================
// trip_latch.sv: one channel's capture of the Gray count
// ============================================================================

module trip_latch (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trip,
  input  logic       armed,
  input  logic       arm_edge,
  input  logic [6:0] gray,
  output logic [6:0] code
);

  logic       hit;
  logic       early;
  logic [6:0] captured;
  logic [6:0] binary;

  // The comparator clocks its own latch. One already high when the latch
  // arms never gives a rising edge, so that level is sampled on the arming
  // clock edge and reads as code 0.
  always_ff @(posedge trip or negedge armed) begin
    if (!armed) begin
      hit      <= 1'b0;
      captured <= '0;
    end else if (!hit) begin
      hit      <= 1'b1;
      captured <= gray;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)        early <= 1'b0;
    else if (arm_edge) early <= trip;
  end

  for (genvar i = 0; i < 7; i++) begin : g_binary
    assign binary[i] = ^captured[6:i];
  end

  assign code = early ? 7'd0 : hit ? binary : 7'd127;

endmodule
