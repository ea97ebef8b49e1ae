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
  localparam int  FIRST_TRIAL   = 64;
  localparam int  TRIALS        = 7;
  localparam int  STEER_HALVES  = 130;      // steer high 65 cycles, ramp_reset rises as it falls
  localparam int  CLEAR_HALVES  = 132;      // latches clear
  localparam int  READ_HALVES   = 134;      // the sequencer reads the codes
  localparam int  WATCH_HALVES  = 136;      // both count domains clear by here
  localparam real EDGE_MARGIN   = 0.002;    // half-periods, trip to the nearest count edge
  localparam real SAMPLE_LAG    = 0.1;      // ns after a clock edge
  localparam int  RESET_EDGES   = 8;
  localparam int  RELEASE_EDGES = 40;
  localparam int  LOAD_CYCLES   = 3;        // load pulses outlast the synchroniser
  localparam int  SEARCH_LIMIT  = 1500;     // cycles
  localparam int  CONVERT_LIMIT = 200;
  localparam int  RECORDS       = 64;
  // Rising edges to the first steering edge: two synchroniser flops ahead
  // of the edge that starts the settle count, then the count, one cycle to
  // leave the wait, one to start and 21 to the steering edge.
  localparam int  SYNC_CYCLES   = 2;
  localparam int  START_CYCLES  = 23;

  // --------------------------------------------------------------------------
  // Converter
  // --------------------------------------------------------------------------
  logic       rst_n;
  logic       bias_good  = 1'b1;
  logic       start      = 1'b0;
  logic       trim_load  = 1'b0;
  logic [6:0] trim_in    = '0;
  logic       delay_load = 1'b0;
  logic [1:0] delay_in   = '0;
  real        vin [4]    = '{VBOT, VBOT, VBOT, VBOT};

  logic       samp, az, sel, ramp_reset, steer, half;
  logic [6:0] trim, cal_code, code0, code1, code2, code3;
  logic       busy, cal_done, cal_fault, bias_lost;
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
    .clk(clk), .rst_n(rst_n), .bias_good(bias_good), .start(start), .trim_load(trim_load),
    .trim_in(trim_in), .delay_load(delay_load), .delay_in(delay_in),
    .vin0(vin[0]), .vin1(vin[1]), .vin2(vin[2]), .vin3(vin[3]), .vcal(VCAL), .vbot(VBOT),
    .samp(samp), .az(az), .sel(sel), .ramp_reset(ramp_reset), .steer(steer), .half(half),
    .trim(trim), .busy(busy), .cal_done(cal_done), .cal_fault(cal_fault), .bias_lost(bias_lost),
    .cal_code(cal_code),
    .code0(code0), .code1(code1), .code2(code2), .code3(code3), .trip(trip), .ramp(ramp)
  );

  int settle_cycles;
  initial settle_cycles = dut.ctrl.SETTLE_CYCLES;

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  task automatic check(input int case_number, input bit passed, input string text);
    logic_bench.checks[case_number]++;
    if (!passed) begin
      logic_bench.failed[case_number]++;
      $display("FAIL %s, case %0d: %s", LABEL, case_number, text);
    end
  endtask

  function automatic int count_unknown();
    logic [51:0] outputs;
    int          count = 0;
    outputs = {code0, code1, code2, code3, cal_code, trim, cal_done, cal_fault, bias_lost, busy,
               samp, az, sel, ramp_reset, steer, half};
    for (int i = 0; i < 52; i++) if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  function automatic logic [6:0] gray_of(input int n);
    return 7'(n) ^ (7'(n) >> 1);
  endfunction

  // first steering edge after the rising edge that first samples a changed
  // bias_good or trim_load
  function automatic real wait_time(input real first_edge_after);
    return first_edge_after + (SYNC_CYCLES + START_CYCLES + settle_cycles) * 2 * HALF_PERIOD;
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

  // Code n is entered delay + n half-periods after the steering edge, and
  // the count holds 127 from there. The model's channels cannot trip after
  // the ramp ends, which also reads 127.
  function automatic int code_at(input real at, input int delay);
    int n;
    if (at < 0.0) return 0;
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
    int  trial = FIRST_TRIAL;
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
  // for the search trials and on at every other steering edge. cal_code
  // changes on the second rising edge after steer falls.
  int  conversions  = 0;
  int  trials_left  = TRIALS;
  int  expect_delay = 2;
  real released;
  real wait_from;
  real wait_expected;
  real record_steer [RECORDS];
  int  record_trim [RECORDS];
  int  record_code [RECORDS];

  always @(posedge steer) begin
    if (rst_n === 1'b1 && conversions < RECORDS) begin
      record_steer[conversions] = $realtime;
      record_trim[conversions]  = trim;
      check(4, half === (trials_left > 0 ? 1'b0 : 1'b1),
            $sformatf("half %b at the steering edge of conversion %0d after reset (trim %0d), expected %0d",
                      half, conversions + 1, trim, trials_left > 0 ? 0 : 1));
      if (trials_left > 0) trials_left--;
    end
  end

  always @(negedge steer) begin
    repeat (2) @(posedge clk);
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
  // against the bench's own count_delay. It must hold 127 until the latches
  // clear and then return to 0 one bit at a time. A reset during the ramp
  // drops the conversion.
  // the bits of the domain that does not own them stay 0
  function automatic logic [6:0] count_now();
    return {dut.ctrl.upper_rise | dut.ctrl.upper_fall, dut.ctrl.lsb_rise | dut.ctrl.lsb_fall};
  endfunction

  always @(posedge steer) begin : watch_count
    logic [6:0] previous, present, expected, change;
    int         delay, wrong, first_wrong, jumps, first_jump, steps;
    bit         counting, allowed;
    logic [6:0] wrong_seen, wrong_expected, jump_from, jump_to;
    bit         dropped;
    int         frozen_wrong, first_frozen_wrong;
    if (rst_n === 1'b1) begin
      delay        = expect_delay;
      wrong        = 0;
      jumps        = 0;
      frozen_wrong = 0;
      dropped = 1'b0;
      #(SAMPLE_LAG);
      previous = count_now();
      for (int halves = 0; halves <= WATCH_HALVES && !dropped; halves++) begin
        if (halves > 0) begin
          @(clk);
          #(SAMPLE_LAG);
        end
        if (rst_n !== 1'b1) begin
          dropped = 1'b1;
        end else begin
          present = count_now();
          // the latches freeze with the step into code 127
          if (halves <= CLEAR_HALVES
              && (dut.ctrl.freeze_rise | dut.ctrl.freeze_fall) !== (halves >= delay + TOP_CODE ? 1'b1 : 1'b0)) begin
            if (frozen_wrong == 0) first_frozen_wrong = halves;
            frozen_wrong++;
          end
          if (halves <= CLEAR_HALVES || halves == WATCH_HALVES) begin
            expected = (halves <= delay || halves == WATCH_HALVES) ? 7'd0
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
            steps    = 0;
            for (int i = 0; i < 7; i++) steps += change[i];
            counting = halves > delay && halves - delay <= TOP_CODE;
            if (halves > CLEAR_HALVES) allowed = steps <= 1;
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
        check(1, frozen_wrong == 0,
              $sformatf("count_delay %0d: freeze flag wrong at half-period %0d after the steering edge, expected high from %0d on (%0d half-periods wrong)",
                        delay, first_frozen_wrong, delay + TOP_CODE, frozen_wrong));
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
      logic_bench.unknown_outputs += count_unknown();
    end
  endtask

  // Reset is asserted between clock edges and released on a falling edge.
  // trials is the number of search trials expected after the release.
  task automatic assert_reset();
    #(0.7);
    rst_n = 1'b0;
    #(SAMPLE_LAG);
    logic_bench.unknown_outputs += count_unknown();
  endtask

  task automatic clear_records(input int trials);
    conversions  = 0;
    trials_left  = trials;
    expect_delay = 2;
  endtask

  task automatic release_reset(input int trials);
    reset_outputs_known(RESET_EDGES);
    @(negedge clk);
    clear_records(trials);
    released      = $realtime;
    wait_from     = released;
    // two reset synchroniser flops ahead of the input synchronisers
    wait_expected = wait_time(released + HALF_PERIOD + 2 * 2 * HALF_PERIOD) - released;
    rst_n         = 1'b1;
    reset_outputs_known(RELEASE_EDGES);
  endtask

  task automatic reset_and_release(input int trials);
    assert_reset();
    release_reset(trials);
  endtask

  // bias_good raised on a falling edge; the wait counts from there
  task automatic raise_bias();
    @(negedge clk);
    bias_good     = 1'b1;
    wait_from     = $realtime;
    wait_expected = wait_time($realtime + HALF_PERIOD) - $realtime;
  endtask

  // A start-up interrupted at the rising edge that reads the codes counts
  // its wait from that edge, because the first trial's code is set there.
  task automatic wait_from_edge(input real edge_time);
    wait_from     = edge_time;
    wait_expected = (START_CYCLES + settle_cycles) * 2 * HALF_PERIOD;
  endtask

  task automatic wait_ready(input int limit, output bit ready);
    ready = 1'b0;
    for (int cycle = 0; cycle < limit && !ready; cycle++) begin
      @(posedge clk);
      #(SAMPLE_LAG);
      ready = cal_done === 1'b1 && busy === 1'b0;
    end
  endtask

  task automatic wait_conversions(input int count, input int limit, output bit reached);
    reached = 1'b0;
    for (int cycle = 0; cycle < limit && !reached; cycle++) begin
      @(posedge clk);
      #(SAMPLE_LAG);
      reached = conversions >= count;
    end
  endtask

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic pulse_trim_load(input int value);
    @(negedge clk);
    trim_in   = 7'(value);
    trim_load = 1'b1;
    repeat (LOAD_CYCLES) @(negedge clk);
    trim_load = 1'b0;
  endtask

  task automatic pulse_delay_load(input int pins);
    @(negedge clk);
    delay_in   = 2'(pins);
    delay_load = 1'b1;
    repeat (LOAD_CYCLES) @(negedge clk);
    delay_load = 1'b0;
  endtask

  task automatic convert(input int case_number, input string what);
    bit ready;
    pulse_start();
    wait_ready(CONVERT_LIMIT, ready);
    check(case_number, ready, $sformatf("%s: busy still high %0d cycles after start", what, CONVERT_LIMIT));
  endtask

  // a load while idle is applied on the cycle after the synchroniser
  task automatic load_delay(input int delay);
    pulse_delay_load(delay - 1);
    repeat (2) @(negedge clk);
    expect_delay = delay;
  endtask

  task automatic check_delay_register(input int expected, input string what);
    check(1, dut.ctrl.count_delay === 2'(expected),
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

  task automatic check_first_steer(input int case_number, input int index, input string what);
    real measured;
    measured = record_steer[index] - wait_from;
    check(case_number, conversions > index && measured > wait_expected - 0.01 && measured < wait_expected + 0.01,
          $sformatf("%s: steering edge %.1f ns after the wait began, expected %.1f ns (settle count %0d)", what,
                    measured, wait_expected, settle_cycles));
  endtask

  // The search against the bench's own search on the equation, the records
  // from index first on.
  task automatic check_plan(input int case_number, input int first, input string what);
    bit fault;
    int steps;
    check(case_number, conversions == first + TRIALS + 1,
          $sformatf("%s: %0d conversions up to cal_done, expected %0d trials and a verify", what,
                    conversions - first, TRIALS + 1));
    steps = conversions - first < TRIALS ? conversions - first : TRIALS;
    for (int step = 0; step < steps; step++) begin
      check(case_number, record_trim[first + step] == plan_trim[step],
            $sformatf("%s: trial %0d at trim %0d, expected %0d", what, step + 1, record_trim[first + step],
                      plan_trim[step]));
      check(case_number, record_code[first + step] == plan_code[step],
            $sformatf("%s: trial %0d at trim %0d read %0d, expected %0d", what, step + 1,
                      record_trim[first + step], record_code[first + step], plan_code[step]));
    end
    check_first_steer(case_number, first, what);
    fault = plan_final == 0 || plan_final == TOP_CODE;
    check(case_number, trim === 7'(plan_final), $sformatf("%s: trim %0d, expected %0d", what, trim, plan_final));
    check(case_number, cal_code === 7'(plan_verify), $sformatf("%s: cal_code %0d, expected %0d", what, cal_code, plan_verify));
    check(case_number, cal_fault === fault, $sformatf("%s: cal_fault %b, expected %b", what, cal_fault, fault));
  endtask

  task automatic check_search(input string what);
    bit ready;
    plan_search(2);
    wait_ready(SEARCH_LIMIT, ready);
    check(3, ready, $sformatf("%s: cal_done not set %0d cycles after reset", what, SEARCH_LIMIT));
    check_plan(3, 0, what);
  endtask

  // trim_load raised while idle; the verify conversion reads the reference
  task automatic load_trim(input int case_number, input int value, input string what);
    bit ready;
    pulse_trim_load(value);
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

  // Count and codes at every count_delay, and delay loads while busy
  task automatic run_count();
    int loaded = 70;
    reset_and_release(TRIALS);
    check_delay_register(2, "after reset");

    // load during the start-up wait, held until the search ends
    pulse_delay_load(0);
    check(1, busy === 1'b1, "busy low during the start-up wait");
    check_delay_register(2, "delay_load in the start-up wait");
    check_search("search from reset with a delay load held");
    repeat (2) @(negedge clk);
    check_delay_register(1, "delay_load held through the search");
    expect_delay = 1;
    load_trim(4, loaded, "trim_load after the search");

    for (int delay = 1; delay <= 2; delay++) begin
      load_delay(delay);
      check_delay_register(delay, "delay_load while idle");
      convert_ends(loaded, $sformatf("count_delay %0d, end codes", delay));
      convert_at(loaded, 40.5, 63.3, 64.7, 85.5, $sformatf("count_delay %0d, mid codes", delay));
      convert_at(loaded, 2.5, 100.5, 126.5, 127.5, $sformatf("count_delay %0d, top codes", delay));
    end

    // delay_in 2 and 3 give the longest delay
    for (int pins = 2; pins <= 3; pins++) begin
      load_delay(1);
      pulse_delay_load(pins);
      repeat (2) @(negedge clk);
      expect_delay = 2;
      check_delay_register(2, $sformatf("delay_in %0d", pins));
      convert_at(loaded, 0.5, 64.5, 126.5, 127.5, $sformatf("delay_in %0d, codes", pins));
    end

    // load during the ramp
    fork
      convert(1, "conversion with a delay load in the ramp");
      begin
        @(posedge steer);
        repeat (20) @(negedge clk);
        pulse_delay_load(0);
        @(negedge steer);
        check_delay_register(2, "delay_load in the ramp, at the end of that ramp");
      end
    join
    repeat (2) @(negedge clk);
    check_delay_register(1, "delay_load in the ramp, after that conversion");
    expect_delay = 1;
    convert_at(loaded, 10.5, 50.5, 90.5, 120.5, "count_delay 1 after a load in the ramp");

    // load after steer falls, with busy still high
    fork
      convert(1, "conversion with a delay load in recovery");
      begin
        @(negedge steer);
        @(negedge clk);
        check(1, busy === 1'b1, "busy low in the recovery cycles");
        delay_in   = 2'd3;
        delay_load = 1'b1;
        repeat (LOAD_CYCLES) @(negedge clk);
        delay_load = 1'b0;
      end
      begin
        @(posedge dut.ctrl.delay_capture.seen);
        check(1, busy === 1'b1 && dut.ctrl.count_delay === 2'd1,
              $sformatf("delay_load in recovery: busy %b count_delay %0d as the load arrives, expected 1 and 1",
                        busy, dut.ctrl.count_delay));
      end
    join
    repeat (2) @(negedge clk);
    check_delay_register(2, "delay_load in recovery, after that conversion");
    expect_delay = 2;
    convert_at(loaded, 10.5, 50.5, 90.5, 120.5, "count_delay 2 after a load in recovery");
  endtask

  // Every code at one count delay, on the searched trim, loaded from pins
  task automatic run_every_code(input int pins, input int delay);
    bit seen [TOP_CODE + 1];
    int missing = 0;
    int first_missing = -1;
    reset_and_release(TRIALS);
    check_search("search before the code sweep");
    pulse_delay_load(pins);
    repeat (2) @(negedge clk);
    expect_delay = delay;
    check_delay_register(delay, $sformatf("delay_in %0d before the code sweep", pins));
    for (int code = 0; code <= TOP_CODE; code++) seen[code] = 1'b0;
    for (int base = 0; base < 32; base++) begin
      convert_at(plan_final, base + 0.5, base + 32.5, base + 64.5, base + 96.5,
                 $sformatf("count_delay %0d, codes %0d, %0d, %0d and %0d", delay, base, base + 32, base + 64,
                           base + 96));
      seen[code0] = 1'b1;
      seen[code1] = 1'b1;
      seen[code2] = 1'b1;
      seen[code3] = 1'b1;
    end
    for (int code = 0; code <= TOP_CODE; code++) begin
      if (!seen[code]) begin
        if (missing == 0) first_missing = code;
        missing++;
      end
    end
    check(2, missing == 0, $sformatf("count_delay %0d: %0d codes never read, the first %0d", delay, missing,
                                     first_missing));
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
    check_first_steer(3, 0, "trim_load held through reset");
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
    load_delay(1);
    check_delay_register(1, "delay_load while idle");
    convert_at(searched, 3.5, 40.5, 90.5, 126.5, "conversion before the reset");
    pulse_start();
    @(posedge steer);
    repeat (30) @(negedge clk);
    assert_reset();
    check(5, {samp, az, sel, ramp_reset, steer, half, busy, cal_done, cal_fault} === 9'b110100100,
          $sformatf("reset in the ramp: samp az sel ramp_reset steer half busy cal_done cal_fault %b, expected 110100100",
                    {samp, az, sel, ramp_reset, steer, half, busy, cal_done, cal_fault}));
    check(5, trim === 7'(FIRST_TRIAL) && {cal_code, code0, code1, code2, code3} === '0,
          $sformatf("reset in the ramp: trim %0d cal_code %0d codes %0d %0d %0d %0d, expected trim %0d and codes 0",
                    trim, cal_code, code0, code1, code2, code3, FIRST_TRIAL));
    release_reset(TRIALS);
    check_delay_register(2, "after a reset in the ramp");
    check(5, busy === 1'b1 && cal_done === 1'b0,
          $sformatf("after a reset in the ramp: busy %b cal_done %b, expected a fresh search", busy, cal_done));
    check_search("search after a reset in the ramp");

    // trim_load rises during a conversion and is held past its end. The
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

  // A start and a trim load during the search are held and served in that
  // order once it ends, the load first.
  task automatic run_held(input int loaded);
    bit reached, ready;
    reset_and_release(TRIALS);
    plan_search(2);
    set_inputs(input_for(expect_delay + 7.5, loaded, 1'b1), input_for(expect_delay + 48.5, loaded, 1'b1),
               input_for(expect_delay + 81.5, loaded, 1'b1), input_for(expect_delay + 119.5, loaded, 1'b1));
    wait_conversions(2, SEARCH_LIMIT, reached);
    pulse_start();
    wait_conversions(4, SEARCH_LIMIT, reached);
    pulse_trim_load(loaded);
    wait_conversions(TRIALS + 1, SEARCH_LIMIT, reached);
    check(5, reached && cal_done === 1'b1,
          $sformatf("start and trim_load in the search: cal_done %b after %0d conversions", cal_done, conversions));
    check_plan(5, 0, "search with a start and a trim load held");
    wait_conversions(TRIALS + 3, CONVERT_LIMIT * 3, reached);
    wait_ready(CONVERT_LIMIT, ready);
    check(5, ready && conversions == TRIALS + 3,
          $sformatf("start and trim_load in the search: %0d conversions after it, expected a verify and a conversion",
                    conversions - TRIALS - 1));
    check(5, record_trim[TRIALS + 1] == loaded && record_trim[TRIALS + 2] == loaded,
          $sformatf("start and trim_load in the search: trims %0d and %0d after it, expected %0d twice",
                    record_trim[TRIALS + 1], record_trim[TRIALS + 2], loaded));
    check(5, trim === 7'(loaded) && cal_fault === 1'b0 && cal_code === 7'(expected_code(VCAL - VBOT, loaded, 1'b1, 2)),
          $sformatf("start and trim_load in the search: trim %0d cal_fault %b cal_code %0d, expected %0d, 0, %0d",
                    trim, cal_fault, cal_code, loaded, expected_code(VCAL - VBOT, loaded, 1'b1, 2)));
    check_codes(5, loaded, "start held through the search");
  endtask

  // cal_done must stay low until count conversions have been read
  task automatic watch_cal_done(input int count, output bit early);
    early = 1'b0;
    for (int cycle = 0; cycle < SEARCH_LIMIT * 2 && conversions < count; cycle++) begin
      @(posedge clk);
      #(SAMPLE_LAG);
      if (conversions < count - 1 && cal_done !== 1'b0) early = 1'b1;
    end
  endtask

  task automatic run_bias(input int loaded);
    bit reached, ready, early;
    int first;

    // bias_good low from reset: nothing converts, and a start is held
    bias_good = 1'b0;
    reset_and_release(TRIALS);
    plan_search(2);
    pulse_start();
    repeat (400) @(negedge clk);
    check(7, conversions == 0 && cal_done === 1'b0 && busy === 1'b1,
          $sformatf("bias_good low for 2 us after reset: %0d conversions, cal_done %b, busy %b, expected none, 0, 1",
                    conversions, cal_done, busy));
    set_inputs(input_for(expect_delay + 30.5, plan_final, 1'b1), input_for(expect_delay + 60.5, plan_final, 1'b1),
               input_for(expect_delay + 90.5, plan_final, 1'b1), input_for(expect_delay + 124.5, plan_final, 1'b1));
    raise_bias();
    wait_conversions(TRIALS + 1, SEARCH_LIMIT, reached);
    check_plan(7, 0, "search after bias_good rose");
    wait_conversions(TRIALS + 2, CONVERT_LIMIT, reached);
    wait_ready(CONVERT_LIMIT, ready);
    check(7, ready && conversions == TRIALS + 2,
          $sformatf("start while bias_good was low: %0d conversions after the search, expected 1", conversions - TRIALS - 1));
    check_codes(7, plan_final, "start held through the wait and the search");

    // bias_good falls in the wait, 10 cycles after the release
    fork
      reset_and_release(TRIALS);
      begin
        @(posedge rst_n);
        repeat (10) @(negedge clk);
        bias_good = 1'b0;
        repeat (5) @(negedge clk);
        raise_bias();
      end
    join
    wait_ready(SEARCH_LIMIT, ready);
    check(7, ready, "bias_good low in the wait: cal_done not set");
    check_plan(7, 0, "bias_good low for 5 cycles in the wait");

    // bias_good falls in the third trial: that trial ends, then the wait and
    // a whole search follow
    reset_and_release(TRIALS);
    wait_conversions(2, SEARCH_LIMIT, reached);
    @(posedge steer);
    repeat (20) @(negedge clk);
    bias_good   = 1'b0;
    trials_left = TRIALS;
    repeat (10) @(negedge clk);
    bias_good = 1'b1;
    wait_conversions(3, CONVERT_LIMIT, reached);
    wait_from_edge(record_steer[2] + READ_HALVES * HALF_PERIOD);
    watch_cal_done(3 + TRIALS + 1, early);
    wait_ready(CONVERT_LIMIT, ready);
    check(7, ready && !early, $sformatf("bias_good low in the search: ready %b, cal_done early %b, expected 1 and 0",
                                        ready, early));
    check_plan(7, 3, "search repeated after bias_good fell in trial 3");

    // after cal_done, a start waits until the bias has settled
    @(negedge clk) bias_good = 1'b0;
    repeat (10) @(negedge clk);
    first = conversions;
    pulse_start();
    repeat (100) @(negedge clk);
    check(7, conversions == first && steer === 1'b0,
          $sformatf("start with bias_good low: %0d conversions, steer %b, expected none", conversions - first, steer));
    raise_bias();
    wait_conversions(first + 1, CONVERT_LIMIT * 2, reached);
    wait_ready(CONVERT_LIMIT, ready);
    check(7, ready && conversions == first + 1,
          $sformatf("start held for the bias: %0d conversions, expected 1", conversions - first));
    check_first_steer(7, first, "start held until the bias settled");
    check_codes(7, plan_final, "start held until the bias settled");

    // bias_good falls in the verify of a loaded trim, which then runs again
    first = conversions;
    pulse_trim_load(loaded);
    @(posedge steer);
    repeat (20) @(negedge clk);
    bias_good = 1'b0;
    repeat (10) @(negedge clk);
    bias_good = 1'b1;
    wait_conversions(first + 1, CONVERT_LIMIT, reached);
    wait_from_edge(record_steer[first] + READ_HALVES * HALF_PERIOD);
    watch_cal_done(first + 2, early);
    wait_ready(CONVERT_LIMIT, ready);
    check(7, ready && !early && conversions == first + 2,
          $sformatf("bias_good low in a verify: ready %b, cal_done early %b, %0d conversions, expected 1, 0, 2",
                    ready, early, conversions - first));
    check_first_steer(7, first + 1, "verify repeated after bias_good fell in it");
    check(7, trim === 7'(loaded) && cal_fault === 1'b0 && cal_code === 7'(expected_code(VCAL - VBOT, loaded, 1'b1, 2)),
          $sformatf("verify repeated: trim %0d cal_fault %b cal_code %0d, expected %0d, 0, %0d", trim, cal_fault,
                    cal_code, loaded, expected_code(VCAL - VBOT, loaded, 1'b1, 2)));
  endtask

  // Reset released 0 to 4.9 ns after a rising edge, in 0.1 ns steps. Path 0
  // searches, path 1 straps trim_load through reset and path 2 loads the
  // trim 10 cycles after the edge.
  task automatic run_release_sweep(input int path, input int first, input int last, input int value);
    string names [3] = '{"searched", "strapped", "loaded in the wait"};
    real   edge_time, measured, expected;
    bit    ready, on_time;
    int    expect_trim, expect_code;
    if (path == 0) plan_search(2);
    expect_trim = path == 0 ? plan_final : value;
    expect_code = path == 0 ? plan_verify : expected_code(VCAL - VBOT, value, 1'b1, 2);
    for (int step = first; step <= last; step++) begin
      trim_in   = 7'(value);
      trim_load = path == 1;
      assert_reset();
      repeat (RESET_EDGES) @(negedge clk);
      @(posedge clk);
      edge_time = $realtime;
      #(0.1 * step);
      clear_records(path == 0 ? TRIALS : 0);
      released = $realtime;
      rst_n    = 1'b1;
      if (path == 2) begin
        while ($realtime < edge_time + 9 * 2 * HALF_PERIOD) @(negedge clk);
        trim_load = 1'b1;
        repeat (LOAD_CYCLES) @(negedge clk);
        trim_load = 1'b0;
      end
      wait_ready(SEARCH_LIMIT, ready);
      measured = record_steer[0] - edge_time;
      expected = path == 2 ? wait_time(10 * 2 * HALF_PERIOD) : wait_time(3 * 2 * HALF_PERIOD);
      // released on the edge itself, the synchroniser may take that edge
      on_time  = measured > expected - 0.01 && measured < expected + 0.01
              || step == 0 && path != 2 && measured > expected - 2 * HALF_PERIOD - 0.01
                                        && measured < expected - 2 * HALF_PERIOD + 0.01;
      check(8, ready && on_time && conversions == (path == 0 ? TRIALS + 1 : 1)
               && trim === 7'(expect_trim) && cal_code === 7'(expect_code) && cal_fault === (path == 0 && (expect_trim == 0 || expect_trim == TOP_CODE)),
            $sformatf("%s, reset released %.1f ns after a rising edge: ready %b, steering edge %.1f ns after it (expected %.1f), %0d conversions, trim %0d, cal_code %0d, cal_fault %b; expected trim %0d, cal_code %0d",
                      names[path], 0.1 * step, ready, measured, expected, conversions, trim, cal_code, cal_fault,
                      expect_trim, expect_code));
      trim_load = 1'b0;
    end
  endtask

  // --------------------------------------------------------------------------
  // Bias status of a conversion
  // --------------------------------------------------------------------------
  // The model's DAC runs bias_loss low while bias_good is low, so a
  // disturbed ramp moves the codes. Patterns counts the steering edges of
  // pattern conversions (state 4 is CONVERT).
  real bias_loss;
  real last_steer;
  real pattern_steer;
  int  patterns = 0;

  initial bias_loss = dut.dac.BIAS_LOSS;

  always @(posedge steer) begin
    last_steer = $realtime;
    if (rst_n === 1'b1 && dut.ctrl.state === 3'd4) begin
      patterns++;
      pattern_steer = $realtime;
    end
  end

  // trip in half-periods after the steering edge, the DAC low between
  // low_from and low_to (absolute times)
  function automatic real trip_lowered(input real above_vbot, input int trim_code, input real steer_time,
                                       input real low_from, input real low_to);
    real slope, rise, at, level, segment_end, rate;
    slope = SLOPE_UNIT * (BASE_UNITS + trim_code + HALF_UNITS) * 1.0e-6;
    rise  = GAIN_G * above_vbot + OFFSET * 1.0e-3;
    if (rise <= 0.0) return -1.0;
    at    = steer_time + RAMP_LAG;
    level = 0.0;
    for (int segment = 0; segment < 3; segment++) begin
      segment_end = segment == 0 ? low_from : segment == 1 ? low_to : 1.0e12;
      rate        = segment == 1 ? slope * (1.0 - bias_loss) : slope;
      if (segment_end > at) begin
        if (level + rate * (segment_end - at) >= rise)
          return (at + (rise - level) / rate + DECISION_DELAY - steer_time) / HALF_PERIOD;
        level = level + rate * (segment_end - at);
        at    = segment_end;
      end
    end
    return -1.0;
  endfunction

  task automatic check_lowered(input int case_number, input int trim_code, input real low_from,
                               input real low_to, input bit must_move, input string what);
    logic [6:0] seen [4];
    int         expected, undisturbed, moved;
    seen  = '{code0, code1, code2, code3};
    moved = 0;
    for (int channel = 0; channel < 4; channel++) begin
      expected    = code_at(trip_lowered(vin[channel] - VBOT, trim_code, pattern_steer, low_from, low_to),
                            expect_delay);
      undisturbed = expected_code(vin[channel] - VBOT, trim_code, 1'b1, expect_delay);
      if (expected != undisturbed) moved++;
      check(case_number, seen[channel] === 7'(expected),
            $sformatf("%s, channel %0d: code %0d, expected %0d (%0d undisturbed)", what, channel, seen[channel],
                      expected, undisturbed));
    end
    check(case_number, !must_move || moved > 0, $sformatf("%s: no code moved with the DAC low", what));
  endtask

  // one conversion with bias_good low for width, delay after the rise of
  // start or of steer; low_from is when the dip begins
  task automatic convert_with_dip(input string what, input bit from_steer, input real delay,
                                  input real width, output real low_from);
    fork
      convert(9, what);
      begin
        if (from_steer) @(posedge steer);
        else            @(posedge start);
        low_from = $realtime + delay;
        #(delay) bias_good = 1'b0;
        #(width) bias_good = 1'b1;
      end
    join
  endtask

  task automatic pattern_inputs(input int trim_code);
    set_inputs(input_for(expect_delay + 20.5, trim_code, 1'b1), input_for(expect_delay + 60.5, trim_code, 1'b1),
               input_for(expect_delay + 100.5, trim_code, 1'b1), input_for(expect_delay + 120.5, trim_code, 1'b1));
  endtask

  // bias_good low for 100 ns from 20 ns after the start pin rises, and from
  // the falling edge 100 ns after the steering edge; then one-cycle lows
  // sampled by a single rising edge near the end of the window
  task automatic run_bias_lost(input int loaded);
    bit         ready, reached;
    real        low_from;
    int         first;
    logic [27:0] kept;

    reset_and_release(TRIALS);
    plan_search(2);
    wait_conversions(2, SEARCH_LIMIT, reached);
    @(posedge steer);
    repeat (20) @(negedge clk);
    bias_good   = 1'b0;
    trials_left = TRIALS;
    repeat (10) @(negedge clk);
    bias_good = 1'b1;
    wait_ready(SEARCH_LIMIT * 2, ready);
    check(9, ready && trim === 7'(plan_final),
          $sformatf("search repeated after a disturbed trial: ready %b trim %0d, expected %0d", ready, trim, plan_final));
    check(9, bias_lost === 1'b1 && {code0, code1, code2, code3} === '0,
          $sformatf("before the first pattern conversion: bias_lost %b codes %0d %0d %0d %0d, expected 1 and 0",
                    bias_lost, code0, code1, code2, code3));

    pattern_inputs(plan_final);
    convert(9, "undisturbed conversion");
    check_codes(9, plan_final, "undisturbed conversion");
    check(9, bias_lost === 1'b0, $sformatf("undisturbed conversion: bias_lost %b, expected 0", bias_lost));

    convert_with_dip("bias_good low from start + 20 ns", 1'b0, 20.0, 100.0, low_from);
    check(9, bias_lost === 1'b1, $sformatf("bias_good low from start + 20 ns: bias_lost %b, expected 1", bias_lost));
    check_lowered(9, plan_final, low_from, low_from + 100.0, 1'b0, "bias_good low from start + 20 ns");

    convert(9, "conversion after a disturbed one");
    check(9, bias_lost === 1'b0, $sformatf("conversion after a disturbed one: bias_lost %b, expected 0", bias_lost));

    // on the falling edge 100 ns after the steering edge, clear of the
    // rising edge there
    convert_with_dip("bias_good low from steer + 100 ns", 1'b1, 102.5, 100.0, low_from);
    check(9, bias_lost === 1'b1, $sformatf("bias_good low from steer + 100 ns: bias_lost %b, expected 1", bias_lost));
    check_lowered(9, plan_final, low_from, low_from + 100.0, 1'b1, "bias_good low from steer + 100 ns");

    // sampled low by the rising edge alone, 122 to 140 half-periods after
    // the steering edge: the pattern window ends at 132
    for (int halves = 122; halves <= 140; halves += 2) begin
      convert_with_dip($sformatf("bias_good low at %0d half-periods", halves), 1'b1,
                       (halves - 1) * HALF_PERIOD, 2 * HALF_PERIOD, low_from);
      check(9, bias_lost === (halves <= 132),
            $sformatf("bias_good sampled low only at the rising edge %0d half-periods after steer: bias_lost %b, expected %0d",
                      halves, bias_lost, halves <= 132));
      // clear of the next conversion's window
      repeat (40) @(negedge clk);
    end

    // Sampled low one to three cycles ahead of the edge that accepts a
    // start. One or two cycles ahead the sample is still in the
    // synchroniser, so the conversion begins and is flagged; three cycles
    // ahead bias_ok holds the start until the bias has settled again.
    for (int lead = 1; lead <= 3; lead++) begin
      @(negedge clk) bias_good = 1'b0;
      @(negedge clk) bias_good = 1'b1;
      repeat (lead - 1) @(negedge clk);
      start = 1'b1;
      @(negedge clk) start = 1'b0;
      wait_ready(CONVERT_LIMIT, ready);
      check(9, ready && bias_lost === (lead < 3),
            $sformatf("bias_good sampled low %0d cycles before the start is accepted: ready %b bias_lost %b, expected 1 and %0d",
                      lead, ready, bias_lost, lead < 3));
      repeat (40) @(negedge clk);
    end

    // a disturbed verify of a loaded trim runs again and leaves the flag
    convert(9, "conversion before a load");
    check(9, bias_lost === 1'b0, $sformatf("conversion before a load: bias_lost %b, expected 0", bias_lost));
    kept   = {code0, code1, code2, code3};
    first  = conversions;
    fork
      pulse_trim_load(loaded);
      begin
        @(posedge steer);
        repeat (30) @(negedge clk);
        bias_good = 1'b0;
        repeat (4) @(negedge clk);
        bias_good = 1'b1;
      end
    join
    wait_ready(SEARCH_LIMIT, ready);
    check(9, ready && conversions == first + 2 && trim === 7'(loaded) && bias_lost === 1'b0
             && {code0, code1, code2, code3} === kept,
          $sformatf("disturbed verify: ready %b, %0d conversions, trim %0d, bias_lost %b, expected 2, %0d, 0 and the codes kept",
                    ready, conversions - first, trim, bias_lost, loaded));
  endtask

  // --------------------------------------------------------------------------
  // busy on every edge
  // --------------------------------------------------------------------------
  // From the edge that accepts a start, busy must be high at every rising
  // edge until it falls on the rising edge 138 half-periods after the
  // steering edge of the one pattern conversion that serves it.
  task automatic watch_busy(input int case_number, input int first_patterns, input string what);
    bit  fell = 1'b0;
    int  edges = 0;
    real fall_at;
    while (!fell && edges < SEARCH_LIMIT * 4) begin
      @(posedge clk);
      #(SAMPLE_LAG);
      edges++;
      if (busy !== 1'b1) fell = 1'b1;
    end
    fall_at = $realtime - SAMPLE_LAG;
    check(case_number, fell && patterns == first_patterns + 1
                       && fall_at > pattern_steer + 138 * HALF_PERIOD - 0.01
                       && fall_at < pattern_steer + 138 * HALF_PERIOD + 0.01,
          $sformatf("%s: busy fell %.1f ns after the steering edge of the last pattern conversion, %0d pattern conversions, expected 345.0 ns and 1",
                    what, fall_at - pattern_steer, patterns - first_patterns));
  endtask

  // start raised on a falling edge; the next rising edge accepts it
  task automatic start_watched(input int case_number, input string what);
    int first;
    first = patterns;
    @(negedge clk) start = 1'b1;
    @(posedge clk);
    #(SAMPLE_LAG);
    check(case_number, busy === 1'b1, $sformatf("%s: busy %b after the edge that samples start, expected 1", what, busy));
    @(negedge clk) start = 1'b0;
    watch_busy(case_number, first, what);
  endtask

  task automatic trim_load_watched(input int case_number, input int value, input string what);
    bit fell = 1'b0;
    @(negedge clk);
    trim_in   = 7'(value);
    trim_load = 1'b1;
    repeat (2) @(posedge clk);
    #(SAMPLE_LAG);
    check(case_number, busy === 1'b0, $sformatf("%s: busy %b at the second edge that samples trim_load, expected 0", what, busy));
    @(posedge clk);
    #(SAMPLE_LAG);
    check(case_number, busy === 1'b1, $sformatf("%s: busy %b at the third edge that samples trim_load, expected 1", what, busy));
    @(negedge clk) trim_load = 1'b0;
  endtask

  // a start in the wait, in trial n, in the verify, in a conversion, in a
  // load's verify, and while bias_good is low for 1 us in idle
  task automatic run_busy(input int loaded);
    bit    reached, ready;
    string name;
    reset_and_release(TRIALS);
    plan_search(2);
    pattern_inputs(plan_final);
    repeat (10) @(negedge clk);
    start_watched(10, "start in the start-up wait");
    check_codes(10, plan_final, "start in the start-up wait");
    for (int trial = 1; trial <= TRIALS + 1; trial++) begin
      reset_and_release(TRIALS);
      wait_conversions(trial - 1, SEARCH_LIMIT, reached);
      @(posedge steer);
      repeat (30) @(negedge clk);
      if (trial > TRIALS) name = "start in the verify";
      else                name = $sformatf("start in trial %0d", trial);
      start_watched(10, name);
      check_codes(10, plan_final, $sformatf("start in conversion %0d of the search", trial));
      check(10, cal_done === 1'b1 && trim === 7'(plan_final),
            $sformatf("start in conversion %0d of the search: cal_done %b trim %0d", trial, cal_done, trim));
    end

    // a second start during the ramp of the first
    fork
      convert(10, "conversion before a second start");
      begin
        @(posedge steer);
        repeat (10) @(negedge clk);
        start_watched(10, "start in a conversion");
      end
    join
    check_codes(10, plan_final, "start in a conversion");

    // a start during the verify of a trim load
    trim_load_watched(10, loaded, "trim_load in idle");
    @(posedge steer);
    repeat (10) @(negedge clk);
    start_watched(10, "start in a load's verify");
    check_codes(10, loaded, "start in a load's verify");
    check(10, trim === 7'(loaded) && cal_done === 1'b1,
          $sformatf("start in a load's verify: trim %0d cal_done %b, expected %0d and 1", trim, cal_done, loaded));

    // bias_good low for 1 us in idle, start 110 ns into it
    @(negedge clk) bias_good = 1'b0;
    repeat (21) @(negedge clk);
    fork
      start_watched(10, "start with bias_good low in idle");
      begin
        repeat (179) @(negedge clk);
        bias_good = 1'b1;
      end
    join
    check(10, pattern_steer > $realtime - 400.0 && bias_lost === 1'b0,
          $sformatf("start with bias_good low in idle: bias_lost %b", bias_lost));
    check_codes(10, loaded, "start with bias_good low in idle");
  endtask

  // --------------------------------------------------------------------------
  // Load rule
  // --------------------------------------------------------------------------
  // The word present at the first rising edge that samples the load high is
  // taken. A pulse that no rising edge samples is refused and leaves busy
  // low.
  task automatic drive_load(input bit delay_pin, input int first_word, input int later_word, input real high_ns,
                            input real lead_ns);
    // lead_ns after a falling edge the load rises with first_word, and
    // high_ns later it falls as the word changes to later_word
    @(negedge clk);
    #(lead_ns);
    if (delay_pin) begin
      delay_in   = 2'(first_word);
      delay_load = 1'b1;
      #(high_ns);
      delay_load = 1'b0;
      delay_in   = 2'(later_word);
    end else begin
      trim_in   = 7'(first_word);
      trim_load = 1'b1;
      #(high_ns);
      trim_load = 1'b0;
      trim_in   = 7'(later_word);
    end
  endtask

  task automatic check_quiet(input int cycles, input string what);
    int low = 0;
    int first = conversions;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge clk);
      #(SAMPLE_LAG);
      if (busy === 1'b0) low++;
    end
    check(11, low == cycles && conversions == first,
          $sformatf("%s: busy high at %0d of %0d edges, %0d conversions, expected none", what, cycles - low, cycles,
                    conversions - first));
  endtask

  task automatic run_load_rule();
    bit    ready;
    int    lengths [3] = '{1, 2, 3};
    int    trims [2]   = '{40, 90};
    string name;
    reset_and_release(TRIALS);
    plan_search(2);
    wait_ready(SEARCH_LIMIT, ready);
    check(11, ready, "search before the load pulses: cal_done not set");

    foreach (lengths[index]) begin
      name = $sformatf("trim_load of %0d cycles", lengths[index]);
      drive_load(1'b0, trims[index % 2], trims[(index + 1) % 2], lengths[index] * 2 * HALF_PERIOD, 0.0);
      repeat (3) @(posedge clk);
      wait_ready(CONVERT_LIMIT, ready);
      check(11, ready && trim === 7'(trims[index % 2]) && cal_fault === 1'b0
                && cal_code === 7'(expected_code(VCAL - VBOT, trims[index % 2], 1'b1, expect_delay)),
            $sformatf("%s, trim_in changing as it falls: trim %0d cal_code %0d, expected %0d and %0d", name, trim,
                      cal_code, trims[index % 2], expected_code(VCAL - VBOT, trims[index % 2], 1'b1, expect_delay)));

      name = $sformatf("delay_load of %0d cycles", lengths[index]);
      drive_load(1'b1, index % 2 == 0 ? 0 : 3, index % 2 == 0 ? 3 : 0, lengths[index] * 2 * HALF_PERIOD, 0.0);
      repeat (4) @(negedge clk);
      expect_delay = index % 2 == 0 ? 1 : 2;
      check(11, dut.ctrl.count_delay === 2'(expect_delay),
            $sformatf("%s, delay_in changing as it falls: count_delay %0d, expected %0d", name, dut.ctrl.count_delay,
                      expect_delay));
      convert_at(trim, 10.5, 50.5, 90.5, 125.5, name);
    end

    // 1.5 ns between rising edges: refused
    drive_load(1'b0, 100, 20, 1.5, 0.5);
    check_quiet(20, "trim_load of 1.5 ns between rising edges");
    check(11, trim === 7'(trims[0]), $sformatf("trim_load of 1.5 ns between rising edges: trim %0d, expected %0d", trim, trims[0]));
    drive_load(1'b1, 1, 0, 1.5, 0.5);
    check_quiet(20, "delay_load of 1.5 ns between rising edges");
    check(11, dut.ctrl.count_delay === 2'(expect_delay),
          $sformatf("delay_load of 1.5 ns between rising edges: count_delay %0d, expected %0d", dut.ctrl.count_delay,
                    expect_delay));
    @(negedge clk);
    #(0.5) start = 1'b1;
    #(1.5) start = 1'b0;
    check_quiet(20, "start of 1.5 ns between rising edges");

    // 2 ns across a rising edge: taken with the word of that edge
    drive_load(1'b0, 70, 20, 2.0, 1.5);
    repeat (3) @(posedge clk);
    wait_ready(CONVERT_LIMIT, ready);
    check(11, ready && trim === 7'd70, $sformatf("trim_load of 2 ns across a rising edge: trim %0d, expected 70", trim));
    drive_load(1'b1, 0, 1, 2.0, 1.5);
    repeat (4) @(negedge clk);
    expect_delay = 1;
    check(11, dut.ctrl.count_delay === 2'd1,
          $sformatf("delay_load of 2 ns across a rising edge: count_delay %0d, expected 1", dut.ctrl.count_delay));
  endtask

  // --------------------------------------------------------------------------
  // Upset state register
  // --------------------------------------------------------------------------
  // The state register is forced to an unused encoding for one rising edge,
  // in idle and in the ramp of a conversion, and must return to idle.
  task automatic upset_state(input int encoding);
    @(negedge clk);
    force dut.ctrl.state[2] = 1'b1;
    if (encoding == 5 || encoding == 7) force dut.ctrl.state[0] = 1'b1;
    else                                force dut.ctrl.state[0] = 1'b0;
    if (encoding >= 6) force dut.ctrl.state[1] = 1'b1;
    else               force dut.ctrl.state[1] = 1'b0;
    @(negedge clk);
    release dut.ctrl.state[0];
    release dut.ctrl.state[1];
    release dut.ctrl.state[2];
  endtask

  task automatic run_upset();
    bit ready;
    reset_and_release(TRIALS);
    plan_search(2);
    wait_ready(SEARCH_LIMIT, ready);
    for (int encoding = 5; encoding <= 7; encoding++) begin
      upset_state(encoding);
      repeat (2) @(negedge clk);
      check(12, dut.ctrl.state === 3'd0 && busy === 1'b0,
            $sformatf("state %0d in idle: state %0d busy %b two cycles later, expected idle and 0", encoding,
                      dut.ctrl.state, busy));
      fork
        begin
          pulse_start();
          wait_ready(CONVERT_LIMIT, ready);
          check(12, ready, $sformatf("state %0d in the ramp: busy still high %0d cycles after start", encoding,
                                     CONVERT_LIMIT));
        end
        begin
          @(posedge steer);
          repeat (20) @(negedge clk);
          upset_state(encoding);
        end
      join
      convert_at(plan_final, 10.5, 40.5, 80.5, 120.5, $sformatf("conversion after state %0d in the ramp", encoding));
    end
  endtask

endmodule

// ----------------------------------------------------------------------------
// Controller alone, with trips driven at set times
// ----------------------------------------------------------------------------
// EDGE picks the edge that the trips are swept across: 0 arming (steering
// edge), 1 early sample, 2 freeze (entry of code 127), 3 code register.
module sweep_unit #(
  parameter string LABEL = "arming edge",
  parameter int    EDGE  = 0
) (
  input logic clk
);

  localparam real HALF_PERIOD  = 2.5;    // ns
  localparam int  TOP_CODE     = 127;
  localparam int  REGISTER_AT  = 131;    // half-periods after the steering edge
  localparam int  TRIP_END     = 136;    // trips fall after the latches clear
  localparam int  OFFSETS      = 21;
  localparam real STEP         = 0.1;    // ns
  localparam real SELECT_LEAD  = 10.0;   // ns, select rises two cycles before steer
  localparam real RACE         = 0.002;  // half-periods either side of an edge
  localparam int  STRAPPED     = 60;
  localparam int  READY_LIMIT  = 2000;   // cycles

  logic       rst_n      = 1'b0;
  logic       bias_good  = 1'b1;
  logic       start      = 1'b0;
  logic       trim_load  = 1'b1;
  logic [6:0] trim_in    = 7'(STRAPPED);
  logic       delay_load = 1'b0;
  logic [1:0] delay_in   = '0;
  logic [4:0] trip       = '0;

  logic       samp, az, sel, ramp_reset, steer, half;
  logic [6:0] trim, cal_code, code0, code1, code2, code3;
  logic       busy, cal_done, cal_fault, bias_lost;

  rowramp_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .bias_good(bias_good), .start(start), .trim_load(trim_load),
    .trim_in(trim_in), .delay_load(delay_load), .delay_in(delay_in), .trip(trip),
    .samp(samp), .az(az), .sel(sel), .ramp_reset(ramp_reset), .steer(steer), .half(half),
    .trim(trim), .busy(busy), .cal_done(cal_done), .cal_fault(cal_fault), .bias_lost(bias_lost),
    .cal_code(cal_code),
    .code0(code0), .code1(code1), .code2(code2), .code3(code3)
  );

  task automatic check(input bit passed, input string text);
    logic_bench.checks[6]++;
    if (!passed) begin
      logic_bench.failed[6]++;
      $display("FAIL %s, case 6: %s", LABEL, text);
    end
  endtask

  function automatic int code_at(input real at, input int delay);
    int n;
    if (at < 0.0) return 0;
    n = int'($floor(at)) - delay;
    return n < 0 ? 0 : n > TOP_CODE ? TOP_CODE : n;
  endfunction

  function automatic real edge_at(input int delay);
    case (EDGE)
      0:       return 0.0;
      1:       return 2.0;
      2:       return delay + TOP_CODE;
      default: return REGISTER_AT;
    endcase
  endfunction

  real steer_seen;
  always @(posedge steer) steer_seen = $realtime;

  task automatic wait_idle(output bit ready);
    ready = 1'b0;
    for (int cycle = 0; cycle < READY_LIMIT && !ready; cycle++) begin
      @(posedge clk);
      #(0.1);
      ready = cal_done === 1'b1 && busy === 1'b0;
    end
  endtask

  // Channel c trips at offset (step + 4 c) mod 21, so over 21 conversions
  // every channel sees every offset.
  task automatic sweep_once(input int delay, input int step);
    real        at [5];
    int         order [5];
    int         swap;
    real        steer_time;
    bit         ready;
    logic [6:0] seen [5];
    int         low, high;
    for (int ch = 0; ch < 5; ch++) begin
      at[ch]    = edge_at(delay) + (-1.0 + STEP * ((step + 4 * ch) % OFFSETS)) / HALF_PERIOD;
      order[ch] = ch;
    end
    for (int i = 0; i < 5; i++)
      for (int j = i + 1; j < 5; j++)
        if (at[order[j]] < at[order[i]]) begin
          swap     = order[i];
          order[i] = order[j];
          order[j] = swap;
        end
    fork
      begin
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
      end
      begin
        @(posedge sel);
        steer_time = $realtime + SELECT_LEAD;
        for (int i = 0; i < 5; i++) begin
          #(steer_time + at[order[i]] * HALF_PERIOD - $realtime);
          trip[order[i]] = 1'b1;
        end
        #(steer_time + TRIP_END * HALF_PERIOD - $realtime);
        trip = '0;
      end
    join
    wait_idle(ready);
    check(ready && steer_seen == steer_time,
          $sformatf("count_delay %0d, step %0d: ready %b, steering edge at %.3f ns, expected %.3f ns", delay, step,
                    ready, steer_seen, steer_time));
    seen = '{code0, code1, code2, code3, cal_code};
    for (int ch = 0; ch < 5; ch++) begin
      low  = code_at(at[ch] - RACE, delay);
      high = code_at(at[ch] + RACE, delay);
      check(seen[ch] === 7'(low) || seen[ch] === 7'(high),
            $sformatf("count_delay %0d, channel %0d, trip %+.1f ns from the edge at %.0f half-periods: code %0d, expected %0d%s",
                      delay, ch, (at[ch] - edge_at(delay)) * HALF_PERIOD, edge_at(delay), seen[ch], low,
                      low == high ? "" : $sformatf(" or %0d", high)));
    end
  endtask

  task automatic run();
    bit ready;
    #(7.3);
    @(negedge clk) rst_n = 1'b1;
    wait_idle(ready);
    check(ready, "strapped trim: cal_done not set");
    trim_load = 1'b0;
    for (int delay = 1; delay <= 2; delay++) begin
      @(negedge clk);
      delay_in   = 2'(delay - 1);
      delay_load = 1'b1;
      repeat (3) @(negedge clk);
      delay_load = 1'b0;
      repeat (3) @(negedge clk);
      check(ctrl.count_delay === 2'(delay), $sformatf("count_delay %0d, expected %0d", ctrl.count_delay, delay));
      for (int step = 0; step < OFFSETS; step++) sweep_once(delay, step);
    end
  endtask

endmodule

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------
module logic_bench;

  localparam real HALF_PERIOD = 2.5;       // ns
  localparam real TIME_LIMIT  = 200000.0;  // ns
  localparam int  CASES       = 12;

  int checks [1:CASES];
  int failed [1:CASES];
  int unknown_outputs = 0;

  initial begin
    for (int case_number = 1; case_number <= CASES; case_number++) begin
      checks[case_number] = 0;
      failed[case_number] = 0;
    end
  end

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
  logic_unit #(.LABEL("held"))                          held       (.clk(clk));
  logic_unit #(.LABEL("bias"))                          bias       (.clk(clk));
  logic_unit #(.LABEL("codes, delay 1"))                codes_1    (.clk(clk));
  logic_unit #(.LABEL("codes, delay 2"), .SLOPE_UNIT(12.0)) codes_2 (.clk(clk));
  logic_unit #(.LABEL("codes, delay_in 3"), .SLOPE_UNIT(18.0)) codes_3 (.clk(clk));
  logic_unit #(.LABEL("release, searched"))             release_0  (.clk(clk));
  logic_unit #(.LABEL("release, searched"))             release_1  (.clk(clk));
  logic_unit #(.LABEL("release, strapped"))             release_2  (.clk(clk));
  logic_unit #(.LABEL("release, loaded"))               release_3  (.clk(clk));
  logic_unit #(.LABEL("bias_lost"))                     lost       (.clk(clk));
  logic_unit #(.LABEL("busy"))                          busy_edges (.clk(clk));
  logic_unit #(.LABEL("load rule"))                     load_rule  (.clk(clk));
  logic_unit #(.LABEL("upset"))                         upset      (.clk(clk));
  sweep_unit #(.LABEL("arming edge"),   .EDGE(0))       arming     (.clk(clk));
  sweep_unit #(.LABEL("early sample"),  .EDGE(1))       sample     (.clk(clk));
  sweep_unit #(.LABEL("freeze edge"),   .EDGE(2))       freeze     (.clk(clk));
  sweep_unit #(.LABEL("register edge"), .EDGE(3))       register   (.clk(clk));

  // --------------------------------------------------------------------------
  // Totals
  // --------------------------------------------------------------------------
  task automatic report();
    string titles [1:CASES] = '{"Gray count and count_delay", "codes", "start-up search",
                                "half-unit cell at the steering edge",
                                "reset, loads and starts while busy",
                                "trips swept across the latch edges", "start-up wait and bias_good",
                                "reset released across the clock cycle", "bias_lost",
                                "busy on every edge", "load rule", "upset state register"};
    int failures = 0;
    for (int case_number = 1; case_number <= CASES; case_number++) begin
      $display("case %0d, %s: %0d checks, %0d failed", case_number, titles[case_number],
               checks[case_number], failed[case_number]);
      failures += failed[case_number];
    end
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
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
      held.run_held(66);
      bias.run_bias(62);
      codes_1.run_every_code(0, 1);
      codes_2.run_every_code(1, 2);
      codes_3.run_every_code(3, 2);
      release_0.run_release_sweep(0, 0, 24, 0);
      release_1.run_release_sweep(0, 25, 49, 0);
      release_2.run_release_sweep(1, 0, 49, 90);
      release_3.run_release_sweep(2, 0, 49, 30);
      lost.run_bias_lost(45);
      busy_edges.run_busy(52);
      load_rule.run_load_rule();
      upset.run_upset();
      arming.run();
      sample.run();
      freeze.run();
      register.run();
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
