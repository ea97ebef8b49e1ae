// ============================================================================
// logic_bench.sv: self-checking controller bench around the model
// ============================================================================
`timescale 1ns / 1fs

// ----------------------------------------------------------------------------
// One converter with its drive, monitors and checks
// ----------------------------------------------------------------------------
module logic_unit #(
  parameter string LABEL          = "typical",
  parameter real   SLOPE_UNIT     = 14.5,
  parameter real   BASE_UNITS     = 96.0,
  parameter real   HALF_UNITS     = 0.5,
  parameter real   RAMP_LAG       = 3.0,
  parameter real   GAIN_G         = 0.9,
  parameter real   OFFSET         = 0.0,
  parameter real   DECISION_DELAY = 1.0
) (
  input logic clk
);

  localparam real HALF_PERIOD   = 2.5;      // ns
  localparam real LSB           = 6.25e-3;  // V
  localparam real VBOT          = 0.45;
  localparam real VCAL          = VBOT + 0.7;
  localparam int  TOP_CODE      = 127;
  localparam int  TARGET_CODE   = 112;
  localparam int  TRIALS        = 7;
  localparam int  WAIT_CYCLES   = 600;
  localparam int  STEER_HALVES  = 130;      // steer high 65 cycles, ramp_reset rises as it falls
  localparam int  WATCH_HALVES  = 134;
  localparam real EDGE_MARGIN   = 0.002;    // half-periods, trip to the nearest count edge
  localparam real SAMPLE_LAG    = 0.1;      // ns after a clock edge
  localparam int  RESET_EDGES   = 8;
  localparam int  RELEASE_EDGES = 40;
  localparam int  SEARCH_LIMIT  = 1500;     // cycles
  localparam int  CONVERT_LIMIT = 200;
  localparam int  RECORDS       = 64;

  // --------------------------------------------------------------------------
  // Converter
  // --------------------------------------------------------------------------
  logic       rst_n;
  logic       start      = 1'b0;
  logic       trim_load  = 1'b0;
  logic [6:0] trim_in    = '0;
  logic       delay_load = 1'b0;
  logic [1:0] delay_in   = '0;
  real        vin [4]    = '{VBOT, VBOT, VBOT, VBOT};

  logic       samp, az, sel, ramp_reset, steer, half;
  logic [6:0] trim, cal_code, code0, code1, code2, code3;
  logic       busy, cal_done, cal_fault;
  wire  [4:0] trip;
  real        ramp;

  rowramp_model #(
    .SLOPE_UNIT     (SLOPE_UNIT),
    .BASE_UNITS     (BASE_UNITS),
    .HALF_UNITS     (HALF_UNITS),
    .RAMP_LAG       (RAMP_LAG),
    .GAIN_G         (GAIN_G),
    .OFFSET         (OFFSET),
    .DECISION_DELAY (DECISION_DELAY)
  ) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .trim_load(trim_load), .trim_in(trim_in),
    .delay_load(delay_load), .delay_in(delay_in),
    .vin0(vin[0]), .vin1(vin[1]), .vin2(vin[2]), .vin3(vin[3]), .vcal(VCAL), .vbot(VBOT),
    .samp(samp), .az(az), .sel(sel), .ramp_reset(ramp_reset), .steer(steer), .half(half),
    .trim(trim), .busy(busy), .cal_done(cal_done), .cal_fault(cal_fault), .cal_code(cal_code),
    .code0(code0), .code1(code1), .code2(code2), .code3(code3), .trip(trip), .ramp(ramp)
  );

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  int checks [1:5] = '{0, 0, 0, 0, 0};
  int failed [1:5] = '{0, 0, 0, 0, 0};
  int unknown_outputs = 0;

  task automatic check(input int case_number, input bit passed, input string text);
    checks[case_number]++;
    if (!passed) begin
      failed[case_number]++;
      $display("FAIL %s, case %0d: %s", LABEL, case_number, text);
    end
  endtask

  function automatic int count_unknown();
    logic [50:0] outputs;
    int          count = 0;
    outputs = {code0, code1, code2, code3, cal_code, trim, cal_done, cal_fault, busy,
               samp, az, sel, ramp_reset, steer, half};
    for (int i = 0; i < 51; i++) if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  function automatic logic [6:0] gray_of(input int n);
    return 7'(n) ^ (7'(n) >> 1);
  endfunction

  // --------------------------------------------------------------------------
  // Expected codes from the model's equation
  // --------------------------------------------------------------------------
  // Trip in half-periods after the steering clock edge, or -1 for a channel
  // that trips at select.
  function automatic real trip_at(input real above_vbot, input int trim_code, input bit half_on);
    real units, rise, slope_v_per_ns;
    units          = BASE_UNITS + trim_code + (half_on ? HALF_UNITS : 0.0);
    slope_v_per_ns = SLOPE_UNIT * units * 1.0e-6;
    rise           = GAIN_G * above_vbot + OFFSET * 1.0e-3;
    if (rise <= 0.0) return -1.0;
    return (RAMP_LAG + DECISION_DELAY + rise / slope_v_per_ns) / HALF_PERIOD;
  endfunction

  function automatic int code_at(input real at, input int delay);
    int n;
    if (at < 0.0) return 0;
    if (at >= STEER_HALVES) return TOP_CODE;
    n = int'($floor(at)) - delay;
    return n < 0 ? 0 : n > TOP_CODE ? TOP_CODE : n;
  endfunction

  function automatic int expected_code(input real above_vbot, input int trim_code, input bit half_on,
                                       input int delay);
    return code_at(trip_at(above_vbot, trim_code, half_on), delay);
  endfunction

  // input above vbot that trips at a given half-period
  function automatic real input_for(input real at, input int trim_code, input bit half_on);
    real units;
    units = BASE_UNITS + trim_code + (half_on ? HALF_UNITS : 0.0);
    return ((at * HALF_PERIOD - RAMP_LAG - DECISION_DELAY) * SLOPE_UNIT * units * 1.0e-6
            - OFFSET * 1.0e-3) / GAIN_G;
  endfunction

  function automatic bit clear_of_edges(input real at);
    real fraction;
    if (at < 0.0) return 1'b1;
    fraction = at - $floor(at);
    return fraction > EDGE_MARGIN && fraction < 1.0 - EDGE_MARGIN
           && (at - STEER_HALVES > EDGE_MARGIN || STEER_HALVES - at > EDGE_MARGIN);
  endfunction

  // --------------------------------------------------------------------------
  // Search plan
  // --------------------------------------------------------------------------
  int plan_trim [TRIALS];
  int plan_code [TRIALS];
  int plan_final;
  int plan_verify;

  task automatic plan_search(input int delay);
    int  trial = 64;
    int  kept;
    real at;
    for (int step = 0; step < TRIALS; step++) begin
      at              = trip_at(VCAL - VBOT, trial, 1'b0);
      plan_trim[step] = trial;
      plan_code[step] = code_at(at, delay);
      check(3, clear_of_edges(at), $sformatf("trial at trim %0d trips %.4f half-periods after steer, too near a count edge", trial, at));
      kept  = plan_code[step] < TARGET_CODE ? trial & ~(1 << (6 - step)) : trial;
      trial = step == TRIALS - 1 ? kept : kept | (1 << (5 - step));
    end
    plan_final  = trial;
    at          = trip_at(VCAL - VBOT, plan_final, 1'b1);
    plan_verify = code_at(at, delay);
    check(3, clear_of_edges(at), $sformatf("verify at trim %0d trips %.4f half-periods after steer, too near a count edge", plan_final, at));
  endtask

  // --------------------------------------------------------------------------
  // Steering edge monitor
  // --------------------------------------------------------------------------
  // Every conversion since reset is recorded. The half-unit cell must be off
  // for the search trials and on at every other steering edge.
  int  conversions  = 0;
  int  trials_left  = TRIALS;
  int  expect_delay = 2;
  real released;
  real first_steer;
  int  record_trim [RECORDS];
  int  record_code [RECORDS];

  always @(posedge steer) begin
    if (rst_n === 1'b1 && conversions < RECORDS) begin
      if (conversions == 0) first_steer = $realtime;
      record_trim[conversions] = trim;
      check(4, half === (trials_left > 0 ? 1'b0 : 1'b1),
            $sformatf("half %b at the steering edge of conversion %0d after reset (trim %0d), expected %0d",
                      half, conversions + 1, trim, trials_left > 0 ? 0 : 1));
      if (trials_left > 0) trials_left--;
    end
  end

  always @(negedge steer) begin
    #(SAMPLE_LAG);
    if (rst_n === 1'b1 && conversions < RECORDS) begin
      record_code[conversions] = cal_code;
      conversions++;
    end
  end

  // --------------------------------------------------------------------------
  // Gray count monitor
  // --------------------------------------------------------------------------
  // The count is read just after every clock edge from the steering edge on,
  // against the bench's own count_delay. A reset during the ramp drops the
  // conversion.
  always @(posedge steer) begin : watch_count
    logic [6:0] previous, present, expected, change;
    int         delay, wrong, first_wrong, jumps, first_jump, steps;
    bit         counting, allowed;
    logic [6:0] wrong_seen, wrong_expected, jump_from, jump_to;
    bit         dropped;
    if (rst_n === 1'b1) begin
      delay   = expect_delay;
      wrong   = 0;
      jumps   = 0;
      dropped = 1'b0;
      #(SAMPLE_LAG);
      previous = dut.ctrl.gray;
      for (int halves = 0; halves <= WATCH_HALVES && !dropped; halves++) begin
        if (halves > 0) begin
          @(clk);
          #(SAMPLE_LAG);
        end
        if (rst_n !== 1'b1) begin
          dropped = 1'b1;
        end else begin
          present = dut.ctrl.gray;
          if (halves <= STEER_HALVES || halves > STEER_HALVES + 1) begin
            expected = (halves <= delay || halves > STEER_HALVES) ? 7'd0
                     : gray_of(halves - delay > TOP_CODE ? TOP_CODE : halves - delay);
            if (present !== expected) begin
              if (wrong == 0) begin
                first_wrong    = halves;
                wrong_seen     = present;
                wrong_expected = expected;
              end
              wrong++;
            end
          end
          if (halves > 0) begin
            change   = present ^ previous;
            steps    = $countones(change);
            counting = halves > delay && halves - delay <= TOP_CODE && halves <= STEER_HALVES;
            if (halves > STEER_HALVES) allowed = steps <= 1;
            else if (counting)         allowed = steps == 1;
            else                       allowed = steps == 0;
            if (!allowed) begin
              if (jumps == 0) begin
                first_jump = halves;
                jump_from  = previous;
                jump_to    = present;
              end
              jumps++;
            end
          end
          previous = present;
        end
      end
      if (!dropped) begin
        check(1, wrong == 0,
              $sformatf("count_delay %0d: count read %07b at half-period %0d after the steering edge, expected %07b (%0d half-periods wrong)",
                        delay, wrong_seen, first_wrong, wrong_expected, wrong));
        check(1, jumps == 0,
              $sformatf("count_delay %0d: %07b to %07b at half-period %0d, expected one bit on each counting edge and none elsewhere (%0d edges wrong)",
                        delay, jump_from, jump_to, first_jump, jumps));
      end
    end
  end

  // --------------------------------------------------------------------------
  // Drive
  // --------------------------------------------------------------------------
  task automatic reset_outputs_known(input int edges);
    for (int edge_number = 0; edge_number < edges; edge_number++) begin
      @(clk);
      #(SAMPLE_LAG);
      unknown_outputs += count_unknown();
    end
  endtask

  // Reset is asserted between clock edges and released on a falling edge.
  // trials is the number of search trials expected after the release.
  task automatic assert_reset();
    #(0.7);
    rst_n = 1'b0;
    #(SAMPLE_LAG);
    unknown_outputs += count_unknown();
  endtask

  task automatic release_reset(input int trials);
    reset_outputs_known(RESET_EDGES);
    @(negedge clk);
    conversions  = 0;
    trials_left  = trials;
    expect_delay = 2;
    released     = $realtime;
    rst_n        = 1'b1;
    reset_outputs_known(RELEASE_EDGES);
  endtask

  task automatic reset_and_release(input int trials);
    assert_reset();
    release_reset(trials);
  endtask

  task automatic wait_ready(input int limit, output bit ready);
    ready = 1'b0;
    for (int cycle = 0; cycle < limit && !ready; cycle++) begin
      @(posedge clk);
      #(SAMPLE_LAG);
      ready = cal_done === 1'b1 && busy === 1'b0;
    end
  endtask

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic convert(input int case_number, input string what);
    bit ready;
    pulse_start();
    wait_ready(CONVERT_LIMIT, ready);
    check(case_number, ready, $sformatf("%s: busy still high %0d cycles after start", what, CONVERT_LIMIT));
  endtask

  task automatic load_delay(input int delay);
    @(negedge clk);
    delay_in   = 2'(delay - 1);
    delay_load = 1'b1;
    @(negedge clk) delay_load = 1'b0;
    expect_delay = delay;
  endtask

  task automatic check_delay_register(input int expected, input string what);
    check(1, dut.ctrl.count_delay === 3'(expected),
          $sformatf("%s: count_delay %0d, expected %0d", what, dut.ctrl.count_delay, expected));
  endtask

  task automatic set_inputs(input real a, input real b, input real c, input real d);
    vin[0] = VBOT + a;
    vin[1] = VBOT + b;
    vin[2] = VBOT + c;
    vin[3] = VBOT + d;
  endtask

  task automatic check_codes(input int case_number, input int trim_code, input string what);
    logic [6:0] seen [4];
    int         expected;
    seen = '{code0, code1, code2, code3};
    for (int channel = 0; channel < 4; channel++) begin
      expected = expected_code(vin[channel] - VBOT, trim_code, 1'b1, expect_delay);
      check(case_number, seen[channel] === 7'(expected),
            $sformatf("%s, channel %0d at %.3f LSB: code %0d, expected %0d", what, channel,
                      (vin[channel] - VBOT) / LSB, seen[channel], expected));
    end
  endtask

  // The search from reset against the bench's own search on the equation.
  task automatic check_search(input string what);
    bit ready;
    bit fault;
    int steps;
    plan_search(2);
    wait_ready(SEARCH_LIMIT, ready);
    check(3, ready, $sformatf("%s: cal_done not set %0d cycles after reset", what, SEARCH_LIMIT));
    check(3, conversions == TRIALS + 1,
          $sformatf("%s: %0d conversions up to cal_done, expected %0d trials and a verify", what, conversions, TRIALS + 1));
    steps = conversions < TRIALS ? conversions : TRIALS;
    for (int step = 0; step < steps; step++) begin
      check(3, record_trim[step] == plan_trim[step],
            $sformatf("%s: trial %0d at trim %0d, expected %0d", what, step + 1, record_trim[step], plan_trim[step]));
      check(3, record_code[step] == plan_code[step],
            $sformatf("%s: trial %0d at trim %0d read %0d, expected %0d", what, step + 1, record_trim[step],
                      record_code[step], plan_code[step]));
    end
    check(3, first_steer - released >= WAIT_CYCLES * 2 * HALF_PERIOD,
          $sformatf("%s: first steering edge %.1f ns after reset, expected the %0d-cycle wait first", what,
                    first_steer - released, WAIT_CYCLES));
    fault = plan_final == 0 || plan_final == TOP_CODE;
    check(3, trim === 7'(plan_final), $sformatf("%s: trim %0d, expected %0d", what, trim, plan_final));
    check(3, cal_code === 7'(plan_verify), $sformatf("%s: cal_code %0d, expected %0d", what, cal_code, plan_verify));
    check(3, cal_fault === fault, $sformatf("%s: cal_fault %b, expected %b", what, cal_fault, fault));
  endtask

  // trim_load raised while idle; the verify conversion reads the reference
  task automatic load_trim(input int case_number, input int value, input string what);
    bit ready;
    @(negedge clk);
    trim_in   = 7'(value);
    trim_load = 1'b1;
    repeat (2) @(negedge clk);
    trim_load = 1'b0;
    wait_ready(CONVERT_LIMIT, ready);
    check(case_number, ready, $sformatf("%s: cal_done not set after the load", what));
    check(case_number, trim === 7'(value), $sformatf("%s: trim %0d, expected %0d", what, trim, value));
    check(case_number, cal_fault === 1'b0, $sformatf("%s: cal_fault %b after a load", what, cal_fault));
    check(case_number, cal_code === 7'(expected_code(VCAL - VBOT, value, 1'b1, expect_delay)),
          $sformatf("%s: verify read %0d, expected %0d", what, cal_code,
                    expected_code(VCAL - VBOT, value, 1'b1, expect_delay)));
  endtask

  // --------------------------------------------------------------------------
  // Conversions at chosen trip times
  // --------------------------------------------------------------------------
  // Targets are in codes after the count starts: n + 0.5 trips mid-way
  // through code n.
  task automatic convert_at(input int trim_code, input real a, input real b, input real c, input real d,
                            input string what);
    real targets [4];
    targets = '{a, b, c, d};
    for (int channel = 0; channel < 4; channel++)
      vin[channel] = VBOT + input_for(expect_delay + targets[channel], trim_code, 1'b1);
    convert(2, what);
    check_codes(2, trim_code, what);
  endtask

  task automatic convert_ends(input int trim_code, input string what);
    // below vbot, before the count leaves 0, mid code 1, above the span
    vin[0] = VBOT - 0.025;
    vin[1] = VBOT + input_for(expect_delay + 0.75, trim_code, 1'b1);
    vin[2] = VBOT + input_for(expect_delay + 1.5, trim_code, 1'b1);
    vin[3] = VBOT + 0.825;
    check(2, vin[1] > VBOT && trip_at(vin[1] - VBOT, trim_code, 1'b1) < expect_delay + 1,
          $sformatf("%s: no input trips after arming and before the count leaves 0", what));
    convert(2, what);
    check_codes(2, trim_code, what);
  endtask

  // --------------------------------------------------------------------------
  // Scenarios
  // --------------------------------------------------------------------------
  task automatic run_search();
    reset_and_release(TRIALS);
    check_search("search from reset");
  endtask

  // Count and codes at every count_delay, and loads while busy
  task automatic run_count();
    int loaded = 70;
    reset_and_release(TRIALS);
    check_delay_register(2, "after reset");

    // load during the start-up wait
    @(negedge clk);
    delay_in   = 2'd3;
    delay_load = 1'b1;
    @(negedge clk) delay_load = 1'b0;
    check(1, busy === 1'b1, "busy low during the start-up wait");
    check_delay_register(2, "delay_load while busy in the start-up wait");

    check_search("search from reset");
    load_trim(4, loaded, "trim_load after the search");

    for (int delay = 1; delay <= 4; delay++) begin
      load_delay(delay);
      check_delay_register(delay, "delay_load while idle");
      convert_ends(loaded, $sformatf("count_delay %0d, end codes", delay));
      convert_at(loaded, 40.5, 63.3, 64.7, 85.5, $sformatf("count_delay %0d, mid codes", delay));
      convert_at(loaded, 2.5, 100.5, 126.5, 127.5, $sformatf("count_delay %0d, top codes", delay));
    end

    // load during the ramp
    fork
      convert(1, "conversion with a load in the ramp");
      begin
        @(posedge steer);
        repeat (20) @(negedge clk);
        delay_in   = 2'd0;
        delay_load = 1'b1;
        @(negedge clk) delay_load = 1'b0;
      end
    join
    check_delay_register(4, "delay_load during the ramp");

    // load after steer falls, with busy still high
    fork
      convert(1, "conversion with a load in recovery");
      begin
        @(negedge steer);
        @(negedge clk);
        check(1, busy === 1'b1, "busy low in the recovery cycles");
        delay_in   = 2'd0;
        delay_load = 1'b1;
        @(negedge clk) delay_load = 1'b0;
      end
    join
    check_delay_register(4, "delay_load in recovery while busy");
    load_delay(4);
    convert_at(loaded, 10.5, 50.5, 90.5, 120.5, "count_delay 4 after the loads while busy");
  endtask

  task automatic check_strapped_start(input int strapped);
    bit ready;
    wait_ready(SEARCH_LIMIT, ready);
    check(4, ready, "trim_load held through reset: cal_done not set");
    check(4, conversions == 1, $sformatf("trim_load held through reset: %0d conversions up to cal_done, expected one verify", conversions));
    check(4, trim === 7'(strapped), $sformatf("trim_load held through reset: trim %0d, expected %0d", trim, strapped));
    check(4, cal_fault === 1'b0, $sformatf("trim_load held through reset: cal_fault %b with a loaded trim", cal_fault));
    check(4, cal_code === 7'(expected_code(VCAL - VBOT, strapped, 1'b1, 2)),
          $sformatf("trim_load held through reset: verify read %0d, expected %0d", cal_code,
                    expected_code(VCAL - VBOT, strapped, 1'b1, 2)));
    check(3, first_steer - released >= WAIT_CYCLES * 2 * HALF_PERIOD,
          $sformatf("trim_load held through reset: first steering edge %.1f ns after reset, expected the %0d-cycle wait first",
                    first_steer - released, WAIT_CYCLES));
  endtask

  // trim strapped high through reset, then a second load
  task automatic run_strap(input int strapped, input int second);
    trim_in   = 7'(strapped);
    trim_load = 1'b1;
    reset_and_release(0);
    check_strapped_start(strapped);
    convert_at(strapped, 20.5, 60.5, 100.5, 125.5, "conversion with trim_load held");
    convert_at(strapped, 5.5, 30.5, 70.5, 110.5, "second conversion with trim_load held");
    check(4, trim === 7'(strapped), $sformatf("trim %0d after conversions with trim_load held, expected %0d", trim, strapped));
    @(negedge clk) trim_load = 1'b0;
    repeat (2) @(negedge clk);
    load_trim(4, second, "second load");
    convert_at(second, 15.5, 45.5, 95.5, 115.5, "conversion after the second load");
  endtask

  // Reset in the middle of a conversion, then trim_load in the middle of one
  task automatic run_interrupts(input int loaded);
    int searched;
    int earlier;
    bit ready;
    reset_and_release(TRIALS);
    check_search("search from reset");
    searched = plan_final;

    // A reset during the ramp must clear every output and start a fresh
    // search with count_delay back at 2.
    load_delay(4);
    check_delay_register(4, "delay_load while idle");
    convert_at(searched, 3.5, 40.5, 90.5, 126.5, "conversion before the reset");
    pulse_start();
    @(posedge steer);
    repeat (30) @(negedge clk);
    assert_reset();
    check(5, {samp, az, sel, ramp_reset, steer, half, busy, cal_done, cal_fault} === 9'b110100100,
          $sformatf("reset in the ramp: samp az sel ramp_reset steer half busy cal_done cal_fault %b, expected 110100100",
                    {samp, az, sel, ramp_reset, steer, half, busy, cal_done, cal_fault}));
    check(5, {trim, cal_code, code0, code1, code2, code3} === '0,
          $sformatf("reset in the ramp: trim %0d cal_code %0d codes %0d %0d %0d %0d, expected all 0", trim,
                    cal_code, code0, code1, code2, code3));
    release_reset(TRIALS);
    check_delay_register(2, "after a reset in the ramp");
    check(5, busy === 1'b1 && cal_done === 1'b0,
          $sformatf("after a reset in the ramp: busy %b cal_done %b, expected a fresh search", busy, cal_done));
    check_search("search after a reset in the ramp");

    // trim_load rises during a conversion and is held past its end. The RTL
    // takes a rising edge of trim_load at any time after reset, so the
    // conversion must finish at the searched trim and a verify conversion at
    // the loaded trim must follow, the half-unit cell on.
    set_inputs(input_for(expect_delay + 12.5, searched, 1'b1), input_for(expect_delay + 33.5, searched, 1'b1),
               input_for(expect_delay + 77.5, searched, 1'b1), input_for(expect_delay + 121.5, searched, 1'b1));
    earlier = conversions;
    fork
      pulse_start();
      begin
        @(posedge steer);
        repeat (30) @(negedge clk);
        trim_in   = 7'(loaded);
        trim_load = 1'b1;
        repeat (120) @(negedge clk);
        trim_load = 1'b0;
      end
    join
    wait_ready(CONVERT_LIMIT * 2, ready);
    check(5, ready, "trim_load during a conversion: busy still high");
    check_codes(5, searched, "trim_load during a conversion, the conversion under way");
    check(5, trim === 7'(loaded),
          $sformatf("trim_load during a conversion: trim %0d, expected the loaded %0d", trim, loaded));
    check(5, conversions - earlier == 2,
          $sformatf("trim_load during a conversion: %0d conversions, expected the conversion and a verify",
                    conversions - earlier));
    check(5, cal_code === 7'(expected_code(VCAL - VBOT, loaded, 1'b1, 2)),
          $sformatf("trim_load during a conversion: cal_code %0d, expected the verify's %0d", cal_code,
                    expected_code(VCAL - VBOT, loaded, 1'b1, 2)));
    check(5, cal_done === 1'b1 && cal_fault === 1'b0,
          $sformatf("trim_load during a conversion: cal_done %b cal_fault %b, expected 1 and 0", cal_done, cal_fault));
  endtask

endmodule

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------
module logic_bench;

  localparam real HALF_PERIOD = 2.5;       // ns
  localparam real TIME_LIMIT  = 40000.0;   // ns

  logic clk = 1'b0;
  always #(HALF_PERIOD) clk = ~clk;

  // search from reset ends at                                                    trim verify
  logic_unit #(.LABEL("typical"))                       typical    (.clk(clk)); //  58   112
  logic_unit #(.LABEL("slow ramp"),  .SLOPE_UNIT(12.0)) slow       (.clk(clk)); //  90   112
  logic_unit #(.LABEL("fast ramp"),  .SLOPE_UNIT(18.0)) fast       (.clk(clk)); //  28   112
  logic_unit #(.LABEL("offset"),     .SLOPE_UNIT(16.0), .GAIN_G(0.85), .OFFSET(3.0),
               .RAMP_LAG(5.0), .DECISION_DELAY(2.0))    offset     (.clk(clk)); //  38   111
  logic_unit #(.LABEL("trim floor"), .SLOPE_UNIT(30.0)) trim_floor (.clk(clk)); //   0    86
  logic_unit #(.LABEL("trim top"),   .SLOPE_UNIT(8.0))  trim_top   (.clk(clk)); // 127   127
  logic_unit #(.LABEL("strap"))                         strap      (.clk(clk));
  logic_unit #(.LABEL("interrupts"), .SLOPE_UNIT(13.0)) interrupts (.clk(clk)); //  76   111

  // --------------------------------------------------------------------------
  // Totals
  // --------------------------------------------------------------------------
  function automatic int checks_of(input int case_number);
    return typical.checks[case_number] + slow.checks[case_number] + fast.checks[case_number]
         + offset.checks[case_number] + trim_floor.checks[case_number] + trim_top.checks[case_number]
         + strap.checks[case_number] + interrupts.checks[case_number];
  endfunction

  function automatic int failed_of(input int case_number);
    return typical.failed[case_number] + slow.failed[case_number] + fast.failed[case_number]
         + offset.failed[case_number] + trim_floor.failed[case_number] + trim_top.failed[case_number]
         + strap.failed[case_number] + interrupts.failed[case_number];
  endfunction

  task automatic report();
    string titles [1:5] = '{"Gray count and count_delay", "codes", "start-up search",
                            "half-unit cell at the steering edge",
                            "reset and trim_load during a conversion"};
    int failures = 0;
    for (int case_number = 1; case_number <= 5; case_number++) begin
      $display("case %0d, %s: %0d checks, %0d failed", case_number, titles[case_number],
               checks_of(case_number), failed_of(case_number));
      failures += failed_of(case_number);
    end
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", typical.unknown_outputs + slow.unknown_outputs + fast.unknown_outputs
             + offset.unknown_outputs + trim_floor.unknown_outputs + trim_top.unknown_outputs
             + strap.unknown_outputs + interrupts.unknown_outputs);
    $display("logic_bench_end");
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------
  initial begin
    fork
      typical.run_count();
      slow.run_search();
      fast.run_search();
      offset.run_search();
      trim_floor.run_search();
      trim_top.run_search();
      strap.run_strap(127, 40);
      interrupts.run_interrupts(60);
    join
    report();
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    $display("logic_error = the bench passed its %.0f ns limit", TIME_LIMIT);
    $finish;
  end

endmodule
