// ============================================================================
// rowramp_model.sv: real-number model of the converter
// ============================================================================
`timescale 1ns / 1fs

// ----------------------------------------------------------------------------
// Reference and trim DAC
// ----------------------------------------------------------------------------
// slope = slope_unit (base_units + trim + half x half_units), lower by
// bias_loss while the reference reports its bias lost
module trim_dac_model #(
  parameter real SLOPE_UNIT = 14.5,   // mV/us, ramp slope of one DAC unit
  parameter real BASE_UNITS = 96.0,   // units always on
  parameter real HALF_UNITS = 0.5,    // half-unit cell
  parameter real BIAS_LOSS  = 0.05    // fraction, with bias_good low
) (
  input  logic [6:0] trim,
  input  logic       half,
  input  logic       bias_good,
  output real        slope            // V/ns
);

  always @* slope = SLOPE_UNIT * 1.0e-6 * (BASE_UNITS + real'(trim) + (half ? HALF_UNITS : 0.0))
                    * (bias_good === 1'b1 ? 1.0 : 1.0 - BIAS_LOSS);

endmodule

// ----------------------------------------------------------------------------
// Ramp integrator
// ----------------------------------------------------------------------------
// V_ramp(t) = reset_level + rise_base + rate (t - base_time) once the lag
// has passed. The rate follows the DAC's slope, and each change of slope
// moves the base to that time and counts revision up. running rises after
// the base and rate are set, so that the channels read both.
module ramp_integrator_model #(
  parameter real RAMP_LAG    = 3.0,   // ns, steering edge to ramp start
  parameter real RESET_LEVEL = 0.45,  // V, held start level
  parameter real TRACE_STEP  = 1.0    // ns, step of the traced ramp
) (
  input  logic steer,
  input  logic ramp_reset,
  input  real  slope,
  output real  start_time,            // ns
  output real  base_time,             // ns
  output real  rise_base,             // V
  output real  rate,                  // V/ns
  output int   revision,
  output logic running,
  output real  ramp
);

  initial begin
    running  = 1'b0;
    rate     = 0.0;
    revision = 0;
    ramp     = RESET_LEVEL;
  end

  always @(posedge steer) begin
    start_time = $realtime + RAMP_LAG;
    base_time  = start_time;
    rise_base  = 0.0;
    rate       = slope;
    running    = 1'b1;
  end

  always @(slope) begin
    if (running) begin
      if ($realtime > base_time) begin
        rise_base = rise_base + rate * ($realtime - base_time);
        base_time = $realtime;
      end
      rate     = slope;
      revision = revision + 1;
    end
  end

  always @(posedge ramp_reset) begin
    running = 1'b0;
    rate    = 0.0;
    ramp    = RESET_LEVEL;
  end

  // traced ramp, for plots only
  always @(posedge running) begin : trace
    while (running) begin
      ramp = RESET_LEVEL + rise_base + rate * (($realtime > base_time) ? $realtime - base_time : 0.0);
      #(TRACE_STEP);
    end
  end

endmodule

// ----------------------------------------------------------------------------
// Channel
// ----------------------------------------------------------------------------
// C_s holds vin - vbot when the sample gates open, and node P steps the
// preamp input by gain_g times that at select. The channel trips
// decision_delay after the ramp has risen by the step plus its offset. A
// channel whose step is below its offset trips at select, before the count.
module channel_model #(
  parameter real GAIN_G         = 0.9,  // charge-sharing gain
  parameter real OFFSET         = 0.0,  // mV, referred to the ramp
  parameter real DECISION_DELAY = 1.0   // ns, ramp crossing to trip
) (
  input  real  vin,
  input  real  vbot,
  input  logic samp,
  input  logic sel,
  input  logic ramp_reset,
  input  logic running,
  input  real  base_time,
  input  real  rise_base,
  input  real  rate,
  input  int   revision,
  output logic trip
);

  real held;                            // V on C_s
  real rise;                            // V of ramp that trips the channel

  initial begin
    trip = 1'b0;
    held = 0.0;
    rise = 0.0;
  end

  always @(negedge samp) held = vin - vbot;

  always @(posedge sel) begin : below_span
    rise = GAIN_G * held + OFFSET * 1.0e-3;
    if (rise <= 0.0) begin
      #(DECISION_DELAY);
      trip = 1'b1;
    end
  end

  // A change of slope before the crossing ends the wait, and the crossing
  // is found again from the new base.
  bit crossed;

  always @(posedge running) begin : decide
    if (rise > 0.0 && rate > 0.0) begin
      crossed = 1'b0;
      while (!crossed) begin
        begin : to_crossing
          #(base_time - $realtime + (rise - rise_base) / rate);
          crossed = 1'b1;
        end
      end
      #(DECISION_DELAY);
      trip = 1'b1;
    end
  end

  always @(revision) if (!crossed) disable decide.to_crossing;

  always @(posedge ramp_reset) begin
    disable below_span;
    disable decide;
    trip = 1'b0;
  end

endmodule

// ----------------------------------------------------------------------------
// Converter
// ----------------------------------------------------------------------------
module rowramp_model #(
  parameter real SLOPE_UNIT     = 14.5,
  parameter real BASE_UNITS     = 96.0,
  parameter real HALF_UNITS     = 0.5,
  parameter real RAMP_LAG       = 3.0,
  parameter real RESET_LEVEL    = 0.45,
  parameter real GAIN_G         = 0.9,
  parameter real OFFSET         = 0.0,
  parameter real DECISION_DELAY = 1.0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bias_good,
  input  logic       start,
  input  logic       trim_load,
  input  logic [6:0] trim_in,
  input  logic       delay_load,
  input  logic [1:0] delay_in,
  input  real        vin0,
  input  real        vin1,
  input  real        vin2,
  input  real        vin3,
  input  real        vcal,
  input  real        vbot,
  output logic       samp,
  output logic       az,
  output logic       sel,
  output logic       ramp_reset,
  output logic       steer,
  output logic       half,
  output logic [6:0] trim,
  output logic       busy,
  output logic       cal_done,
  output logic       cal_fault,
  output logic       bias_lost,
  output logic [6:0] cal_code,
  output logic [6:0] code0,
  output logic [6:0] code1,
  output logic [6:0] code2,
  output logic [6:0] code3,
  output wire  [4:0] trip,
  output real        ramp
);

  real  slope;
  real  start_time;
  real  base_time;
  real  rise_base;
  real  rate;
  int   revision;
  logic running;

  rowramp_ctrl ctrl (
    .clk        (clk),
    .rst_n      (rst_n),
    .bias_good  (bias_good),
    .start      (start),
    .trim_load  (trim_load),
    .trim_in    (trim_in),
    .delay_load (delay_load),
    .delay_in   (delay_in),
    .trip       (trip),
    .samp       (samp),
    .az         (az),
    .sel        (sel),
    .ramp_reset (ramp_reset),
    .steer      (steer),
    .half       (half),
    .trim       (trim),
    .busy       (busy),
    .cal_done   (cal_done),
    .cal_fault  (cal_fault),
    .bias_lost  (bias_lost),
    .cal_code   (cal_code),
    .code0      (code0),
    .code1      (code1),
    .code2      (code2),
    .code3      (code3)
  );

  trim_dac_model #(
    .SLOPE_UNIT (SLOPE_UNIT),
    .BASE_UNITS (BASE_UNITS),
    .HALF_UNITS (HALF_UNITS)
  ) dac (
    .trim      (trim),
    .half      (half),
    .bias_good (bias_good),
    .slope     (slope)
  );

  ramp_integrator_model #(
    .RAMP_LAG    (RAMP_LAG),
    .RESET_LEVEL (RESET_LEVEL)
  ) integrator (
    .steer      (steer),
    .ramp_reset (ramp_reset),
    .slope      (slope),
    .start_time (start_time),
    .base_time  (base_time),
    .rise_base  (rise_base),
    .rate       (rate),
    .revision   (revision),
    .running    (running),
    .ramp       (ramp)
  );

  // channels 0 to 3, then the calibration channel
  real vin [5];

  always @* begin
    vin[0] = vin0;
    vin[1] = vin1;
    vin[2] = vin2;
    vin[3] = vin3;
    vin[4] = vcal;
  end

  for (genvar ch = 0; ch < 5; ch++) begin : g_channel
    channel_model #(
      .GAIN_G         (GAIN_G),
      .OFFSET         (OFFSET),
      .DECISION_DELAY (DECISION_DELAY)
    ) channel (
      .vin        (vin[ch]),
      .vbot       (vbot),
      .samp       (samp),
      .sel        (sel),
      .ramp_reset (ramp_reset),
      .running    (running),
      .base_time  (base_time),
      .rise_base  (rise_base),
      .rate       (rate),
      .revision   (revision),
      .trip       (trip[ch])
    );
  end

endmodule
