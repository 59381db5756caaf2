// Start-up sequencer: preset, band search, lock wait, one retry and the fault.

module sequencer (
  input  logic       clk_i,
  input  logic       rst_ni,

  input  logic       enable_i,
  input  logic       restart_i,
  input  logic       manual_i,
  input  logic [2:0] preset_band_i,

  // band search
  output logic       band_load_o,
  output logic [2:0] band_load_value_o,
  output logic       search_start_o,
  output logic       search_stop_o,
  input  logic       search_done_i,
  input  logic       search_fault_i,

  // lock detector
  output logic       track_o,
  input  logic       locked_i,

  output logic       preset_o,
  output logic       busy_o,
  output logic       fault_o,
  output logic [1:0] fault_cause_o
);

  localparam int unsigned PRESET_SETTLE = 1024;  // 7.1 time constants of the preset (7 kOhm) on the filter (205 pF) at tt, 5.3 at slow
  localparam int unsigned TIMEOUT       = 2048;  // 32 windows of 64 cycles

  localparam logic [2:0] START_BAND = 3'd4;

  localparam logic [1:0] CauseSearch  = 2'd2;
  localparam logic [1:0] CauseTimeout = 2'd3;

  typedef enum logic [2:0] {
    StIdle,
    StSettle,
    StSearch,
    StTrack,
    StFault
  } state_e;

  state_e      state_q, state_d;
  logic [10:0] timer_q, timer_d;
  logic        retried_q, retried_d;
  logic        preset_q;

  logic settle_done, timed_out, enter_settle;

  assign settle_done = (timer_q == 11'(PRESET_SETTLE - 1));
  assign timed_out   = (timer_q == 11'(TIMEOUT - 1));

  // NEXT STATE
  always_comb begin
    state_d        = state_q;
    timer_d        = timer_q + 1'b1;
    retried_d      = retried_q;
    enter_settle   = 1'b0;
    search_start_o = 1'b0;
    fault_o        = 1'b0;
    fault_cause_o  = CauseSearch;

    if (!enable_i) begin
      state_d = StIdle;
      timer_d = '0;
    end else if (restart_i) begin
      state_d      = StSettle;
      timer_d      = '0;
      retried_d    = 1'b0;
      enter_settle = 1'b1;
    end else begin
      case (state_q)
        StSettle: begin
          if (settle_done) begin
            timer_d = '0;
            if (manual_i) begin
              state_d = StTrack;
            end else begin
              state_d        = StSearch;
              search_start_o = 1'b1;
            end
          end
        end

        StSearch: begin
          timer_d = '0;
          if (search_done_i) begin
            if (search_fault_i) begin
              state_d = StFault;
              fault_o = 1'b1;
            end else begin
              state_d = StTrack;
            end
          end
        end

        // The timer stays at zero while locked, so a loss of lock starts a fresh time-out.
        // A lock renews the retry for the next loss.
        StTrack: begin
          if (locked_i) begin
            timer_d   = '0;
            retried_d = 1'b0;
          end else if (timed_out) begin
            timer_d = '0;
            if (!retried_q) begin
              state_d      = StSettle;
              retried_d    = 1'b1;
              enter_settle = 1'b1;
            end else begin
              state_d       = StFault;
              fault_o       = 1'b1;
              fault_cause_o = CauseTimeout;
            end
          end
        end

        default: begin
          timer_d = '0;
        end
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= StIdle;
      timer_q   <= '0;
      retried_q <= 1'b0;
      preset_q  <= 1'b0;
    end else begin
      state_q   <= state_d;
      timer_q   <= timer_d;
      retried_q <= retried_d;
      preset_q  <= (state_d == StSettle) || (state_d == StSearch);
    end
  end

  // band control
  assign band_load_o       = enter_settle;
  assign band_load_value_o = manual_i ? preset_band_i : START_BAND;
  assign search_stop_o     = (state_q != StSearch);

  assign track_o  = (state_q == StTrack);
  assign preset_o = preset_q;
  // busy from the restart pulse itself, so that a restart from idle or from the fault state
  // shows in STATUS a cycle before the state follows
  assign busy_o   = restart_i || (state_q == StSettle) || (state_q == StSearch) ||
                    ((state_q == StTrack) && !locked_i);

endmodule
