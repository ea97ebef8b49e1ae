// ============================================================================
// trip_latch.sv: one channel's capture of the Gray count
// ============================================================================

module trip_latch (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       fall_reset_n,
  input  logic       trip,
  input  logic       armed,
  input  logic       freeze_rise,
  input  logic       freeze_fall,
  input  logic       take_early,
  input  logic       take_code,
  input  logic [6:0] count_rise,
  input  logic [6:0] count_fall,
  output logic [6:0] code,
  output logic [6:0] shown
);

  logic       hit;
  logic [6:0] captured_rise;
  logic [6:0] captured_fall;
  logic       early;
  logic       held_early;
  logic       held_hit;
  logic [6:0] held_rise;
  logic [6:0] held_fall;
  logic       read_hit;
  logic [6:0] read_gray;
  logic [6:0] binary;
  logic [6:0] held_gray;
  logic [6:0] held_binary;

  // --------------------------------------------------------------------------
  // Capture on the trip edge
  // --------------------------------------------------------------------------
  // The comparator clocks its own latch. Once frozen, a trip can no longer
  // set hit, so it reads 127. Only hit races the freeze, which keeps every
  // captured bit on a clean enable, so a trip at the freeze reads 126 or 127.
  // The captured count has no clear, because it is read only with hit set.
  always_ff @(posedge trip or negedge armed) begin
    if (!armed)    hit <= 1'b0;
    else if (!hit) hit <= !(freeze_rise || freeze_fall);
  end

  always_ff @(posedge trip) begin
    if (!hit) begin
      captured_rise <= count_rise;
      captured_fall <= count_fall;
    end
  end

  // A trip that is already high, or that rises while armed releases the
  // latch, gives no clean edge. The level is sampled on the rising edge
  // after arming and reads as code 0 when the latch saw no edge.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)        early <= 1'b0;
    else if (take_early) early <= trip;
  end

  // --------------------------------------------------------------------------
  // Hold and read
  // --------------------------------------------------------------------------
  // raw contents on the hold edge; a latch that has held nothing since
  // reset shows 0
  always_ff @(negedge clk or negedge fall_reset_n) begin
    if (!fall_reset_n) begin
      held_early <= 1'b1;
      held_hit   <= 1'b0;
      held_rise  <= '0;
      held_fall  <= '0;
    end else if (take_code) begin
      held_early <= early;
      held_hit   <= hit;
      held_rise  <= captured_rise;
      held_fall  <= captured_fall;
    end
  end

  // One domain's half is always 0, so the two halves are merged by an OR.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      read_hit  <= 1'b0;
      read_gray <= '0;
    end else begin
      read_hit  <= held_hit;
      read_gray <= held_rise | held_fall;
    end
  end

  for (genvar i = 0; i < 7; i++) begin : g_binary
    assign binary[i] = ^read_gray[6:i];
  end

  assign code = read_hit ? binary : early ? 7'd0 : 7'd127;

  // The code pins show the held contents, decoded without a register, so
  // a full-scale code is at the pins 327.5 ns after the steering edge and
  // the conversion ends within 330 ns.
  assign held_gray = held_rise | held_fall;

  for (genvar i = 0; i < 7; i++) begin : g_held_binary
    assign held_binary[i] = ^held_gray[6:i];
  end

  assign shown = held_hit ? held_binary : held_early ? 7'd0 : 7'd127;

endmodule
