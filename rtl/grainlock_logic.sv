// Control logic of the grain-lock PLL, clocked by the reference.

module grainlock_logic (
  input  logic       ref_clk,
  input  logic       reset_n,
  input  logic       fb,
  input  logic       cmp_out,

  input  logic       reg_write,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  output logic [2:0] b,
  output logic [3:0] p,
  output logic [1:0] s,
  output logic       preset,

  output logic       chop,
  output logic       int_en,
  output logic       rst,
  output logic       dac_en,
  output logic       dac_side,
  output logic       cmp_clk,

  output logic       locked,
  output logic       fault
);

  logic       rst_n;
  logic [9:0] fb_gray, fb_count;

  logic       enable, manual, restart, restart_write;
  logic [5:0] divider;
  logic [2:0] preset_band;

  logic       band_load, search_start, search_stop, search_done, search_fault;
  logic [2:0] band_load_value;
  logic       track, busy, lost;
  logic       sequencer_fault;
  logic [1:0] sequencer_cause;

  logic       reading_run, reading_done;
  logic [3:0] code;
  logic       code_at_end;

  // RESET
  reset_sync u_reset_sync (
    .clk_i  (ref_clk),
    .rst_ni (reset_n),
    .rst_no (rst_n)
  );

  // FB COUNT
  fb_counter #(
    .Width (10)
  ) u_fb_counter (
    .fb_i   (fb),
    .rst_ni (rst_n),
    .gray_o (fb_gray)
  );

  gray_sync #(
    .Width (10)
  ) u_gray_sync (
    .clk_i    (ref_clk),
    .rst_ni   (rst_n),
    .gray_i   (fb_gray),
    .binary_o (fb_count)
  );

  // REGISTERS
  reg_block u_reg_block (
    .clk_i           (ref_clk),
    .rst_ni          (rst_n),
    .write_i         (reg_write),
    .addr_i          (reg_addr),
    .wdata_i         (reg_wdata),
    .rdata_o         (reg_rdata),
    .locked_i        (locked),
    .busy_i          (busy),
    .lost_i          (lost),
    .fault_i         (sequencer_fault),
    .fault_cause_i   (sequencer_cause),
    .band_i          (b),
    .reading_done_i  (reading_done),
    .code_i          (code),
    .enable_o        (enable),
    .manual_o        (manual),
    .divider_o       (divider),
    .preset_band_o   (preset_band),
    .restart_o       (restart),
    .restart_write_o (restart_write),
    .fault_o         (fault)
  );

  assign p = divider[5:2];
  assign s = divider[1:0];

  // SEQUENCE
  sequencer u_sequencer (
    .clk_i             (ref_clk),
    .rst_ni            (rst_n),
    .enable_i          (enable),
    .restart_i         (restart),
    .manual_i          (manual),
    .preset_band_i     (preset_band),
    .band_load_o       (band_load),
    .band_load_value_o (band_load_value),
    .search_start_o    (search_start),
    .search_stop_o     (search_stop),
    .search_done_i     (search_done),
    .search_fault_i    (search_fault),
    .track_o           (track),
    .locked_i          (locked),
    .preset_o          (preset),
    .busy_o            (busy),
    .fault_o           (sequencer_fault),
    .fault_cause_o     (sequencer_cause)
  );

  band_search u_band_search (
    .clk_i       (ref_clk),
    .rst_ni      (rst_n),
    .load_i      (band_load),
    .load_band_i (band_load_value),
    .start_i     (search_start),
    .stop_i      (search_stop),
    .count_i     (fb_count),
    .band_o      (b),
    .done_o      (search_done),
    .fault_o     (search_fault)
  );

  // LOCK
  assign code_at_end = (code == 4'b1000) || (code == 4'b0111);

  lock_detect u_lock_detect (
    .clk_i          (ref_clk),
    .rst_ni         (rst_n),
    .arm_i          (track),
    .clear_i        (restart_write),
    .count_i        (fb_count),
    .reading_run_o  (reading_run),
    .reading_done_i (reading_done),
    .reading_end_i  (code_at_end),
    .locked_o       (locked),
    .lost_o         (lost)
  );

  monitor_sar u_monitor_sar (
    .clk_i      (ref_clk),
    .rst_ni     (rst_n),
    .run_i      (reading_run),
    .cmp_out_i  (cmp_out),
    .rst_o      (rst),
    .int_en_o   (int_en),
    .chop_o     (chop),
    .dac_en_o   (dac_en),
    .dac_side_o (dac_side),
    .cmp_clk_o  (cmp_clk),
    .done_o     (reading_done),
    .code_o     (code)
  );

endmodule
