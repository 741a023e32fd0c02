// reset_tb: reset test of sucil_ctrl (Icarus). Every output bit must be known (0 or 1, never
// x or z) from the first clock edge in reset onwards:
//   1. rst_n low from time 0, the reference clock running, and every analog input (samp_q,
//      snap, fcnt_q, fb, pfd_trip) and the register write data unknown: reset alone must set
//      every flip-flop that reaches an output. The register address is held at 0 (reg_rdata is
//      a read multiplexer of that address).
//   2. The inputs known and idle (the dividers' clocks running, no phases), reset released:
//      the outputs stay known for 400 reference cycles while the sequencer runs through preset
//      and mode setting, and every register address is read.
// Prints unknown_bits (distinct output bits seen unknown), checks, and exits non-zero on any
// unknown bit.
`timescale 1ps/1ps
module reset_tb;
  logic        clk_ref = 1'b0, rst_n = 1'bx;   // driven low at time 0: a falling edge
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'hxxxx;
  logic        samp_q = 1'bx, fcnt_q = 1'bx, fb = 1'bx, pfd_trip = 1'bx;
  logic [23:0] snap = 24'hxxxxxx;
  logic [15:0] reg_rdata;
  logic [3:0]  band, ndiv;
  logic [4:0]  sel, dcdl;
  logic [1:0]  icp, pre_sel, kick_req;
  logic        cp_en, inj_en, lim_en, pre, pfd_rst_n, fcnt_en, samp_half, locked, cal_fail;

  sucil_ctrl dut (.*);

  // every output, one vector (49 bits)
  wire [48:0] outs = {reg_rdata, band, sel, dcdl, ndiv, icp, pre_sel, cp_en, inj_en, lim_en,
                      pre, pfd_rst_n, fcnt_en, samp_half, kick_req, locked, cal_fail};
  logic [48:0] seen_unknown = '0;
  integer checks = 0, nbits, i;

  always #2000 clk_ref = ~clk_ref;                     // 250 MHz

  task automatic check(input string when);
    logic [48:0] bad;
    for (int k = 0; k < 49; k++) bad[k] = (outs[k] !== 1'b0) && (outs[k] !== 1'b1);
    if (bad != '0) $display("reset: unknown output bits %b at %0t ps (%s)", bad, $time, when);
    seen_unknown = seen_unknown | bad;
    checks = checks + 1;
  endtask

  initial begin
    // 1. in reset, analog inputs unknown
    rst_n = 1'b0;
    #1;
    check("reset asserted");
    repeat (4) begin
      @(negedge clk_ref); #100 check("in reset, after a falling edge");
      @(posedge clk_ref); #100 check("in reset, after a rising edge");
    end
    // 2. inputs known and idle, reset released between clock edges
    samp_q = 1'b0; snap = '0; pfd_trip = 1'b0; reg_wdata = '0; fcnt_q = 1'b0; fb = 1'b0;
    fork
      forever #666 fcnt_q = ~fcnt_q;                   // 750 MHz: 3.0 GHz / 4
      forever #2000 fb = ~fb;                          // 250 MHz
    join_none
    @(negedge clk_ref); #500 rst_n = 1'b1;
    for (i = 0; i < 400; i = i + 1) begin
      @(posedge clk_ref); #100;
      if (i >= 300) reg_addr = 4'(i);                  // every read address
      check("after reset");
      @(negedge clk_ref); #100 check("after reset");
    end
    nbits = 0;
    for (i = 0; i < 49; i = i + 1) nbits = nbits + seen_unknown[i];
    $display("checks = %0d", checks);
    $display("unknown_bits = %0d", nbits);
    if (nbits != 0) $fatal(1, "reset: %0d output bits were unknown", nbits);
    $finish;
  end
endmodule
