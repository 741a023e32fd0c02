// sucil_refgen: the 250 MHz reference at the IP's pin, as a bench source.
// Rising edges at t0 + k period + shift (shift read as each edge is placed, so a change of shift
// is a phase step of every later edge); each high half lasts period / 2. While en is low no edge
// is made and the output holds its level (a loss starting anywhere in the period); when en
// returns, edges resume on the same grid.
`timescale 1ps / 1fs

module sucil_refgen (
  input  logic run,          // rising edge: start the edges (the inputs below are then set)
  input  real  period_ps,
  input  real  t0_ps,
  input  real  shift_ps,
  input  logic en,
  output logic ref_pin
);
  initial ref_pin = 1'b0;

  always @(posedge run) begin : edges
    longint k;
    real t_rise, t_fall;
    k = 0;
    forever begin
      t_rise = t0_ps + real'(k) * period_ps + shift_ps;
      if (t_rise > $realtime) #(t_rise - $realtime);
      if (en) ref_pin = 1'b1;
      t_fall = t_rise + 0.5 * period_ps;
      if (t_fall > $realtime) #(t_fall - $realtime);
      if (en) ref_pin = 1'b0;
      k++;
    end
  end
endmodule
