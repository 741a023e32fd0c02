# jitter: the rings' own settling entered the kicks' shifts (ISF 17 times too strong)

Seen (ss, run jit_ss1, `signoff sim signoff/sucil.toml jitter --corner ss`, commit b6deed8): the
ISF's Kvco came out -119 GHz/V against the fit's -6.8 (ratio 17.5), and the bench stopped on its
own check; Gamma's mean was 1.56 ps/fC and its peak 12.7 ps/fC. The crossings of rings 1 and 2
still drifted by about 0.1 ps a crossing 2.5 to 6 ns after the start (the coupled rings' phases
settling from the .ic start), as much as a kick's shift, and the fit (steps, one period and a
quadratic term) put that drift into the steps.
Fix: the same deck runs beside it with no kicks (charge 0), and the shifts are fitted to the
difference of the two runs crossing by crossing, which holds only the kicks' steps. With it the
ISF's Kvco is -7.68 against -6.82 GHz/V at ss and -10.46 against -10.37 at tt (runs jit_ss,
jit_tt), and Gamma's peak 1.35 ps/fC. The second run costs about 120 s of CPU (pending
jitter_cost).
