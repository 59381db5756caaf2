// Phase monitor sequence and its four-step successive approximation of the DAC.

module monitor_sar (
  input  logic       clk_i,
  input  logic       rst_ni,

  input  logic       run_i,
  input  logic       cmp_out_i,

  // monitor controls, all on the falling edge
  output logic       rst_o,
  output logic       int_en_o,
  output logic       chop_o,
  output logic       dac_en_o,
  output logic       dac_side_o,
  output logic       cmp_clk_o,

  output logic       done_o,
  output logic [3:0] code_o
);

  // SCHEDULE
  // Cycle numbers within one reading. cmp_out is sampled on the rising edge half a cycle
  // after cmp_clk rises and again one cycle later, so a decision is used two cycles after
  // its comparator clock, where the DAC step that follows it starts.
  localparam int unsigned RESET_LEN  = 3;
  localparam int unsigned INT_LEN    = 256;
  localparam int unsigned SYNC_LAG   = 2;
  localparam int unsigned DAC_LEN_1  = 4;
  localparam int unsigned DAC_LEN_2  = 2;
  localparam int unsigned DAC_LEN_3  = 1;
  localparam int unsigned INT_START  = RESET_LEN;
  localparam int unsigned CHOP_START = INT_START + INT_LEN / 2;
  localparam int unsigned INT_END    = INT_START + INT_LEN;
  localparam int unsigned CLOCK_1    = INT_END + 1;  // one quiet cycle before each decision
  localparam int unsigned DAC_1      = CLOCK_1 + SYNC_LAG;
  localparam int unsigned CLOCK_2    = DAC_1 + DAC_LEN_1 + 1;
  localparam int unsigned DAC_2      = CLOCK_2 + SYNC_LAG;
  localparam int unsigned CLOCK_3    = DAC_2 + DAC_LEN_2 + 1;
  localparam int unsigned DAC_3      = CLOCK_3 + SYNC_LAG;
  localparam int unsigned CLOCK_4    = DAC_3 + DAC_LEN_3 + 1;
  localparam int unsigned LAST       = CLOCK_4 + SYNC_LAG;

  logic       active_q;
  logic [8:0] phase_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      active_q <= 1'b0;
      phase_q  <= '0;
    end else begin
      active_q <= run_i;
      if (!run_i || !active_q || (phase_q == 9'(LAST))) begin
        phase_q <= '0;
      end else begin
        phase_q <= phase_q + 1'b1;
      end
    end
  end

  // COMPARATOR SYNCHRONISER
  logic [1:0] cmp_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cmp_q <= '0;
    end else begin
      cmp_q <= {cmp_q[0], cmp_out_i};
    end
  end

  // DECISIONS
  logic       capture;
  logic [2:0] decisions_q;
  logic       side_q;

  assign capture = active_q && ((phase_q == 9'(DAC_1)) || (phase_q == 9'(DAC_2)) ||
                                (phase_q == 9'(DAC_3)));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      decisions_q <= '0;
      side_q      <= 1'b0;
    end else if (capture) begin
      decisions_q <= {decisions_q[1:0], cmp_q[1]};
      side_q      <= cmp_q[1];
    end
  end

  // Steps of 4, 2 and 1 from a threshold of 0, with the fourth decision taking one off
  // when low, give the decisions less 8, so only the first bit is inverted.
  assign done_o = active_q && run_i && (phase_q == 9'(LAST));
  assign code_o = {~decisions_q[2], decisions_q[1:0], cmp_q[1]};

  // CONTROL DECODE
  logic in_reset, in_integration, in_second_half, at_clock, in_dac;

  assign in_reset       = (phase_q < 9'(INT_START));
  assign in_integration = (phase_q >= 9'(INT_START)) && (phase_q < 9'(INT_END));
  assign in_second_half = (phase_q >= 9'(CHOP_START));
  assign at_clock       = (phase_q == 9'(CLOCK_1)) || (phase_q == 9'(CLOCK_2)) ||
                          (phase_q == 9'(CLOCK_3)) || (phase_q == 9'(CLOCK_4));
  assign in_dac         = ((phase_q >= 9'(DAC_1)) && (phase_q < 9'(DAC_1 + DAC_LEN_1))) ||
                          ((phase_q >= 9'(DAC_2)) && (phase_q < 9'(DAC_2 + DAC_LEN_2))) ||
                          ((phase_q >= 9'(DAC_3)) && (phase_q < 9'(DAC_3 + DAC_LEN_3)));

  // FALLING-EDGE OUTPUTS
  // The controls move half a period away from the rising edge where UP and DN start, so
  // int_en and dac_en gate whole pulses and whole periods.
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rst_o      <= 1'b0;
      int_en_o   <= 1'b0;
      chop_o     <= 1'b0;
      dac_en_o   <= 1'b0;
      dac_side_o <= 1'b0;
      cmp_clk_o  <= 1'b0;
    end else begin
      rst_o      <= active_q && in_reset;
      int_en_o   <= active_q && in_integration;
      chop_o     <= active_q && in_second_half;
      dac_en_o   <= active_q && in_dac;
      dac_side_o <= capture ? cmp_q[1] : side_q;
      cmp_clk_o  <= active_q && at_clock;
    end
  end

endmodule
