`timescale 1ps/1ps
// sucil_sync: two-flop synchroniser for single-bit levels entering a clock domain.
// Each bit is synchronised on its own, so only levels that may be read independently pass
// through it (flags, toggles); multi-bit codes cross by hold and toggle (sucil_fcnt).
module sucil_sync #(
  parameter int W = 1
) (
  input  logic         clk,
  input  logic         rst_n,   // asynchronous, active low: the output reads 0
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);
  logic [W-1:0] s1;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s1 <= '0;
      q  <= '0;
    end else begin
      s1 <= d;
      q  <= s1;
    end
endmodule
