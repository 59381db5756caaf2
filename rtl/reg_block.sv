// Register block on the reference clock, with the divider check and the status flags.

module reg_block (
  input  logic       clk_i,
  input  logic       rst_ni,

  // register port
  input  logic       write_i,
  input  logic [2:0] addr_i,
  input  logic [7:0] wdata_i,
  output logic [7:0] rdata_o,

  // status from the loop
  input  logic       locked_i,
  input  logic       busy_i,
  input  logic       lost_i,
  input  logic       fault_i,
  input  logic [1:0] fault_cause_i,
  input  logic [2:0] band_i,
  input  logic       reading_done_i,
  input  logic [3:0] code_i,

  // control to the sequencer
  output logic       enable_o,
  output logic       manual_o,
  output logic [5:0] divider_o,
  output logic [2:0] preset_band_o,
  output logic       restart_o,
  output logic       restart_write_o,  // the restarting write itself, a cycle ahead of restart_o
  output logic       fault_o
);

  // ADDRESS MAP
  localparam logic [2:0] AddrCtrl    = 3'd0;
  localparam logic [2:0] AddrDivider = 3'd1;
  localparam logic [2:0] AddrBand    = 3'd2;
  localparam logic [2:0] AddrStatus  = 3'd3;
  localparam logic [2:0] AddrMonitor = 3'd4;

  localparam logic [7:0] DIVIDER_MIN = 8'd24;
  localparam logic [7:0] DIVIDER_MAX = 8'd32;

  localparam logic [1:0] CauseNone    = 2'd0;
  localparam logic [1:0] CauseDivider = 2'd1;

  logic       enable_q;
  logic       manual_q;
  logic [5:0] divider_q;
  logic [2:0] preset_band_q;
  logic       restart_q;
  logic       fault_q;
  logic [1:0] cause_q;
  logic       lost_q;
  logic       valid_q;
  logic [3:0] code_q;

  // write decode
  logic write_ctrl, write_divider, write_band, write_status;
  logic divider_ok, divider_refused, restart_d;

  assign write_ctrl    = write_i && (addr_i == AddrCtrl);
  assign write_divider = write_i && (addr_i == AddrDivider);
  assign write_band    = write_i && (addr_i == AddrBand);
  assign write_status  = write_i && (addr_i == AddrStatus);

  // The whole byte is checked, so a value with bit 6 or 7 set is refused as well.
  assign divider_ok      = (wdata_i >= DIVIDER_MIN) && (wdata_i <= DIVIDER_MAX);
  assign divider_refused = write_divider && !divider_ok;

  assign restart_d = (write_ctrl && wdata_i[0] && wdata_i[1]) ||
                     (enable_q && ((write_divider && divider_ok) || write_band));

  // CONTROL REGISTERS
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_q      <= 1'b0;
      manual_q      <= 1'b0;
      divider_q     <= 6'd32;
      preset_band_q <= 3'd4;
      restart_q     <= 1'b0;
    end else begin
      restart_q <= restart_d;
      if (write_ctrl) begin
        enable_q <= wdata_i[0];
        manual_q <= wdata_i[2];
      end
      if (write_divider && divider_ok) begin
        divider_q <= wdata_i[5:0];
      end
      if (write_band) begin
        preset_band_q <= wdata_i[2:0];
      end
    end
  end

  // STATUS AND MONITOR
  // The fault clears with the registered restart pulse. A refused divider write in that
  // same cycle still sets it.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      fault_q <= 1'b0;
      cause_q <= CauseNone;
      lost_q  <= 1'b0;
      valid_q <= 1'b0;
      code_q  <= '0;
    end else begin
      if (divider_refused) begin
        fault_q <= 1'b1;
        cause_q <= CauseDivider;
      end else if (restart_q) begin
        fault_q <= 1'b0;
        cause_q <= CauseNone;
      end else if (fault_i) begin
        fault_q <= 1'b1;
        cause_q <= fault_cause_i;
      end

      if (lost_i) begin
        lost_q <= 1'b1;
      end else if (write_status && wdata_i[1]) begin
        lost_q <= 1'b0;
      end

      if (restart_q) begin
        valid_q <= 1'b0;
      end else if (reading_done_i) begin
        valid_q <= 1'b1;
        code_q  <= code_i;
      end
    end
  end

  // read mux
  logic code_at_end;
  assign code_at_end = (code_q == 4'b1000) || (code_q == 4'b0111);

  always_comb begin
    case (addr_i)
      AddrCtrl:    rdata_o = {5'b0, manual_q, 1'b0, enable_q};
      AddrDivider: rdata_o = {2'b0, divider_q};
      AddrBand:    rdata_o = {1'b0, band_i, 1'b0, preset_band_q};
      AddrStatus:  rdata_o = {2'b0, cause_q, fault_q, busy_i, lost_q, locked_i};
      AddrMonitor: rdata_o = {2'b0, code_at_end, valid_q, code_q};
      default:     rdata_o = 8'h00;
    endcase
  end

  assign enable_o        = enable_q;
  assign manual_o        = manual_q;
  assign divider_o       = divider_q;
  assign preset_band_o   = preset_band_q;
  assign restart_o       = restart_q;
  assign restart_write_o = restart_d;
  assign fault_o         = fault_q;

endmodule
