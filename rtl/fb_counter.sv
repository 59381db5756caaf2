// Divided-clock counter in the fb domain with a Gray-coded copy for the crossing.

module fb_counter #(
  parameter int unsigned Width = 10
) (
  input  logic             fb_i,
  input  logic             rst_ni,
  output logic [Width-1:0] gray_o
);

  logic [Width-1:0] count_q;
  logic [Width-1:0] gray_q;

  // Reset is released without regard to fb, so the first count can be corrupt. Nothing
  // reads a count until the preset has settled, long after that.
  always_ff @(posedge fb_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q <= '0;
      gray_q  <= '0;
    end else begin
      count_q <= count_q + 1'b1;
      gray_q  <= count_q ^ (count_q >> 1);
    end
  end

  assign gray_o = gray_q;

endmodule
