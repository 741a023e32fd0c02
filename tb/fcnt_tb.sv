`timescale 1ps/1ps
// fcnt_tb: known answers of the band-search counter (rtl/sucil_fcnt.sv) in Icarus, run by
// tests/test_rtl.py. fcnt_q runs at a period of 1330 ps with equal halves (a 3.0075 GHz ring
// divided by 4) from eight start phases an eighth of a period apart: over the 32-cycle window
// (128 ns) the two edges make 256000 / 1330 = 192.48 steps, less the two opening edges, so each
// count reads 190 or 191, the start phase choosing (one edge a side would read 95 or 96). Then fcnt_q stands still: no
// toggle, and the count reads 0 after the time-out. Prints one line a window and, last,
// "fcnt_tb: PASS" or "fcnt_tb: FAIL".
module fcnt_tb;
  logic clk_ref = 1'b0, rst_n = 1'b1, fcnt_q = 1'b0, start = 1'b0, run = 1'b0;
  logic busy, done, fcnt_en;
  logic [8:0] count;
  int   fails = 0;
  real  phase_ps = 0.0;

  sucil_fcnt u_dut (.clk_ref(clk_ref), .rst_ref_n(rst_n), .rst_n(rst_n), .fcnt_q(fcnt_q),
                    .start(start), .busy(busy), .done(done), .count(count), .fcnt_en(fcnt_en));

  always #2000 clk_ref = ~clk_ref;                         // 250 MHz reference

  initial begin : gen                                      // fcnt_q: half periods of 665 ps
    forever begin
      wait (run);
      #(phase_ps);
      while (run) begin
        #665 fcnt_q = ~fcnt_q;
      end
    end
  end

  task automatic window(input string tag, input int lo, input int hi);
    @(posedge clk_ref); start <= 1'b1;
    @(posedge clk_ref); start <= 1'b0;
    @(posedge done);
    $display("%s: count %0d (want %0d to %0d)", tag, count, lo, hi);
    if (count < 9'(lo) || count > 9'(hi)) fails++;
  endtask

  initial begin
    #1000 rst_n = 1'b0;                                    // reset asserted, then released
    #9000 rst_n = 1'b1;
    for (int k = 0; k < 8; k++) begin
      run = 1'b0; #3000;
      phase_ps = 1330.0 * k / 8.0;
      run = 1'b1; #20000;
      window($sformatf("phase %0d/8", k), 190, 191);
    end
    run = 1'b0; #3000;
    window("fcnt_q still", 0, 0);
    $display("fcnt_tb: %s", fails == 0 ? "PASS" : "FAIL");
    $finish;
  end
endmodule
