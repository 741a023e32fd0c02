* phsnap: snapshot of the 24 buffered phases at the injection edge (order check, coarse choice).
* Ports (architecture order): in0 .. in23 clk q0 .. q23 vdd vss
*   in0..in23  buffered phases (full CMOS, from the phase buffers), port index = phase index
*   clk        samp from pgen; the phases are sampled at its rising edge
*   q0..q23    the sampled phases (qN = inN at the edge), full CMOS, held until the next edge;
*              read by the logic on the reference clock
* Topology: 24 kit flip-flops (DFFHQNx1; a sense flop here is just a flip-flop) with a kit
*   inverter on QN, so qN follows inN. samp reaches their clock pins through one kit BUFx4f
*   (samp sees one small input; the buffer drives the 24 clock pins, about 12 fF, with ~15 ps
*   edges). The flops' own delay offsets all 24 samples alike, so order and the coarse choice
*   do not depend on it.
* Budget: sampler + phsnap + fcnt 0.2 mW at tt; phsnap clocks 24 flops at 250 MHz.
.subckt phsnap in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23 clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 vdd vss
Xck vss vdd clk ck BUFx4f_ASAP7_75t_R   $ kit buffer: one small load on samp, drives 24 clock pins
Cwck ck vss {cwire}
Xf0 vss vdd ck in0 qn0 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 0
Xi0 vss vdd qn0 q0 INVx1_ASAP7_75t_R   $ kit inverter: q0 = in0 at the edge
Cw0 qn0 vss {cwire}
Xf1 vss vdd ck in1 qn1 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 1
Xi1 vss vdd qn1 q1 INVx1_ASAP7_75t_R   $ kit inverter: q1 = in1 at the edge
Cw1 qn1 vss {cwire}
Xf2 vss vdd ck in2 qn2 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 2
Xi2 vss vdd qn2 q2 INVx1_ASAP7_75t_R   $ kit inverter: q2 = in2 at the edge
Cw2 qn2 vss {cwire}
Xf3 vss vdd ck in3 qn3 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 3
Xi3 vss vdd qn3 q3 INVx1_ASAP7_75t_R   $ kit inverter: q3 = in3 at the edge
Cw3 qn3 vss {cwire}
Xf4 vss vdd ck in4 qn4 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 4
Xi4 vss vdd qn4 q4 INVx1_ASAP7_75t_R   $ kit inverter: q4 = in4 at the edge
Cw4 qn4 vss {cwire}
Xf5 vss vdd ck in5 qn5 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 5
Xi5 vss vdd qn5 q5 INVx1_ASAP7_75t_R   $ kit inverter: q5 = in5 at the edge
Cw5 qn5 vss {cwire}
Xf6 vss vdd ck in6 qn6 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 6
Xi6 vss vdd qn6 q6 INVx1_ASAP7_75t_R   $ kit inverter: q6 = in6 at the edge
Cw6 qn6 vss {cwire}
Xf7 vss vdd ck in7 qn7 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 7
Xi7 vss vdd qn7 q7 INVx1_ASAP7_75t_R   $ kit inverter: q7 = in7 at the edge
Cw7 qn7 vss {cwire}
Xf8 vss vdd ck in8 qn8 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 8
Xi8 vss vdd qn8 q8 INVx1_ASAP7_75t_R   $ kit inverter: q8 = in8 at the edge
Cw8 qn8 vss {cwire}
Xf9 vss vdd ck in9 qn9 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 9
Xi9 vss vdd qn9 q9 INVx1_ASAP7_75t_R   $ kit inverter: q9 = in9 at the edge
Cw9 qn9 vss {cwire}
Xf10 vss vdd ck in10 qn10 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 10
Xi10 vss vdd qn10 q10 INVx1_ASAP7_75t_R   $ kit inverter: q10 = in10 at the edge
Cw10 qn10 vss {cwire}
Xf11 vss vdd ck in11 qn11 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 11
Xi11 vss vdd qn11 q11 INVx1_ASAP7_75t_R   $ kit inverter: q11 = in11 at the edge
Cw11 qn11 vss {cwire}
Xf12 vss vdd ck in12 qn12 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 12
Xi12 vss vdd qn12 q12 INVx1_ASAP7_75t_R   $ kit inverter: q12 = in12 at the edge
Cw12 qn12 vss {cwire}
Xf13 vss vdd ck in13 qn13 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 13
Xi13 vss vdd qn13 q13 INVx1_ASAP7_75t_R   $ kit inverter: q13 = in13 at the edge
Cw13 qn13 vss {cwire}
Xf14 vss vdd ck in14 qn14 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 14
Xi14 vss vdd qn14 q14 INVx1_ASAP7_75t_R   $ kit inverter: q14 = in14 at the edge
Cw14 qn14 vss {cwire}
Xf15 vss vdd ck in15 qn15 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 15
Xi15 vss vdd qn15 q15 INVx1_ASAP7_75t_R   $ kit inverter: q15 = in15 at the edge
Cw15 qn15 vss {cwire}
Xf16 vss vdd ck in16 qn16 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 16
Xi16 vss vdd qn16 q16 INVx1_ASAP7_75t_R   $ kit inverter: q16 = in16 at the edge
Cw16 qn16 vss {cwire}
Xf17 vss vdd ck in17 qn17 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 17
Xi17 vss vdd qn17 q17 INVx1_ASAP7_75t_R   $ kit inverter: q17 = in17 at the edge
Cw17 qn17 vss {cwire}
Xf18 vss vdd ck in18 qn18 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 18
Xi18 vss vdd qn18 q18 INVx1_ASAP7_75t_R   $ kit inverter: q18 = in18 at the edge
Cw18 qn18 vss {cwire}
Xf19 vss vdd ck in19 qn19 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 19
Xi19 vss vdd qn19 q19 INVx1_ASAP7_75t_R   $ kit inverter: q19 = in19 at the edge
Cw19 qn19 vss {cwire}
Xf20 vss vdd ck in20 qn20 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 20
Xi20 vss vdd qn20 q20 INVx1_ASAP7_75t_R   $ kit inverter: q20 = in20 at the edge
Cw20 qn20 vss {cwire}
Xf21 vss vdd ck in21 qn21 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 21
Xi21 vss vdd qn21 q21 INVx1_ASAP7_75t_R   $ kit inverter: q21 = in21 at the edge
Cw21 qn21 vss {cwire}
Xf22 vss vdd ck in22 qn22 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 22
Xi22 vss vdd qn22 q22 INVx1_ASAP7_75t_R   $ kit inverter: q22 = in22 at the edge
Cw22 qn22 vss {cwire}
Xf23 vss vdd ck in23 qn23 DFFHQNx1_ASAP7_75t_R   $ kit flip-flop, phase 23
Xi23 vss vdd qn23 q23 INVx1_ASAP7_75t_R   $ kit inverter: q23 = in23 at the edge
Cw23 qn23 vss {cwire}
.ends phsnap
