`timescale 1ps/1ps
// sucil_rstsync: reset for one clock domain. Asserted asynchronously with rst_n, released
// two edges of clk later, so no flip-flop of the domain sees the release near its clock edge.
// A domain whose clock is stopped (fb, fcnt_q) stays in reset until its clock runs.
module sucil_rstsync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);
  logic s1;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s1         <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      s1         <= 1'b1;
      rst_sync_n <= s1;
    end
endmodule
