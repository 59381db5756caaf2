// Reset test of grainlock_logic that counts unknown output bits during and after reset.

`timescale 1ns / 1ps

module reset_test;

  logic       ref_clk = 1'b0;
  logic       reset_n = 1'b1;
  logic       fb = 1'b0;
  logic       cmp_out = 1'b0;
  logic       reg_write = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'h00;

  logic [7:0] reg_rdata;
  logic [2:0] b;
  logic [3:0] p;
  logic [1:0] s;
  logic       preset, chop, int_en, rst, dac_en, dac_side, cmp_clk, locked, fault;

  // Implicit connection fails to elaborate when a port has no signal here.
  grainlock_logic dut (.*);

  // CLOCKS AND INPUTS
  // fb runs near 270 MHz, unrelated to the 100 MHz reference.
  logic clocks_on = 1'b0;

  always #5 if (clocks_on) ref_clk = ~ref_clk;
  always #1.85 if (clocks_on) fb = ~fb;
  always @(posedge ref_clk) cmp_out <= ~cmp_out;

  // OUTPUT BITS
  // 18 bits of the fixed outputs, then reg_rdata at each of the eight addresses.
  localparam int FIXED_BITS = 18;
  localparam int ALL_BITS   = FIXED_BITS + 8 * 8;

  function automatic string bit_name(input int index);
    if (index < 3)  return $sformatf("b[%0d]", index);
    if (index < 7)  return $sformatf("p[%0d]", index - 3);
    if (index < 9)  return $sformatf("s[%0d]", index - 7);
    case (index)
      9:  return "preset";
      10: return "chop";
      11: return "int_en";
      12: return "rst";
      13: return "dac_en";
      14: return "dac_side";
      15: return "cmp_clk";
      16: return "locked";
      17: return "fault";
      default: return $sformatf("reg_rdata[%0d] at reg_addr %0d", (index - FIXED_BITS) % 8,
                                (index - FIXED_BITS) / 8);
    endcase
  endfunction

  // CHECKS
  // A bit counts once a phase if it was unknown at any check point of that phase.
  int         unknowns = 0;
  logic [ALL_BITS-1:0] sample;
  bit   [ALL_BITS-1:0] seen [2];

  task automatic check_outputs(input int phase);
    string phase_name;
    phase_name = (phase == 0) ? "in reset" : "after release";
    sample[FIXED_BITS-1:0] = {fault, locked, cmp_clk, dac_side, dac_en, rst, int_en, chop,
                              preset, s, p, b};
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #0.1;
      sample[FIXED_BITS + 8 * address +: 8] = reg_rdata;
    end

    for (int i = 0; i < ALL_BITS; i++) begin
      if (sample[i] !== 1'b0 && sample[i] !== 1'b1 && !seen[phase][i]) begin
        seen[phase][i] = 1'b1;
        unknowns++;
        $display("unknown: %s %s (%b at %t)", bit_name(i), phase_name, sample[i], $realtime);
      end
    end
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-9, 1, " ns", 0);
    #2 reset_n = 1'b0;
    #1 check_outputs(0);

    clocks_on = 1'b1;
    repeat (4) begin
      @(negedge ref_clk);
      #1 check_outputs(0);
    end

    // release between edges, then two edges for the synchroniser and a few more
    @(negedge ref_clk);
    #2 reset_n = 1'b1;
    repeat (12) begin
      @(posedge ref_clk);
      #1 check_outputs(1);
      @(negedge ref_clk);
      #1 check_outputs(1);
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
