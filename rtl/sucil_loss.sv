`timescale 1ps/1ps
// sucil_loss: loss-of-reference detector on the divided clock (design review R6).
//
// The reference side toggles ref_tog on each FALLING edge of the reference, half a reference
// period away from the rising edges that the PFD compares. The divider side (clock fb)
// synchronises ref_tog and flags a loss when one fb period passes with no toggle. In lock, ref
// and fb rise within a few ps of each other and ref_tog moves 2 ns before each fb edge, so the
// sampling never sits on a changing input and no loss is flagged by chance (a detector sampling
// ref at the fb edge would decide at random there). The flag is set 8 to 12 ns after the first
// missing edge (two synchroniser stages and one comparison, at 4 ns a period).
//
// While the reference is gone the reference-clock logic has no clock, so the flag acts on the
// analog side directly (sucil_ctrl gates inj_en, cp_en and lim_en with it). The reference side
// clears it by lowering arm: the divider side then clears the flag and ignores its first two
// edges after arm rises again, so the first comparison looks at two fresh samples.
module sucil_loss (
  input  logic clk_ref,
  input  logic rst_ref_n,   // reference-domain reset (synchronised)
  input  logic rst_n,       // IP reset, asynchronous; released by the divider side itself
  input  logic fb,          // divider output
  input  logic arm,         // reference domain: 1 = watch; 0 = clear and stop watching
  output logic loss         // divider domain: 1 = an fb period passed without a reference edge
);
  logic ref_tog;
  always_ff @(negedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) ref_tog <= 1'b0;
    else            ref_tog <= ~ref_tog;

  logic       rst_fb_n;
  logic       tog_s, tog_d, arm_s;
  logic [1:0] primed;

  sucil_rstsync u_rf   (.clk(fb), .rst_n(rst_n), .rst_sync_n(rst_fb_n));
  sucil_sync    u_tog  (.clk(fb), .rst_n(rst_fb_n), .d(ref_tog), .q(tog_s));
  sucil_sync    u_arm  (.clk(fb), .rst_n(rst_fb_n), .d(arm), .q(arm_s));

  always_ff @(posedge fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      tog_d  <= 1'b0;
      primed <= '0;
      loss   <= 1'b0;
    end else begin
      tog_d <= tog_s;
      if (!arm_s) begin
        primed <= '0;
        loss   <= 1'b0;
      end else if (primed != 2'd2) begin
        primed <= primed + 2'd1;
      end else if (tog_s == tog_d) begin
        loss <= 1'b1;
      end
    end
endmodule
