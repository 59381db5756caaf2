// Lock and loss-of-lock detector on the running fb-to-reference count difference.

module lock_detect (
  input  logic       clk_i,
  input  logic       rst_ni,

  input  logic       arm_i,
  input  logic       clear_i,
  input  logic [9:0] count_i,

  // monitor readings
  output logic       reading_run_o,
  input  logic       reading_done_i,
  input  logic       reading_end_i,

  output logic       locked_o,
  output logic       lost_o
);

  localparam int unsigned LOCK_RUN = 512;  // a 0.4% error slips two counts within it

  logic [9:0]        count_prev_q;
  logic signed [1:0] diff_q, diff_d;
  logic [9:0]        run_q, run_d;
  logic              locked_q, locked_d;
  logic              lost_q, lost_d;

  // DIFFERENCE
  // The difference only ever holds -1, 0 or 1, because reaching 2 either clears it or
  // ends the lock. Edges are counted over the whole modulo range, so the burst after a
  // reference pause reads as a slip.
  logic [9:0]         edges;
  logic signed [11:0] diff_sum;
  logic signed [1:0]  diff_next;
  logic               slip, qualified;

  assign edges     = count_i - count_prev_q;
  assign diff_sum  = $signed({2'b00, edges}) + 12'(diff_q) - 12'sd1;
  assign diff_next = diff_sum[1:0];
  assign slip      = (diff_sum > 12'sd1) || (diff_sum < -12'sd1);
  assign qualified = (run_q == 10'(LOCK_RUN));

  // LOCK STATE
  always_comb begin
    diff_d   = diff_next;
    run_d    = qualified ? run_q : run_q + 1'b1;
    locked_d = locked_q;
    lost_d   = 1'b0;

    // A restarting register write drops lock at its own edge, a cycle before the sequencer
    // leaves tracking, so that STATUS never shows the new N as locked.
    if (!arm_i || clear_i) begin
      diff_d   = '0;
      run_d    = '0;
      locked_d = 1'b0;
    end else if (locked_q) begin
      if (slip || (reading_done_i && reading_end_i)) begin
        diff_d   = '0;
        run_d    = '0;
        locked_d = 1'b0;
        lost_d   = 1'b1;
      end
    end else if (slip) begin
      diff_d = '0;
      run_d  = '0;
    end else if (qualified && reading_done_i && !reading_end_i) begin
      locked_d = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_prev_q <= '0;
      diff_q       <= '0;
      run_q        <= '0;
      locked_q     <= 1'b0;
      lost_q       <= 1'b0;
    end else begin
      count_prev_q <= count_i;
      diff_q       <= diff_d;
      run_q        <= run_d;
      locked_q     <= locked_d;
      lost_q       <= lost_d;
    end
  end

  // Readings run back to back once the count has held, and a slip aborts the one under way.
  assign reading_run_o = arm_i && (locked_q || qualified);
  assign locked_o      = locked_q;
  assign lost_o        = lost_q;

endmodule
