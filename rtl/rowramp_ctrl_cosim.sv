// ============================================================================
// rowramp_ctrl_cosim.sv: rowramp_ctrl seen by d_cosim through two vectors
// ============================================================================
// vlnggen reorders ports, so d_cosim sees the controller through one vector
// each way. Its bit shifts are int-wide, so the output vector is kept within
// 32 bits and the four channel codes leave one at a time through code_sel.
// Bit order, most significant first, is the node order of the d_cosim
// instance in spice/rowramp_ctrl_cosim.spice.

module rowramp_ctrl_cosim (
  input  logic [21:0] din,
  output logic [29:0] dout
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
    .samp       (dout[29]),
    .az         (dout[28]),
    .sel        (dout[27]),
    .ramp_reset (dout[26]),
    .steer      (dout[25]),
    .half       (dout[24]),
    .trim       (dout[23:17]),
    .busy       (dout[16]),
    .cal_done   (dout[15]),
    .cal_fault  (dout[14]),
    .cal_code   (dout[13:7]),
    .code0      (code[0]),
    .code1      (code[1]),
    .code2      (code[2]),
    .code3      (code[3])
  );

  assign dout[6:0] = code[code_sel];

endmodule
