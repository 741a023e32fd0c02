`timescale 1ps/1ps
// sucil_snapdec: reads one phsnap word (bit k = buffered phase k high at samp).
//
// Port k leads port k+1 by T/24, so a ring in the right order, read at any instant, shows one
// contiguous run of ones around the 24 ports (wrapping at 23|0). With ideal phases the run
// holds 12 ones; a duty error of the phase buffers or a spacing error moves its two ends, so
// the check accepts any single run of 10 to 14 ones (second review, case 5). A wrong port map
// (an auxiliary ring inverted or the two swapped, or all rings in phase) breaks the run at
// most instants.
//
// p2 is the position of the differential rising crossing of phase 0's kind in half steps
// (0..47): the run [a, a+L-1] has its last riser at a+L-1 and its last faller at a-1, whose
// opposite a+11 rose at that instant; their mean, doubled, is 2a + L + 10. For L = 12 that is
// twice the run's end; a duty error moves the two ends in opposite directions and leaves p2.
module sucil_snapdec (
  input  logic [23:0] w,
  output logic        valid,   // one contiguous run of 10 to 14 ones
  output logic [4:0]  start,   // first port of the run (a)
  output logic [4:0]  len,     // ones in the word (L)
  output logic [5:0]  p2       // crossing position in half steps, 0..47
);
  logic [23:0] rise;   // rise[i]: port i starts a run (i high, i-1 low)
  logic [4:0]  nrise;
  logic [6:0]  pos;

  always_comb begin
    rise  = w & ~{w[22:0], w[23]};
    nrise = '0;
    len   = '0;
    start = '0;
    for (int i = 0; i < 24; i++) begin
      nrise = nrise + {4'd0, rise[i]};
      len   = len + {4'd0, w[i]};
    end
    for (int i = 23; i >= 0; i--)
      if (rise[i]) start = 5'(i);
    valid = (nrise == 5'd1) && (len >= 5'd10) && (len <= 5'd14);
    pos   = {1'b0, start, 1'b0} + {2'd0, len} + 7'd10;   // 2a + L + 10, below 96
    p2    = (pos >= 7'd48) ? 6'(pos - 7'd48) : pos[5:0];
  end
endmodule
