// ============================================================================
// model_bench.sv: start-up search and code density on the model
// ============================================================================
`timescale 1ns / 1fs

module model_bench #(
  parameter real SLOPE_UNIT     = 14.5,
  parameter real BASE_UNITS     = 96.0,
  parameter real HALF_UNITS     = 0.5,
  parameter real RAMP_LAG       = 3.0,
  parameter real RESET_LEVEL    = 0.45,
  parameter real GAIN_G         = 0.9,
  parameter real OFFSET         = 0.0,
  parameter real DECISION_DELAY = 1.0,
  parameter real BIAS_GOOD_NS   = 0.0   // bias_good rise after the supply ramp starts
);

  localparam real HALF_PERIOD   = 2.5;      // ns
  localparam real LSB           = 6.25e-3;  // V
  localparam real VBOT          = 0.45;
  localparam real VCAL          = VBOT + 0.7;
  localparam int  SEARCH_CYCLES = 3000;
  localparam int  CONVERT_LIMIT = 200;
  localparam int  STEPS_PER_LSB = 8;        // a channel's input step is 1/8 LSB
  localparam real FIRST_INPUT   = -1.0;     // LSB
  localparam real LAST_INPUT    = 128.5;
  localparam int  LAST_DELAY    = 2;        // count delays 1 to LAST_DELAY

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       bias_good = 1'b0;
  logic       start = 1'b0;
  logic       trim_load = 1'b0;
  logic [6:0] trim_in = '0;
  logic       delay_load = 1'b0;
  logic [1:0] delay_in = '0;
  real        vin0 = VBOT;
  real        vin1 = VBOT;
  real        vin2 = VBOT;
  real        vin3 = VBOT;

  logic       samp, az, sel, ramp_reset, steer, half;
  logic [6:0] trim, cal_code, code0, code1, code2, code3;
  logic       busy, cal_done, cal_fault, bias_lost;
  wire  [4:0] trip;
  real        ramp;

  always #(HALF_PERIOD) clk = ~clk;

  // Time 0 is the start of the supply ramp and reset is released 20 ns
  // later, so the wait for the bias counts in full.
  initial #(BIAS_GOOD_NS) bias_good = 1'b1;

  rowramp_model #(
    .SLOPE_UNIT     (SLOPE_UNIT),
    .BASE_UNITS     (BASE_UNITS),
    .HALF_UNITS     (HALF_UNITS),
    .RAMP_LAG       (RAMP_LAG),
    .RESET_LEVEL    (RESET_LEVEL),
    .GAIN_G         (GAIN_G),
    .OFFSET         (OFFSET),
    .DECISION_DELAY (DECISION_DELAY)
  ) dut (
    .clk(clk), .rst_n(rst_n), .bias_good(bias_good), .start(start), .trim_load(trim_load), .trim_in(trim_in),
    .delay_load(delay_load), .delay_in(delay_in),
    .vin0(vin0), .vin1(vin1), .vin2(vin2), .vin3(vin3), .vcal(VCAL), .vbot(VBOT),
    .samp(samp), .az(az), .sel(sel), .ramp_reset(ramp_reset), .steer(steer), .half(half),
    .trim(trim), .busy(busy), .cal_done(cal_done), .cal_fault(cal_fault), .bias_lost(bias_lost),
    .cal_code(cal_code),
    .code0(code0), .code1(code1), .code2(code2), .code3(code3), .trip(trip), .ramp(ramp)
  );

  // --------------------------------------------------------------------------
  // Trial log
  // --------------------------------------------------------------------------
  // cal_code takes the calibration channel's code one cycle after the ramp
  // ends, so it is read two cycles after steer falls.
  logic [6:0] trial_trim;
  logic       trial_half;
  logic       searching = 1'b0;

  always @(posedge steer) begin
    trial_trim = trim;
    trial_half = half;
  end

  always @(negedge steer) begin
    #(4 * HALF_PERIOD + 0.1);
    if (searching)
      $display("conversion, trim %07b half %0d: calibration code %0d", trial_trim, trial_half, cal_code);
  end

  // --------------------------------------------------------------------------
  // Runs
  // --------------------------------------------------------------------------
  real    released;
  integer transfer;
  string  transfer_path;
  int     count;
  real    input_lsb;

  task automatic convert(output logic finished);
    finished = 1'b0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    for (int cycle = 0; cycle < CONVERT_LIMIT && !finished; cycle++) begin
      @(posedge clk);
      if (!busy) finished = 1'b1;
    end
  endtask

  // delay_in 0 starts the count one half-period after the steering edge, 1 two
  task automatic load_delay(input int delay);
    @(negedge clk) begin
      delay_in   = 2'(delay - 1);
      delay_load = 1'b1;
    end
    repeat (6) @(negedge clk);
    delay_load = 1'b0;
    repeat (6) @(negedge clk);
  endtask

  initial begin
    logic finished;

    #(20.0);
    @(negedge clk) rst_n = 1'b1;
    released  = $realtime;
    searching = 1'b1;

    // start-up search
    for (int cycle = 0; cycle < SEARCH_CYCLES && !cal_done; cycle++) @(posedge clk);
    if (!cal_done) begin
      $display("model_error = cal_done not set %0d cycles after reset", SEARCH_CYCLES);
      $finish;
    end
    searching = 1'b0;
    $display("calibration_us = %.4f", ($realtime - released) * 1.0e-3);
    $display("model_trim = %0d", trim);
    $display("model_reference_code = %0d", cal_code);
    $display("model_cal_fault = %0d", cal_fault);
    for (int cycle = 0; cycle < CONVERT_LIMIT && busy; cycle++) @(posedge clk);

    // the held pattern of the whole-circuit benches, at code centres
    vin0 = VBOT + LSB * 1.5;
    vin1 = VBOT + LSB * 40.5;
    vin2 = VBOT + LSB * 85.5;
    vin3 = VBOT + LSB * 124.5;
    convert(finished);
    if (!finished) begin
      $display("model_error = the pattern conversion did not finish");
      $finish;
    end
    $display("model_pattern = %0d %0d %0d %0d", code0, code1, code2, code3);

    // code density at every count delay: a slow ramp across the span, the
    // channels a quarter step apart
    if ($value$plusargs("transfer=%s", transfer_path)) begin
      for (int delay = 1; delay <= LAST_DELAY; delay++) begin
        load_delay(delay);
        transfer = $fopen($sformatf("%s_delay%0d.csv", transfer_path, delay), "w");
        if (transfer == 0) begin
          $display("model_error = cannot write %s_delay%0d.csv", transfer_path, delay);
          $finish;
        end
        $fdisplay(transfer, "input_lsb,code");
        count = 0;
        for (real base = FIRST_INPUT; base <= LAST_INPUT; base += 1.0 / STEPS_PER_LSB) begin
          vin0 = VBOT + LSB * base;
          vin1 = VBOT + LSB * (base + 0.25 / STEPS_PER_LSB);
          vin2 = VBOT + LSB * (base + 0.50 / STEPS_PER_LSB);
          vin3 = VBOT + LSB * (base + 0.75 / STEPS_PER_LSB);
          convert(finished);
          if (!finished) begin
            $display("model_error = conversion %0d at delay %0d did not finish", count, delay);
            $finish;
          end
          $fdisplay(transfer, "%.6f,%0d", base, code0);
          $fdisplay(transfer, "%.6f,%0d", base + 0.25 / STEPS_PER_LSB, code1);
          $fdisplay(transfer, "%.6f,%0d", base + 0.50 / STEPS_PER_LSB, code2);
          $fdisplay(transfer, "%.6f,%0d", base + 0.75 / STEPS_PER_LSB, code3);
          count++;
        end
        $fclose(transfer);
        $display("density_conversions = %0d at delay %0d", count, delay);
      end
    end

    $display("model_done = 1");
    $finish;
  end

endmodule
