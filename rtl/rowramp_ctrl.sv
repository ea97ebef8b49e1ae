// ============================================================================
// rowramp_ctrl.sv: sequencer, Gray count, latches and trim search
// ============================================================================

module rowramp_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bias_good,
  input  logic       start,
  input  logic       trim_load,
  input  logic [6:0] trim_in,
  input  logic       delay_load,
  input  logic [1:0] delay_in,
  input  logic [4:0] trip,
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
  output logic [6:0] code3
);

  // --------------------------------------------------------------------------
  // Timing, in clock cycles
  // --------------------------------------------------------------------------
  localparam int SETTLE_CYCLES = 16;   // after bias_good, for the DAC gate line
  localparam int HOLD_START    = 15;
  localparam int RESET_OFF     = 16;
  localparam int ZERO_START    = 17;
  // Select takes two cycles, so the step that node P puts on the ramp bus
  // through the preamps has settled before the release and before the
  // latches arm.
  localparam int SELECT_START  = 19;
  localparam int RAMP_START    = 21;
  localparam int RECOVER_START = 86;
  localparam int READ_CYCLE    = 87;
  localparam int LAST_CYCLE    = 89;
  localparam int TARGET_CODE   = 112;
  localparam int FIRST_TRIAL   = 64;

  localparam int SETTLE_WIDTH  = $clog2(SETTLE_CYCLES + 1);

  typedef enum logic [2:0] {
    IDLE, WAIT, TRIAL, VERIFY, CONVERT
  } state_t;

  // --------------------------------------------------------------------------
  // Reset and input synchronisers
  // --------------------------------------------------------------------------
  // rst_n asserts at once and releases on a clock edge, through two flops.
  // Every rising-edge register is reset from reset_sync. The falling-edge
  // registers take their release from reset_fall half a period later, so
  // that their recovery is timed over a whole period.
  logic reset_meta, reset_fall;
  /* verilator lint_off SYNCASYNCNET */
  logic reset_sync;
  /* verilator lint_on SYNCASYNCNET */

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_sync <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_sync <= reset_meta;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) reset_fall <= 1'b0;
    else        reset_fall <= reset_sync;
  end

  logic bias_meta, bias_sync, bias_ok;
  logic start_prev;

  // bias_ok is one flop behind the synchroniser, as the load requests are,
  // so a trim strapped through reset and the search start their settle
  // count on the same edge.
  always_ff @(posedge clk or negedge reset_sync) begin
    if (!reset_sync) begin
      bias_meta  <= 1'b0;
      bias_sync  <= 1'b0;
      bias_ok    <= 1'b0;
      start_prev <= 1'b0;
    end else begin
      bias_meta  <= bias_good;
      bias_sync  <= bias_meta;
      bias_ok    <= bias_sync;
      start_prev <= start;
    end
  end

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------
  state_t                  state;
  logic [SETTLE_WIDTH-1:0] settle_count;
  logic                    settled;
  logic                    ready;
  logic [6:0]              cycle;
  logic [2:0]              bit_index;
  logic                    running;
  logic                    idle;
  logic                    codes_ready;
  logic                    delay_two;
  logic [1:0]              count_delay;
  logic [6:0]              kept_trim;
  logic                    load_seen;
  logic                    start_pending;
  logic                    start_accept;
  logic                    lost_seen;
  logic                    lost_now;
  logic                    lost_late;
  // armed clears the latches asynchronously and the rising count on the
  // clock, from one register.
  /* verilator lint_off SYNCASYNCNET */
  logic                    armed;
  /* verilator lint_on SYNCASYNCNET */
  logic                    armed_fall;
  logic                    take_early;
  logic                    take_code;
  logic                    take_code_fall;
  logic                    take_pattern;
  logic                    take_pattern_fall;
  logic                    ending;

  logic [6:0] final_code [5];
  logic [6:0] shown_code [5];

  // Every load pin takes its word through the same capture.
  logic       trim_request, trim_accept;
  logic [6:0] trim_word;
  logic       delay_request;
  logic [1:0] delay_word;

  load_capture #(.WIDTH(7)) trim_capture (
    .clk     (clk),
    .reset_n (reset_sync),
    .load    (trim_load),
    .data    (trim_in),
    .accept  (trim_accept),
    .request (trim_request),
    .value   (trim_word)
  );

  load_capture #(.WIDTH(2)) delay_capture (
    .clk     (clk),
    .reset_n (reset_sync),
    .load    (delay_load),
    .data    (delay_in),
    .accept  (idle),
    .request (delay_request),
    .value   (delay_word)
  );

  function automatic logic [5:0] binary_to_gray(input logic [5:0] b);
    return b ^ (b >> 1);
  endfunction

  // --------------------------------------------------------------------------
  // Phase outputs
  // --------------------------------------------------------------------------
  // Registered on the rising edge so that every switch control leaves the
  // bridge on a clock edge. The idle state is the sample phase, so the
  // channels track their inputs between conversions.
  always_ff @(posedge clk or negedge reset_sync) begin
    if (!reset_sync) begin
      samp       <= 1'b1;
      az         <= 1'b1;
      sel        <= 1'b0;
      ramp_reset <= 1'b1;
      steer      <= 1'b0;
    end else if (running) begin
      case (cycle)
        7'(HOLD_START - 1):    samp       <= 1'b0;
        7'(RESET_OFF - 1):     ramp_reset <= 1'b0;
        7'(ZERO_START - 1):    az         <= 1'b0;
        7'(SELECT_START - 1):  sel        <= 1'b1;
        7'(RAMP_START - 1):    steer      <= 1'b1;
        7'(RECOVER_START - 1): begin
          steer      <= 1'b0;
          ramp_reset <= 1'b1;
          sel        <= 1'b0;
          az         <= 1'b1;
          samp       <= 1'b1;
        end
        default: ;
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Latch control
  // --------------------------------------------------------------------------
  // The latches arm on the steering edge and take the early level on the
  // rising edge after it. Their contents are held on the falling edge 131
  // half-periods after the steering edge and the latches clear on the next
  // rising edge. The sequencer reads the codes one cycle later.
  always_ff @(posedge clk or negedge reset_sync) begin
    if (!reset_sync) begin
      armed        <= 1'b0;
      take_early   <= 1'b0;
      take_code    <= 1'b0;
      take_pattern <= 1'b0;
      lost_late    <= 1'b0;
    end else begin
      if (running && cycle == 7'(RAMP_START - 1))      armed <= 1'b1;
      else if (running && cycle == 7'(RECOVER_START))  armed <= 1'b0;
      take_early <= running && cycle == 7'(RAMP_START - 1);
      take_code  <= running && cycle == 7'(RECOVER_START - 2);
      take_pattern <= running && cycle == 7'(RECOVER_START - 2) && state == CONVERT;
      lost_late    <= running && (cycle == 7'(RECOVER_START) || cycle == 7'(READ_CYCLE))
                      && state == CONVERT;
    end
  end

  // falling-edge copies for the falling-edge registers
  always_ff @(negedge clk or negedge reset_fall) begin
    if (!reset_fall) begin
      armed_fall        <= 1'b0;
      take_code_fall    <= 1'b0;
      take_pattern_fall <= 1'b0;
    end else begin
      armed_fall        <= armed;
      take_code_fall    <= take_code;
      take_pattern_fall <= take_pattern;
    end
  end

  assign codes_ready = running && cycle == 7'(READ_CYCLE);

  // --------------------------------------------------------------------------
  // Gray count on both clock edges
  // --------------------------------------------------------------------------
  // Code n is entered count_delay + n half-periods after the steering edge,
  // runs to 127 and holds there until the latches clear. Even-to-odd steps
  // flip only the least significant bit and odd-to-even steps only the upper
  // bits, so each half of the code lives in the edge domain that owns its
  // steps: the rising edge owns the least significant bit at count_delay 1
  // and the upper bits at count_delay 2. The other domain's bits stay 0, and
  // every latch captures both domains, so no gate sits between a count
  // register and the latches. Each domain steps from a count of its own
  // edges, a period old, and the falling domain sees armed through
  // armed_fall. At every edge the count holds the upper half of the code
  // that its domain enters when it owns the upper bits. The freeze flag
  // rises with the step into 127 in the domain that owns it.
  logic [6:0] rise_count, fall_count;
  logic       lsb_rise, lsb_fall;
  logic [5:0] upper_rise, upper_fall;
  logic       freeze_rise, freeze_fall;
  logic       delay_one;

  assign delay_one = count_delay == 2'd1;

  always_ff @(posedge clk or negedge reset_sync) begin
    if (!reset_sync) begin
      rise_count  <= '0;
      lsb_rise    <= 1'b0;
      upper_rise  <= '0;
      freeze_rise <= 1'b0;
    end else if (!armed) begin
      rise_count  <= '0;
      lsb_rise    <= 1'b0;
      upper_rise  <= '0;
      freeze_rise <= 1'b0;
    end else if (rise_count <= 7'd63) begin
      rise_count <= rise_count + 7'd1;
      if (delay_one) lsb_rise   <= ~lsb_rise;
      else           upper_rise <= binary_to_gray(rise_count[5:0]);
      if (delay_one && rise_count == 7'd63) freeze_rise <= 1'b1;
    end
  end

  // fall_count starts at 1, because armed_fall holds off the first falling
  // step by a period
  always_ff @(negedge clk or negedge reset_fall) begin
    if (!reset_fall) begin
      fall_count  <= 7'd1;
      lsb_fall    <= 1'b0;
      upper_fall  <= '0;
      freeze_fall <= 1'b0;
    end else if (!armed_fall) begin
      fall_count  <= 7'd1;
      lsb_fall    <= 1'b0;
      upper_fall  <= '0;
      freeze_fall <= 1'b0;
    end else if (fall_count <= 7'd64) begin
      fall_count <= fall_count + 7'd1;
      if (!delay_one)                  lsb_fall   <= ~lsb_fall;
      else if (fall_count <= 7'd63)    upper_fall <= binary_to_gray(fall_count[5:0]);
      if (!delay_one && fall_count == 7'd64) freeze_fall <= 1'b1;
    end
  end

  // --------------------------------------------------------------------------
  // Channel latches
  // --------------------------------------------------------------------------
  // The pattern channels hold only the codes of a pattern conversion, and
  // the calibration channel those of every conversion.
  logic [4:0] take_hold;

  assign take_hold = {take_code_fall, {4{take_pattern_fall}}};

  for (genvar ch = 0; ch < 5; ch++) begin : g_latch
    trip_latch latch (
      .clk          (clk),
      .reset_n      (reset_sync),
      .fall_reset_n (reset_fall),
      .trip         (trip[ch]),
      .armed        (armed),
      .freeze_rise  (freeze_rise),
      .freeze_fall  (freeze_fall),
      .take_early   (take_early),
      .take_code    (take_hold[ch]),
      .count_rise   ({upper_rise, lsb_rise}),
      .count_fall   ({upper_fall, lsb_fall}),
      .code         (final_code[ch]),
      .shown        (shown_code[ch])
    );
  end

  assign code0    = shown_code[0];
  assign code1    = shown_code[1];
  assign code2    = shown_code[2];
  assign code3    = shown_code[3];
  assign cal_code = shown_code[4];

  // more current, faster ramp, lower code
  assign kept_trim = (final_code[4] < 7'(TARGET_CODE)) ? trim & ~(7'd1 << bit_index) : trim;

  // --------------------------------------------------------------------------
  // Count-start delay register
  // --------------------------------------------------------------------------
  // delay_in 0 gives 1 half-period, and 1 to 3 give 2. A load is applied
  // only while the controller is idle, so the search runs at the delay
  // from reset. The delay is one register, delay_two, so that the SDC can
  // name it.
  assign idle        = state == IDLE && !running;
  assign count_delay = delay_two ? 2'd2 : 2'd1;

  always_ff @(posedge clk or negedge reset_sync) begin
    if (!reset_sync)                 delay_two <= 1'b1;
    else if (idle && delay_request)  delay_two <= delay_word != 2'd0;
  end

  // --------------------------------------------------------------------------
  // Bias status of a conversion
  // --------------------------------------------------------------------------
  // lost_seen collects the synchronised bias from the rising edge that
  // starts a conversion. lost_now adds the edge at hand, so at the read edge
  // it covers bias_good as sampled up to the end of the ramp. bias_lost is
  // held with the pattern codes on their hold edge and may still rise on
  // the next two falling edges, because the last samples of the ramp leave
  // the synchroniser only then. It reads 1 from reset until the first
  // pattern conversion.
  assign lost_now = lost_seen || !bias_sync;

  // Between conversions lost_seen follows both synchroniser outputs, so the
  // window joins the bias_ok sample that let the conversion begin.
  always_ff @(posedge clk or negedge reset_sync) begin
    if (!reset_sync)   lost_seen <= 1'b1;
    else if (!running) lost_seen <= !(bias_sync && bias_ok);
    else               lost_seen <= lost_now;
  end

  always_ff @(negedge clk or negedge reset_fall) begin
    if (!reset_fall)            bias_lost <= 1'b1;
    else if (take_pattern_fall) bias_lost <= lost_seen;
    else if (lost_late)         bias_lost <= bias_lost || lost_now;
  end

  // --------------------------------------------------------------------------
  // Sequencer and trim search
  // --------------------------------------------------------------------------
  // No conversion runs before bias_ok has been high for SETTLE_CYCLES with
  // the first conversion's code on the DAC. The half-unit cell is off only
  // during search trials and on for every other conversion, loaded trim
  // included, so one code gives one ramp.
  assign settled = settle_count == SETTLE_WIDTH'(SETTLE_CYCLES);
  assign ready   = settled && bias_ok;
  assign ending  = running && cycle == 7'(LAST_CYCLE);

  // start is synchronous to clk. A rise is a request in every state, and a
  // level is one whenever the controller could begin a conversion, so a
  // held start converts back to back with busy high throughout.
  assign start_accept = start && (!start_prev || idle || ending && state == IDLE);
  assign trim_accept  = trim_request && (state == WAIT || state == IDLE && idle && ready);

  always_ff @(posedge clk or negedge reset_sync) begin
    if (!reset_sync) begin
      state         <= WAIT;
      settle_count  <= '0;
      cycle         <= '0;
      running       <= 1'b0;
      bit_index     <= 3'd6;
      trim          <= 7'(FIRST_TRIAL);
      half          <= 1'b0;
      busy          <= 1'b1;
      cal_done      <= 1'b0;
      cal_fault     <= 1'b0;
      load_seen     <= 1'b0;
      start_pending <= 1'b0;
    end else begin
      if (running) begin
        cycle <= ending ? '0 : cycle + 7'd1;
        if (ending) running <= 1'b0;
      end

      // settle count, cleared while the bias is low
      if (!bias_ok)      settle_count <= '0;
      else if (!settled) settle_count <= settle_count + 1'b1;

      // a start that cannot be served now is held
      if (start_accept) start_pending <= 1'b1;

      // busy from the edge that accepts a request until its codes or its
      // verify are in
      if (start_accept || trim_request)
        busy <= 1'b1;
      else if (state == IDLE && !start_pending && (!running || ending))
        busy <= 1'b0;

      case (state)
        WAIT: begin
          if (trim_accept) begin
            trim         <= trim_word;
            half         <= 1'b1;
            load_seen    <= 1'b1;
            settle_count <= '0;
          end else if (ready && !running) begin
            bit_index <= 3'd6;
            if (load_seen) state <= VERIFY;
            else           state <= TRIAL;
          end
        end

        TRIAL, VERIFY: begin
          if (codes_ready ? lost_now : !running && !bias_ok) begin
            // the bias fell: the start-up begins again from the wait
            state        <= WAIT;
            settle_count <= '0;
            if (!load_seen) begin
              trim <= 7'(FIRST_TRIAL);
              half <= 1'b0;
            end
          end else if (codes_ready && state == TRIAL) begin
            if (bit_index == 3'd0) begin
              trim  <= kept_trim;
              half  <= 1'b1;
              state <= VERIFY;
            end else begin
              trim      <= kept_trim | (7'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
            end
          end else if (codes_ready) begin
            cal_done  <= 1'b1;
            cal_fault <= !load_seen && (trim == 7'd0 || trim == 7'd127);
            state     <= IDLE;
          end else if (!running) begin
            running <= 1'b1;
          end
        end

        CONVERT: begin
          if (codes_ready) begin
            state <= IDLE;
          end else if (!running) begin
            running <= 1'b1;
          end
        end

        IDLE: begin
          // a conversion waits for the bias, and a load goes ahead of a start
          if (idle && ready) begin
            if (trim_accept) begin
              trim         <= trim_word;
              half         <= 1'b1;
              load_seen    <= 1'b1;
              cal_done     <= 1'b0;
              state        <= VERIFY;
            end else if (start_accept || start_pending) begin
              start_pending <= 1'b0;
              state         <= CONVERT;
            end
          end
        end

        // an upset state register returns to idle
        default: state <= IDLE;
      endcase
    end
  end

endmodule
