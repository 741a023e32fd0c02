* phsnap (behavioural stand-in, benches only): outputs held low; the loop does not read them.
.subckt phsnap in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23 clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 vdd vss
Rq0 q0 vss 10k
Rq1 q1 vss 10k
Rq2 q2 vss 10k
Rq3 q3 vss 10k
Rq4 q4 vss 10k
Rq5 q5 vss 10k
Rq6 q6 vss 10k
Rq7 q7 vss 10k
Rq8 q8 vss 10k
Rq9 q9 vss 10k
Rq10 q10 vss 10k
Rq11 q11 vss 10k
Rq12 q12 vss 10k
Rq13 q13 vss 10k
Rq14 q14 vss 10k
Rq15 q15 vss 10k
Rq16 q16 vss 10k
Rq17 q17 vss 10k
Rq18 q18 vss 10k
Rq19 q19 vss 10k
Rq20 q20 vss 10k
Rq21 q21 vss 10k
Rq22 q22 vss 10k
Rq23 q23 vss 10k
.ends phsnap
