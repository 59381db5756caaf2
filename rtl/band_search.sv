// Band search by fb counts at the preset, three binary steps and one neighbour.

module band_search (
  input  logic       clk_i,
  input  logic       rst_ni,

  input  logic       load_i,
  input  logic [2:0] load_band_i,
  input  logic       start_i,
  input  logic       stop_i,

  input  logic [9:0] count_i,

  output logic [2:0] band_o,
  output logic       done_o,
  output logic       fault_o
);

  localparam int unsigned BAND_SETTLE  = 8;       // ring settling and the Gray crossing lag
  localparam int unsigned WINDOW       = 64;      // reference cycles a count
  localparam logic [9:0]  TARGET       = 10'd64;  // fb runs at the reference in lock, for every N
  localparam logic [9:0]  END_LOW_MAX  = 10'd72;  // band 0 tunes 22 to 28% below its preset point (tests/cases/bands_*.txt)
  localparam logic [9:0]  END_HIGH_MIN = 10'd55;  // band 7 tunes 12.0 to 16.5% above it
  localparam logic [19:0] UPPER_PRODUCT = 20'd4221;  // TARGET^2 * exp(0.03)

  typedef enum logic [1:0] {
    StIdle,
    StSettle,
    StCount
  } state_e;

  state_e     state_q, state_d;
  logic [5:0] timer_q, timer_d;
  logic [1:0] trial_q, trial_d;        // 0 to 2 binary steps, 3 the neighbour
  logic [2:0] band_q, band_d;
  logic [9:0] start_count_q, start_count_d;
  logic [2:0] last_band_q, last_band_d;
  logic [9:0] last_count_q, last_count_d;
  logic       done_q, done_d;
  logic       fault_q, fault_d;

  // WINDOW COUNT
  logic [9:0] window;
  logic       slow;
  logic       upper_half;
  logic [9:0] lower_count, upper_count;
  logic       opposite;

  assign window     = count_i - start_count_q;
  assign slow       = (window < TARGET);
  assign upper_half = band_q[2];

  // choice between the last binary step and its neighbour
  logic       take_neighbour;
  logic       take_upper;
  logic [2:0] chosen_band;
  logic [9:0] chosen_count;

  assign lower_count = (band_q < last_band_q) ? window : last_count_q;
  assign upper_count = (band_q < last_band_q) ? last_count_q : window;
  assign opposite    = (lower_count < TARGET) && (upper_count > TARGET);

  // At tt and fast a band tunes 3 to 10% less far up from the preset than down, so of two bands
  // on either side of the target the upper one is kept unless it misses by 3% more in frequency:
  // the product of the counts is held against TARGET^2 * exp(0.03). On one side the nearer wins.
  assign take_upper     = opposite ? (20'(lower_count) * 20'(upper_count) < UPPER_PRODUCT)
                                   : (upper_count <= TARGET);
  assign take_neighbour = take_upper == (band_q > last_band_q);
  assign chosen_band    = take_neighbour ? band_q : last_band_q;
  assign chosen_count   = take_neighbour ? window : last_count_q;

  // end bands are judged on their outer side only
  function automatic logic end_band_fails(logic [2:0] band, logic [9:0] count);
    return ((band == 3'd0) && (count > END_LOW_MAX)) ||
           ((band == 3'd7) && (count < END_HIGH_MIN));
  endfunction

  // STEPS
  always_comb begin
    state_d       = state_q;
    timer_d       = timer_q + 1'b1;
    trial_d       = trial_q;
    band_d        = band_q;
    start_count_d = start_count_q;
    last_band_d   = last_band_q;
    last_count_d  = last_count_q;
    done_d        = 1'b0;
    fault_d       = 1'b0;

    if (load_i) begin
      state_d = StIdle;
      band_d  = load_band_i;
    end else if (start_i) begin
      state_d = StSettle;
      timer_d = '0;
      trial_d = 2'd0;
      band_d  = 3'd4;
    end else if (stop_i) begin
      state_d = StIdle;
    end else begin
      case (state_q)
        StSettle: begin
          if (timer_q == 6'(BAND_SETTLE - 1)) begin
            state_d       = StCount;
            timer_d       = '0;
            start_count_d = count_i;
          end
        end

        StCount: begin
          if (timer_q == 6'(WINDOW - 1)) begin
            state_d = StSettle;
            timer_d = '0;
            trial_d = trial_q + 1'b1;

            case (trial_q)
              // too slow keeps the bit under test, then the next bit is tried
              2'd0: band_d = {slow, 2'b10};
              2'd1: band_d = {upper_half, slow, 1'b1};

              // The last binary band is always odd. Only band 7 can lack a neighbour on the
              // side its count points to.
              2'd2: begin
                last_band_d  = band_q;
                last_count_d = window;
                if ((window == TARGET) || (slow && (band_q == 3'd7))) begin
                  state_d = StIdle;
                  done_d  = 1'b1;
                  fault_d = end_band_fails(band_q, window);
                end else begin
                  band_d = slow ? band_q + 1'b1 : band_q - 1'b1;
                end
              end

              default: begin
                state_d = StIdle;
                band_d  = chosen_band;
                done_d  = 1'b1;
                fault_d = end_band_fails(chosen_band, chosen_count);
              end
            endcase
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
      state_q       <= StIdle;
      timer_q       <= '0;
      trial_q       <= '0;
      band_q        <= 3'd4;
      start_count_q <= '0;
      last_band_q   <= '0;
      last_count_q  <= '0;
      done_q        <= 1'b0;
      fault_q       <= 1'b0;
    end else begin
      state_q       <= state_d;
      timer_q       <= timer_d;
      trial_q       <= trial_d;
      band_q        <= band_d;
      start_count_q <= start_count_d;
      last_band_q   <= last_band_d;
      last_count_q  <= last_count_d;
      done_q        <= done_d;
      fault_q       <= fault_d;
    end
  end

  assign band_o  = band_q;
  assign done_o  = done_q;
  assign fault_o = fault_q;

endmodule
