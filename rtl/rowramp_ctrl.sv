// ============================================================================
// rowramp_ctrl.sv: sequencer, Gray count, latches and trim search
// ============================================================================

module rowramp_ctrl (
  input  logic       clk,
  input  logic       rst_n,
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
  output logic [6:0] cal_code,
  output logic [6:0] code0,
  output logic [6:0] code1,
  output logic [6:0] code2,
  output logic [6:0] code3
);

  // --------------------------------------------------------------------------
  // Timing, in clock cycles
  // --------------------------------------------------------------------------
  localparam int WAIT_CYCLES   = 600;  // 3 us for the reference and bias lines
  localparam int HOLD_START    = 15;
  localparam int RESET_OFF     = 16;
  localparam int ZERO_START    = 17;
  // Select takes two cycles, so the step that node P puts on the ramp bus
  // through the preamps has settled before the release and before the
  // latches arm.
  localparam int SELECT_START  = 19;
  localparam int RAMP_START    = 21;
  localparam int RECOVER_START = 86;
  localparam int LAST_CYCLE    = 89;
  localparam int TARGET_CODE   = 112;

  typedef enum logic [2:0] {
    IDLE, WAIT, TRIAL, VERIFY, CONVERT
  } state_t;

  state_t     state;
  logic [9:0] wait_count;
  logic [6:0] cycle;
  logic [2:0] bit_index;
  logic       running;
  logic       ramp_end;
  logic [2:0] count_delay;
  logic [6:0] kept_trim;
  logic       load_seen;
  logic       load_q;
  logic       load_request;
  logic       armed;

  logic [6:0] gray;
  logic [6:0] final_code [5];

  function automatic logic [5:0] binary_to_gray(input logic [5:0] b);
    return b ^ (b >> 1);
  endfunction

  // --------------------------------------------------------------------------
  // Phase outputs
  // --------------------------------------------------------------------------
  // Registered on the rising edge so that every switch control leaves the
  // bridge on a clock edge. The idle state is the sample phase, so the
  // channels track their inputs between conversions.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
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

  assign ramp_end = running && cycle == 7'(RECOVER_START - 1);

  // The latches stay armed one cycle past the ramp, so that the codes are
  // taken well before the latches clear.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                         armed <= 1'b0;
    else if (running && cycle == 7'(RAMP_START - 1))    armed <= 1'b1;
    else if (running && cycle == 7'(RECOVER_START))     armed <= 1'b0;
  end

  // --------------------------------------------------------------------------
  // Gray count on both clock edges
  // --------------------------------------------------------------------------
  // Code n is entered count_delay + n half-periods after the steering edge.
  // Even-to-odd steps flip only the least significant bit and odd-to-even
  // steps only the upper bits, so each half of the code lives in the edge
  // domain that owns its steps. Which domain that is depends on the parity of
  // count_delay, a static setting, so the selection below cannot glitch.
  logic [6:0] edges;          // rising edges since the steering edge
  logic       lsb_rise, lsb_fall;
  logic [5:0] upper_rise, upper_fall;
  logic [7:0] half_rise, half_fall;
  logic [7:0] n_rise, n_fall;
  logic [6:0] edges_next;
  logic       fall_step, fall_odd;
  logic [5:0] fall_gray;

  // The falling-edge step is decoded on the rising edge before it, from the
  // value that edges takes at that edge, so no arithmetic sits on a
  // half-period path.
  assign edges_next = !steer ? 7'd0 : (edges != 7'h7f) ? edges + 7'd1 : edges;
  assign half_rise  = {edges, 1'b0} + 8'd2;
  assign half_fall  = {edges_next, 1'b0} + 8'd1;
  assign n_rise     = half_rise - 8'(count_delay);
  assign n_fall     = half_fall - 8'(count_delay);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fall_step <= 1'b0;
      fall_odd  <= 1'b0;
      fall_gray <= '0;
    end else begin
      fall_step <= n_fall >= 8'd1 && n_fall <= 8'd127;
      fall_odd  <= n_fall[0];
      fall_gray <= binary_to_gray(n_fall[6:1]);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edges      <= '0;
      lsb_rise   <= 1'b0;
      upper_rise <= '0;
    end else if (!steer) begin
      edges      <= '0;
      lsb_rise   <= 1'b0;
      upper_rise <= '0;
    end else begin
      if (edges != 7'h7f) edges <= edges + 7'd1;
      if (n_rise >= 8'd1 && n_rise <= 8'd127) begin
        if (n_rise[0]) lsb_rise   <= ~lsb_rise;
        else           upper_rise <= binary_to_gray(n_rise[6:1]);
      end
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lsb_fall   <= 1'b0;
      upper_fall <= '0;
    end else if (!steer) begin
      lsb_fall   <= 1'b0;
      upper_fall <= '0;
    end else if (fall_step) begin
      if (fall_odd) lsb_fall   <= ~lsb_fall;
      else          upper_fall <= fall_gray;
    end
  end

  assign gray = count_delay[0] ? {upper_fall, lsb_rise} : {upper_rise, lsb_fall};

  // --------------------------------------------------------------------------
  // Channel latches
  // --------------------------------------------------------------------------
  for (genvar ch = 0; ch < 5; ch++) begin : g_latch
    trip_latch latch (
      .clk      (clk),
      .rst_n    (rst_n),
      .trip     (trip[ch]),
      .armed    (armed),
      .arm_edge (running && cycle == 7'(RAMP_START - 1)),
      .gray     (gray),
      .code     (final_code[ch])
    );
  end

  // trim_load acts on its level while reset ends and on its rising edge after
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) load_q <= 1'b0;
    else        load_q <= trim_load;
  end

  // An edge during a conversion is held until the controller is idle, so a
  // load is never lost to a running search or conversion.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                           load_request <= 1'b0;
    else if (state == WAIT || (state == IDLE && !running)) load_request <= 1'b0;
    else if (trim_load && !load_q)                        load_request <= 1'b1;
  end

  // more current, faster ramp, lower code
  assign kept_trim = (final_code[4] < 7'(TARGET_CODE)) ? trim & ~(7'd1 << bit_index) : trim;

  // --------------------------------------------------------------------------
  // Count-start delay register
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                   count_delay <= 3'd2;
    else if (delay_load && !busy) count_delay <= {1'b0, delay_in} + 3'd1;
  end

  // --------------------------------------------------------------------------
  // Sequencer and trim search
  // --------------------------------------------------------------------------
  // The half-unit cell is off only during search trials and on for every
  // other conversion, loaded trim included, so one code gives one ramp.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= WAIT;
      wait_count  <= '0;
      cycle       <= '0;
      running     <= 1'b0;
      bit_index   <= 3'd6;
      trim        <= '0;
      half        <= 1'b0;
      busy        <= 1'b1;
      cal_done    <= 1'b0;
      cal_fault   <= 1'b0;
      cal_code    <= '0;
      code0       <= '0;
      code1       <= '0;
      code2       <= '0;
      code3       <= '0;
      load_seen   <= 1'b0;
    end else begin
      if (running) begin
        cycle <= (cycle == 7'(LAST_CYCLE)) ? '0 : cycle + 7'd1;
        if (cycle == 7'(LAST_CYCLE)) begin
          running <= 1'b0;
          if (state == IDLE) busy <= 1'b0;
        end
      end

      if (ramp_end) cal_code <= final_code[4];

      case (state)
        WAIT: begin
          if (trim_load) begin
            trim      <= trim_in;
            half      <= 1'b1;
            load_seen <= 1'b1;
            state     <= VERIFY;
          end else if (wait_count == 10'(WAIT_CYCLES - 1)) begin
            trim      <= 7'b1000000;
            half      <= 1'b0;
            state     <= TRIAL;
          end else begin
            wait_count <= wait_count + 10'd1;
          end
        end

        TRIAL: begin
          if (ramp_end) begin
            if (bit_index == 3'd0) begin
              trim  <= kept_trim;
              half  <= 1'b1;
              state <= VERIFY;
            end else begin
              trim      <= kept_trim | (7'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
            end
          end else if (!running) begin
            running <= 1'b1;
          end
        end

        VERIFY: begin
          if (ramp_end) begin
            cal_done  <= 1'b1;
            cal_fault <= !load_seen && (trim == 7'd0 || trim == 7'd127);
            state     <= IDLE;
          end else if (!running) begin
            running <= 1'b1;
          end
        end

        CONVERT: begin
          if (ramp_end) begin
            code0 <= final_code[0];
            code1 <= final_code[1];
            code2 <= final_code[2];
            code3 <= final_code[3];
            state <= IDLE;
          end else if (!running) begin
            running <= 1'b1;
          end
        end

        default: begin
          if (running) begin
            // the last conversion is still recovering
          end else if ((trim_load && !load_q) || load_request) begin
            trim      <= trim_in;
            half      <= 1'b1;
            load_seen <= 1'b1;
            busy      <= 1'b1;
            cal_done  <= 1'b0;
            state     <= VERIFY;
          end else if (start) begin
            busy    <= 1'b1;
            state   <= CONVERT;
          end
        end
      endcase
    end
  end

endmodule
