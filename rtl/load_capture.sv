// ============================================================================
// load_capture.sv: synchronised load pin with its data word
// ============================================================================

module load_capture #(
  parameter int WIDTH = 7
) (
  input  logic             clk,
  input  logic             reset_n,
  input  logic             load,
  input  logic [WIDTH-1:0] data,
  input  logic             accept,
  output logic             request,
  output logic [WIDTH-1:0] value
);

  // --------------------------------------------------------------------------
  // Synchroniser
  // --------------------------------------------------------------------------
  // The data word runs through two flops in step with the load, so the word
  // taken is the one present at the first rising edge that samples the load
  // high. Those data flops may go metastable while the data changes, but the
  // pin rule keeps the data still from before the load rises, so the copy
  // that travels with the load is clean.
  logic             load_meta, load_sync, load_prev;
  logic [WIDTH-1:0] data_meta, data_sync;
  logic             seen;
  logic             pending;
  logic [WIDTH-1:0] held;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      load_meta <= 1'b0;
      load_sync <= 1'b0;
      load_prev <= 1'b0;
      data_meta <= '0;
      data_sync <= '0;
    end else begin
      load_meta <= load;
      load_sync <= load_meta;
      load_prev <= load_sync;
      data_meta <= data;
      data_sync <= data_meta;
    end
  end

  assign seen = load_sync && !load_prev;

  // --------------------------------------------------------------------------
  // Held request
  // --------------------------------------------------------------------------
  // A load that cannot be served at once is held until accept. A newer load
  // replaces the held word.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      pending <= 1'b0;
      held    <= '0;
    end else if (seen) begin
      pending <= !accept;
      held    <= data_sync;
    end else if (accept) begin
      pending <= 1'b0;
    end
  end

  assign request = seen || pending;
  assign value   = seen ? data_sync : held;

endmodule
