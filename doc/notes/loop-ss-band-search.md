# loop: at ss the band search, as the logic does it, brackets no band

Seen (ss: 0.665 V, 125 C, rscale 1.15, cscale 1.1; the loop bench's band scans, ring deck, 100
points a cycle, scratch run d5_ss of scripts/sucil.py with the environment of `signoff sim
signoff/sucil.toml loop --corner ss`): at the band-search preset (pre_sel 0, vctrl 0.3535 V from
pregen) the main ring ran 2.266 GHz in band 0, 1.827 in band 3 ... 0.973 in band 15; the logic's
counts (f x 32 T_REF / 4) were 72 down to 31 against the target 96 +- 9, so no band brackets
N x 250 MHz and the logic would end in cal_fail. At the gain point (pre_sel 1, 0.3137 V) band 0
ran 2.543 GHz: Kvco -7.00 GHz/V between the two levels, and 3.0 GHz lies at vctrl 0.249 V in
band 0, inside the window 0.19 to 0.49 V. At tt the same scans bracket (band 1, counts 101 and
94) and at ff too (band 7).

Cause: the band-search preset (0.53 vdd) sits on the slow side of the window at ss and 125 C,
where the ring's Kvco is smallest: the fastest band at that level is 24 % under 3.0 GHz, far
beyond the logic's 1/64 band tolerance. The model bench's cold start at ss saw the same from its
fit (cal_fail at band search in 8 of 9 starts, signoff/pending row cold_start).

Not the loop bench's to mend (the band plan and pregen's levels are the oscillator's and the
pump's; the band rule is the logic's). The bench carries on with the nearest band (band 0) and
the vctrl that the scans give, prints band_bracketed = 0, and says so; the loop's rows at ss are
read from that run, which the logic as it stands would not reach.
