* fcnt (behavioural stand-in, benches only): output held low.
.subckt fcnt in en q vdd vss
Rq q vss 10k
.ends fcnt
