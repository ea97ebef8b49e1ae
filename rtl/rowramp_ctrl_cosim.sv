// ============================================================================
// rowramp_ctrl_cosim.sv: rowramp_ctrl with one input and one output vector
// ============================================================================
// vlnggen reorders ports, so d_cosim sees the controller through one vector
// each way. Bit order, most significant first, is the node order of the
// d_cosim instance in spice/rowramp_ctrl_cosim.spice.

module rowramp_ctrl_cosim (
  input  logic [18:0] din,
  output logic [50:0] dout
);

  rowramp_ctrl ctrl (
    .clk        (din[18]),
    .rst_n      (din[17]),
    .start      (din[16]),
    .trim_load  (din[15]),
    .trim_in    (din[14:8]),
    .delay_load (din[7]),
    .delay_in   (din[6:5]),
    .trip       (din[4:0]),
    .samp       (dout[50]),
    .az         (dout[49]),
    .sel        (dout[48]),
    .ramp_reset (dout[47]),
    .steer      (dout[46]),
    .half       (dout[45]),
    .trim       (dout[44:38]),
    .busy       (dout[37]),
    .cal_done   (dout[36]),
    .cal_fault  (dout[35]),
    .cal_code   (dout[34:28]),
    .code0      (dout[27:21]),
    .code1      (dout[20:14]),
    .code2      (dout[13:7]),
    .code3      (dout[6:0])
  );

endmodule
