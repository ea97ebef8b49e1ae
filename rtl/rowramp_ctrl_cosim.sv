// ============================================================================
// rowramp_ctrl_cosim.sv: rowramp_ctrl seen by d_cosim through three vectors
// ============================================================================
// vlnggen's glue selects a bit with a shift of a 32-bit int, so no vector
// may pass 32 bits. The core controls and the readout leave through two
// output vectors, which leaves the readout room for the 8-bit codes and the
// sparse readout of the threshold mode. The four channel codes leave one
// at a time through code_sel.
//
// d_cosim lists the output vectors in the order of vlnggen's outputs.h,
// which follows the Verilated header and puts core ahead of readout (seen
// with Verilator 5.046). Within a vector the most significant bit comes
// first. The node order of the instance in spice/rowramp_ctrl_cosim.spice
// follows both.

module rowramp_ctrl_cosim (
  input  logic [21:0] din,
  output logic [12:0] core,
  output logic [17:0] readout
);

  logic [1:0] code_sel;
  logic [6:0] code [4];

  assign code_sel = din[20:19];

  rowramp_ctrl ctrl (
    .clk        (din[18]),
    .rst_n      (din[17]),
    .bias_good  (din[21]),
    .start      (din[16]),
    .trim_load  (din[15]),
    .trim_in    (din[14:8]),
    .delay_load (din[7]),
    .delay_in   (din[6:5]),
    .trip       (din[4:0]),
    .samp       (core[12]),
    .az         (core[11]),
    .sel        (core[10]),
    .ramp_reset (core[9]),
    .steer      (core[8]),
    .half       (core[7]),
    .trim       (core[6:0]),
    .busy       (readout[17]),
    .cal_done   (readout[16]),
    .cal_fault  (readout[15]),
    .bias_lost  (readout[14]),
    .cal_code   (readout[13:7]),
    .code0      (code[0]),
    .code1      (code[1]),
    .code2      (code[2]),
    .code3      (code[3])
  );

  assign readout[6:0] = code[code_sel];

endmodule
