* phbuf (behavioural stand-in, benches only): slices the ring phase at thr_b, full-swing output.
* Ports: in out vdd vss.
.subckt phbuf in out vdd vss
.param thr_b=0.55
Bo o vss V={vdd}*0.5*(1+tanh((v(in)-{thr_b})/0.01))
Ro o out 1k
Co out vss 2f
.ends phbuf
