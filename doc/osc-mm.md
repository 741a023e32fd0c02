# SUCIL oscillator mismatch bench (osc_mm)

Bench `osc_mm` (`scripts/oscmm.py`, a command bench of signoff/sucil.toml, run by `signoff run` in
CI at tt, ss and ff) gives the locked
row phase_spacing (the worst untrimmed spacing error among the 24 phases at 3.0 GHz, 3 ps). The
short bench `osc_nom` (the same script with `--nominal`: the same search and settled state, then
the nominal run alone) gives the project's row phase_spacing_nominal (the same with nominal
devices, 1 ps), at which the circuit fault is aimed. Every figure below is
from the schematic (transistors, ASAP7 predictive models, no layout) and names the run that made
it. Design failures met on the way: doc/notes/oscmm-*.md.

## What it simulates

The oscillator as the IP wires it, flattened so that every device of every instance is its own
line (1613 devices), each with its own `delvtrand`:

```
  vcs --Rvc 100 ohm--+-- vctrl ---------------------------------+------------------+
                     |                                          |                  |
                  Cvc 1 pF                              Xrb repbias -> vbn (tails) |
  b0..b3: band code through R_SRC                               |                  |
  +-------------------------------------------------------------v------------------v--+
  | Xtro: three coupled 4-stage differential rings (ring4 of dcell, capbank, injsw;   |
  |   20 fF between the common-source nodes of equal stages); injection off (gb=vdd)  |
  |   24 phase ports ph_k, port index k = phase k (15 degrees apart)                  |
  +----+-----------------------------------------------------+------------------------+
       | ph_k, k = 0..23                                     | ph0, ph12 (main ring stage 1)
       v                                                     v
  Xpb_k (phbuf):                                          Xsa sampler (samp held low)
    ph_k --Cc 3 fF--> g --I1--> a --I2--> b --I3--> c --I4--> q_k
                      +--Rf 1 Mohm--+
  q_k --> Xfd_k kit BUFx4 on vddf --> f_k -- 10 fF (the fabric)
      --> Xmux pmux input k (select code 0: port 0's path on; clock held low)
      --> Xps phsnap input k (samp held low: masters transparent)
      --> Xks kicksync input k (requests low; it uses q21 and q0)
      --> k = 0 only: Xfc fcnt prescaler (enable low)
  every net wired here carries cwire; the kit cell comes from the kit's schematic netlist (.cdl)
  measured: q_k rising edges by port index (the figure); ph_k at its own mean (the ring's share);
            g_k at one level per window half (the settling check)
```

## Method

1. The vctrl window: the replica bias's end from the osc bench's DC sweep, and vdd - 0.2 V (the
   phase buffer's smallest input).
2. A band scan at the window's middle (codes 0 and 10 stepped by PWL in one run, nominal devices,
   the buffers loaded by estimates): the band whose interpolated frequency is nearest 3.0 GHz.
3. vctrl for 3.0 GHz on that band by false position (Illinois), at most 8 runs, to 0.3 %; a band
   move when the window gives no bracket.
4. The settled nominal state: the whole deck from the start recipe of spice/tro.sp, 8 ns (the
   buffers' coupling nodes settle with about 1.5 ns), every node written at its end.
5. Each seed (7001 to 7000 + N, numpy default_rng(seed)): delvtrand = a normal draw of sigma
   sigvt1 / sqrt(nfin) on every device line. An operating point of the replica bias and the 24
   buffers alone gives the seed's shift of the nodes that keep a DC state (the coupling nodes,
   the replica bias, vbn); the seed's run starts from the nominal state moved by that shift
   (every node held by .ic, a direct Newton step), settles 4.5 ns (3.5 ns in run mm_tt2)
   and is measured over 3.0 ns (9 periods) at a 5 ps step. A seed whose bias deck finds no
   point from the nominal point as first guess tries mid-supply (doc/notes/oscmm-ff-bias.md).
   Since commit 32d2cdd each seed's run is two segments: the settling segment (0 to 4.0 ns,
   every node written at its end) and the measurement segment, started from that written state
   as the seeds start from the nominal state (every node held by .ic), 0.5 ns before its 3 ns
   window (the 0.5 ns that the nominal run already takes from a written state). The seed's run stays
   7.5 ns long. A segment that stops is run again alone (below).
   A nominal run from the state itself (0.5 ns, then the window) gives the nominal figures;
   osc_nom runs steps 1 to 4 and this run only, osc_mm runs it beside the seeds (its frequency
   check guards the seeds' deck).
   Two ngspice runs at once, one thread each (OSCMM_JOBS; the ss and ff runs below took one).
6. Figures: for port k, the mean delay from each rising edge of q_k to the next rising edge of
   q_k+1 (q_0 after q_23, one period on), minus T/24, by port index, never sorted; the worst
   |error| over ports and seeds is spacing_err_ps. The same on the ring nodes ph_k (each crossed
   at its own mean over whole periods, as the AC-coupled buffer slices it) is ring_err_ps, and
   the difference buffered minus ring, buffer_err_ps, is the phase buffers' share.
   Checks: a run that fails, a figure not measured, a nominal frequency over 1 % from the
   search's, or settle_ps over 0.3 ps (the spacing carried by the coupling nodes, half window
   against half window, doc/notes/oscmm-settle-grid.md) ends the bench with a non-zero exit.
   A run (a seed's segment, the nominal, or the state run) that stops with 'timestep too small'
   is run again once at 2.5 ps (doc/notes/oscmm-timestep.md, doc/notes/oscmm-ff-state.md); in a
   seed only the segment that stopped, the measurement segment starting at 5 ps whatever step
   the settling segment took. Every run's step is a figure: step_settle_ps_sNNNN and
   step_meas_ps_sNNNN for each seed, step_ps_state and step_ps_nominal (5 or 2.5).

The bench prints spacing_err_ps, spacing_err_ps_sNNNN and worst_port_sNNNN for each seed,
ring_err_ps(_sNNNN), buffer_err_ps(_sNNNN), spacing_err_nominal_ps, settle_nominal_ps,
duty_err_ps, settle_ps, band, vctrl_v, f_nom_ghz, f_sNNNN_ghz, the steps above, n_seeds and
cpu_s. osc_nom prints band, vctrl_v, f_search_ghz, search_runs, step_ps_state, step_ps_nominal,
spacing_err_nominal_ps, worst_port_nominal, ring_err_nominal_ps, settle_nominal_ps, f_nom_ghz
and cpu_s.

## Results

All runs: schematic, 8 seeds (7001 to 7008), 5 ps step, two ngspice runs at once beside other
workers' runs on the same 8 cores. Seeds that stopped with 'timestep too small' were rerun at
2.5 ps by the bench itself (doc/notes/oscmm-timestep.md); the table names them. Runs before
commit 32d2cdd reran a stopped seed whole; since then only its stopped segment, and the bench
prints the step of each segment.

### tt (0.70 V, 25 C): run hmm_tt, each seed in two segments

`signoff sim benches/long.toml osc_mm --corner tt --out build/hmm_tt`, commit 32d2cdd (seeds
settling 4.5 ns: a settling segment of 4.0 ns and a measurement segment of 3.5 ns), band 2, vctrl
0.34726 V. No settling segment stopped; the measurement segments of seeds 7001, 7002, 7006, 7007
and 7008 stopped with 'timestep too small' and were rerun alone at 2.5 ps (step_meas_ps 2.5 in
the table). settle_ps 0.118, duty_err_ps 11.27, cpu_s 860, wall 533 s (8.9 minutes), beside
other workers' runs (load average 3 to 8 of 8).

| seed | f (GHz) | spacing_err (ps) | worst port | ring_err (ps) | buffer_err (ps) | step settling / measurement (ps) |
|---|---|---|---|---|---|---|
| nominal | 3.001 | 0.411 | 0 | 0.1042 | - | - / 5 |
| 7001 | 2.9915 | 10.41 | 13 | 6.271 | 6.39 | 5 / 2.5 |
| 7002 | 3.0261 | 6.327 | 9 | 4.131 | 6.227 | 5 / 2.5 |
| 7003 | 2.96 | 12.28 | 0 | 2.728 | 12.86 | 5 / 5 |
| 7004 | 3.0412 | 9.409 | 4 | 3.261 | 10.33 | 5 / 5 |
| 7005 | 3.0498 | 8.71 | 7 | 3.774 | 5.451 | 5 / 5 |
| 7006 | 2.9946 | 12.42 | 1 | 4.961 | 9.182 | 5 / 2.5 |
| 7007 | 2.9471 | 8.208 | 8 | 6.195 | 10.71 | 5 / 2.5 |
| 7008 | 2.9739 | 6.373 | 13 | 3.999 | 4.934 | 5 / 2.5 |

The seeds' figures lie within 0.2 ps of run mm_tt2's (one segment, 3.5 ns of settling), worst
port for worst port. Seeds 7001, 7002 and 7006 stopped at 4.2614, 4.2114 and 5.9214 ns of the
seed's time, the instants at which they stopped in run mm_tt, which ran each seed as one run
(doc/notes/oscmm-timestep.md).

### tt: the short bench osc_nom, run hnom_tt

`signoff sim benches/long.toml osc_nom --corner tt --out build/hnom_tt`, commit 1e6fee9: band 2,
vctrl 0.34726 V, every run at 5 ps (step_ps_state 5, step_ps_nominal 5). spacing_err_nominal_ps
0.411 (worst port 0), ring_err_nominal_ps 0.1042, settle_nominal_ps 0.013, f_nom 3.001 GHz: run
hmm_tt's nominal figures to the digit. cpu_s 152 (dc 0, scan 22, search 23, state 76, nominal
30), wall 152 s (2.5 minutes), load average 7.4 to 7.9 of 8.

### tt (0.70 V, 25 C): run mm_tt2

`signoff sim signoff/sucil.toml osc_mm --corner tt --out build/mm_tt2`, commit 71b57ec (seeds
settling 3.5 ns, scan window 1.4 ns a code), band 2, vctrl 0.34726 V; seeds 7001, 7002 and 7006
stopped with 'timestep too small' and were rerun at 2.5 ps. settle_ps 0.266, duty_err_ps 11.07,
cpu_s 1964. The first run mm_tt (`... --out build/mm_tt`, commit e1a222c) gave the same
spacing figures to the digit and failed on its settling check as then built
(doc/notes/oscmm-settle-grid.md).

| seed | f (GHz) | spacing_err (ps) | worst port | ring_err (ps) | buffer_err (ps) |
|---|---|---|---|---|---|
| nominal | 3.001 | 0.411 | 0 | 0.1042 | - |
| 7001 | 2.9914 | 10.4 | 13 | 6.269 | 6.35 |
| 7002 | 3.0263 | 6.393 | 9 | 4.129 | 6.107 |
| 7003 | 2.9596 | 12.2 | 0 | 2.72 | 12.78 |
| 7004 | 3.0414 | 9.263 | 4 | 3.25 | 10.19 |
| 7005 | 3.0499 | 8.653 | 7 | 3.774 | 5.321 |
| 7006 | 2.9946 | 12.4 | 1 | 4.962 | 9.145 |
| 7007 | 2.9445 | 8.014 | 8 | 6.183 | 10.79 |
| 7008 | 2.9713 | 6.379 | 13 | 4.002 | 4.988 |

### ss (0.665 V, 125 C, R +15 %, C +10 %): run hmm_ss, each seed in two segments

`signoff sim benches/long.toml osc_mm --corner ss --out build/hmm_ss`, commit ea0454e, two
ngspice runs at once: band 0, vctrl 0.2518 V (as mm_ss3); no run stopped, every step figure 5.
Every seed's figures are run mm_ss3's below within 0.002 ps; settle_ps 0.213, duty_err_ps 14.15,
spacing_err_ps 13.22, nominal 0.5297 ps. cpu_s 618 (scan 19, search 30, state 72, bias decks 8,
nominal 26, settling segments 28 to 34 s each, measurement segments 24 to 31 s each), wall 385 s
(6.4 minutes), load average 8 to 9 of 8.

The short bench at ss, run hnom_ss (`signoff sim benches/long.toml osc_nom --corner ss --out
build/hnom_ss`, commit d223b69): band 0, vctrl 0.2518 V, every run at 5 ps;
spacing_err_nominal_ps 0.5297 (worst port 23), ring_err_nominal_ps 0.1686, settle_nominal_ps
0.0409, f_nom 2.9994 GHz. cpu_s 151 (scan 20, search 26, state 72, nominal 33), wall 151 s.

### ss: run mm_ss3

`OSCMM_JOBS=1 signoff sim signoff/sucil.toml osc_mm --corner ss --out build/mm_ss3`, commit
85ac0dc (seeds settling 4.5 ns, scan window 2.4 ns), band 0, vctrl 0.2518 V; no seed stopped.
settle_ps 0.212, duty_err_ps 14.15, cpu_s 1149. Before it: mm_ss (commit 24db042) stopped in
its band scan (doc/notes/oscmm-ss-scan.md); mm_ss2 (commit dd61d67, seeds settling 3.5 ns)
measured every seed (13.2 ps) and failed its settling check at 0.375 ps
(doc/notes/oscmm-ss-settle.md).

| seed | f (GHz) | spacing_err (ps) | worst port | ring_err (ps) | buffer_err (ps) |
|---|---|---|---|---|---|
| nominal | 2.9994 | 0.5297 | 23 | 0.1686 | - |
| 7001 | 2.9829 | 10.82 | 13 | 6.439 | 5.655 |
| 7002 | 3.0072 | 6.797 | 9 | 3.325 | 5.91 |
| 7003 | 2.9533 | 12.99 | 0 | 3.554 | 11.84 |
| 7004 | 3.0301 | 9.023 | 4 | 2.541 | 9.283 |
| 7005 | 3.0349 | 8.846 | 7 | 4.57 | 4.923 |
| 7006 | 2.9849 | 13.22 | 1 | 6.231 | 8.315 |
| 7007 | 2.9549 | 7.591 | 8 | 5.385 | 9.325 |
| 7008 | 2.9775 | 6.969 | 13 | 4.185 | 4.602 |

### ff (0.735 V, -40 C, R -15 %, C -10 %): run hmm_ff, each seed in two segments

`signoff sim benches/long.toml osc_mm --corner ff --out build/hmm_ff`, commit 1e6fee9, two
ngspice runs at once: band 9, vctrl 0.36555 V (as mm_ff3). The
bench finished: cpu_s 1420, wall 841 s (14.0 minutes, within its 40), beside other workers'
runs (load average 8 to 10 of 8). Every run stopped with 'timestep too small' at 5 ps, each in
its first 0.03 to 0.54 ns (the state run at 0.206 ns, the nominal run at 0.191 ns, the settling
segments at 0.026 to 0.541 ns, the measurement segments at 0.031 to 0.321 ns), and was rerun
alone at 2.5 ps: every step figure reads 2.5. The bias decks of seeds 7004 and 7008 took the
mid-supply guess (doc/notes/oscmm-ff-bias.md). settle_ps 0.040, duty_err_ps 8.73.

| seed | f (GHz) | spacing_err (ps) | worst port | ring_err (ps) | buffer_err (ps) | step settling / measurement (ps) |
|---|---|---|---|---|---|---|
| nominal | 3.0053 | 0.3219 | 23 | 0.0841 | - | - / 2.5 |
| 7001 | 2.9961 | 10.29 | 13 | 6.473 | 5.981 | 2.5 / 2.5 |
| 7002 | 3.028 | 5.864 | 9 | 4.066 | 5.943 | 2.5 / 2.5 |
| 7003 | 2.9725 | 11.18 | 0 | 3.331 | 11.87 | 2.5 / 2.5 |
| 7004 | 3.0429 | 8.632 | 4 | 3.169 | 9.807 | 2.5 / 2.5 |
| 7005 | 3.0531 | 8.858 | 7 | 4.196 | 4.901 | 2.5 / 2.5 |
| 7006 | 2.9913 | 12.05 | 2 | 4.752 | 8.505 | 2.5 / 2.5 |
| 7007 | 2.9477 | 8.362 | 8 | 7.008 | 10.01 | 2.5 / 2.5 |
| 7008 | 2.977 | 6.001 | 8 | 3.991 | 4.568 | 2.5 / 2.5 |

Seeds 7001 to 7006 and the nominal run give mm_ff3's scratch figures below within 0.01 ps.

The short bench at ff, run hnom_ff (`signoff sim benches/long.toml osc_nom --corner ff --out
build/hnom_ff`, commit d223b69): band 9, vctrl 0.36555 V, the state and the nominal
run each stopped at 5 ps and rerun at 2.5 ps (step_ps_state 2.5, step_ps_nominal 2.5);
spacing_err_nominal_ps 0.3219 (worst port 23), ring_err_nominal_ps 0.0841, settle_nominal_ps
0.0125, f_nom 3.0053 GHz, hmm_ff's nominal figures to the digit. cpu_s 267 (scan 22, search 20,
state 17 + 138, nominal 12 + 58), wall 268 s (4.5 minutes), load average 9 to 10 of 8.

### ff: run mm_ff3, not finished

`OSCMM_JOBS=1 signoff sim signoff/sucil.toml osc_mm --corner ff --out build/mm_ff3`, commit
8044a1b: band 9, vctrl 0.36555 V; signoff stopped the bench after its 40 minutes, in seed 7007,
so no figure of this run counts (doc/notes/oscmm-ff-timeout.md). Nearly every run stopped at
5 ps and was rerun whole at 2.5 ps. Before it: mm_ff (commit 85ac0dc) stopped in its state run
(doc/notes/oscmm-ff-state.md), mm_ff2 (commit 0f2cb2e) in seed 7004's bias deck
(doc/notes/oscmm-ff-bias.md). The figures below come from mm_ff3's files, measured by the
bench's own functions in a scratch script (all runs at 2.5 ps; settle_ps 0.012 to 0.040):

| seed | f (GHz) | spacing_err (ps) | worst port | ring_err (ps) | buffer_err (ps) |
|---|---|---|---|---|---|
| nominal | 3.0053 | 0.32 | 23 | 0.08 | 0.24 |
| 7001 | 2.9961 | 10.29 | 13 | 6.47 | 5.98 |
| 7002 | 3.0280 | 5.86 | 9 | 4.07 | 5.94 |
| 7003 | 2.9725 | 11.18 | 0 | 3.33 | 11.87 |
| 7004 | 3.0429 | 8.63 | 4 | 3.17 | 9.81 |
| 7005 | 3.0532 | 8.86 | 7 | 4.20 | 4.90 |
| 7006 | 2.9913 | 12.05 | 2 | 4.75 | 8.51 |
| 7007, 7008 | not measured | | | | |

### By corner

| corner | run | seeds | spacing_err_ps (row 3 ps) | nominal (row 1 ps) | ring_err_ps | buffer_err_ps | settle_ps | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | hmm_tt (osc_nom: hnom_tt) | 8 | 12.42 (missed) | 0.411 (met) | 6.27 | 12.86 | 0.118 | 860 (osc_nom 152) |
| tt | mm_tt2 | 8 | 12.4 (missed) | 0.411 (met) | 6.27 | 12.78 | 0.266 | 1964 |
| ss | hmm_ss (osc_nom: hnom_ss) | 8 | 13.22 (missed) | 0.530 (met) | 6.44 | 11.84 | 0.213 | 618 (osc_nom 151) |
| ss | mm_ss3 | 8 | 13.22 (missed) | 0.530 (met) | 6.44 | 11.84 | 0.212 | 1149 |
| ff | hmm_ff (osc_nom: hnom_ff) | 8 | 12.05 (missed) | 0.322 (met) | 7.01 | 11.87 | 0.040 | 1420 (osc_nom 267) |
| ff | mm_ff3, stopped at 40 min | 6 of 8, scratch | 12.05 (no verdict) | 0.32 (no verdict) | 6.47 | 11.87 | 0.040 | over 40 min of wall |

doc/plots/osc_mm.png (generated by scripts/plot_oscmm.py from runs mm_tt2 and mm_ss3, schematic)
draws each seed's errors by port, buffered and at the ring nodes.

The same seeds land on the same worst ports at every corner (7001 on port 13, 7003 on 0, 7006
on 1 or 2): the mismatch, not the corner, sets the pattern.

phase_spacing (3 ps) is missed at tt, ss and ff (run hmm_ff, 12.05 ps), by a factor of about four: the bench
is built and measures, the design does not meet the row. signoff/pending carries the row
sucil:spec:phase_spacing with these figures.

### Where the error comes from (tt, run mm_tt2)

The ring's share (ring_err, the phase nodes sliced at their own means) and the buffers' share
(buffer_err, buffered minus ring, port by port) are of the same order, the buffers' larger.
Taking each port's phase deviation (the running sum of its spacing errors, mean removed) and
splitting it into the mean of its ring's eight ports and the rest (scratch analysis of the
errors by port that run mm_tt2 printed):

- the ring: the three rings sit apart as wholes, per-ring offsets up to 2.4 ps (seeds 7001,
  7006, 7007), while inside a ring the ports deviate by 0.55 to 0.99 ps rms. The inter-ring
  offset is the rings' frequency mismatch pulled against the coupling (reasoning, not yet
  a run), so the 20 fF coupling capacitors between the common-source nodes set it: they are
  the first to size up.
- the buffers: each buffer moves its port on its own, 1.8 to 2.6 ps rms a seed, with small
  per-ring means. The likely place is the 2-fin first two inverters of spice/phbuf.sp (I1
  self-biased through Rf, I2 slicing I1's output), where a threshold offset becomes time; no run
  has yet split the buffers' share by device. Halving a device's share takes four times its
  fins (sigma goes as 1/sqrt(nfin)); four times I1's fins asks for about four times the 3 fF
  coupling capacitor to keep about 90 % of the ring swing at g.

At ss (run mm_ss3) the split is the same: per-ring offsets up to 3.3 ps (seed 7001), inside a
ring 0.36 to 0.66 ps rms, the buffers 1.7 to 2.3 ps rms a seed.

With nominal devices (phase_spacing_nominal) the ring nodes lie within 0.11 ps (tt) and 0.17 ps
(ss) of even spacing, and the buffered phase q0 is 0.4 ps (tt) and 0.5 ps (ss) late: its buffer
alone drives the enabled multiplexer path (select code 0) and the band-search prescaler.

Neither change is made here: each moves the rings' load, the bands and every other bench's
figures, and no run of a resized buffer or coupling was made (signoff/pending, phase_spacing).

## CPU

cpu_s is the bench's own CPU (its process and the ngspice runs it waited for), printed by
every run; the issue asks for under 20 core-minutes (1200 s) a corner.

| corner | run | cpu_s | of which: stopped attempts + their 2.5 ps reruns | seeds that stopped |
|---|---|---|---|---|
| tt | hmm_tt (two segments) | 860, wall 533 s | 96 + 234 (measurement segments only) | 7001, 7002, 7006, 7007, 7008 |
| tt | hnom_tt (osc_nom) | 152, wall 152 s | 0 | none |
| tt | mm_tt2 | 1964 | 344 + 616 | 7001, 7002, 7006 |
| ss | hmm_ss (two segments) | 618, wall 385 s | 0 | none |
| ss | hnom_ss (osc_nom) | 151, wall 151 s | 0 | none |
| ss | mm_ss3 | 1149 | 0 | none |
| ff | hnom_ff (osc_nom) | 267, wall 268 s | 29 + 196 (the state and the nominal run) | state, nominal |
| ff | hmm_ff (two segments) | 1420, wall 841 s | 220 + 1076 (every segment, the state and the nominal run) | all: state, nominal, both segments of 7001 to 7008 |
| ff | mm_ff3 | not printed: stopped by signoff after 40 minutes of wall, one ngspice run at a time | nearly all | state, nominal, 7001 to 7007 |

Run hmm_tt (each seed in two segments) took 860 s at tt: dc 0, scan 21, search 22, state 78,
bias decks 13, nominal 29, the settling segments 275 (31 to 38 s each), the three measurement
segments that went through at 5 ps 91 (30 to 31 s each), and the five that stopped 96 s in their
stopped attempts and 234 s in their reruns at 2.5 ps (42 to 50 s each). The machine ran faster
than in run mm_tt2: the state run, the same deck in both, took 78 s there against 168 s, so the
two runs' cpu_s do not compare as they stand. Within hmm_tt (estimates from its own run times):
a stopped seed rerun whole at 2.5 ps (7.5 ns) would have cost about 100 s in place of 47, and its
stopped attempt 4.2 to 6 ns in place of 0.2 to 2 ns, so the same run with whole reruns would
have taken about 1200 s. Scaled by the state run's ratio, hmm_tt on mm_tt2's day would take
about 1850 s (an estimate, not a run): the split keeps tt under the 20 core-minutes on a quiet
day and not on a loaded one. osc_mm still runs the nominal run (29 s) beside its seeds: its
frequency check guards the seeds' deck; osc_nom repeats it with the search and the state run
(152 s in run hnom_tt).

At ss no run stopped in run hmm_ss (618 s) nor in run mm_ss3 (1149 s), so the split changes
nothing there: the difference is the machine's speed on each run's day.

At ff (run hmm_ff, 1420 s, 841 s of wall) the split saves next to nothing: every run stops in
its first 0.55 ns, both segments of every seed, so each is run again at 2.5 ps as a whole run
was; the stopped attempts cost 220 s (9 to 17 s each). The bench finished where mm_ff3 did not because
it ran two ngspice runs at once (mm_ff3 one). It stays over 20 core-minutes at ff; running the
ff corner at 2.5 ps from the start would save about the 220 s of stopped attempts (not built).

Before the split: over at tt, under at ss; at ff the run passed 40 minutes of wall and printed none. The stops ('timestep too small', cause not found,
doc/notes/oscmm-timestep.md) cost half of tt's CPU. Cut: the nominal run from 6.5 to 3.5 ns.
Not cut, and why: doc/notes/oscmm-cpu.md. The tt run settled its seeds 3.5 ns; since the ss
runs they settle 4.5 ns, about 160 s more at tt. The runs shared the 8 cores with other
workers' runs (load average 6 to 7): the same decks took 30 to 45 % more CPU in mm_tt2 than in
mm_tt. From the CI run of commit 5ce478e until the split above, the bench and the jitter bench
lived in a separate configuration outside `signoff run` (beside them the loop bench's chain,
which sets CI's wall, passed 60 minutes then: doc/notes/ci-time-history.md); with the split and
the loop bench's cheaper runs they are back in signoff/sucil.toml, and CI runs them (the cost of
that run: doc/ci-time.md). The runs named `signoff sim benches/long.toml ...` below were made
in that separate configuration, with the same bench files.

## Checks and tests

- tests/test_oscmm.py (run by `make test`): a known-answer spacing with one phase moved 2 ps
  late and then 2 ps early (the two neighbouring intervals move by +d and -d, nothing else);
  the same on sampled waveforms and on sine ring nodes; port 23 to port 0 one period on; a
  worst picked from unequal values in both orders; two ports swapped on the wires (not sorted
  away: 22 steps late); a reversed ring; short, missing-edge, NaN, non-increasing, 23-port and
  empty-window inputs, a flat port, a missing port, a stopped coupling node, a garbled file,
  all of which must fail; delvtrand's sigma by fin count, fixed and differing seeds; the
  flattener; the settled-state reader and the bias decks; the settling check seeing a phase
  drift and a creeping mean and reading a settled run as settled; the two segments: the step
  read from a deck's tran line (garbled lines fail), a settling state that ends short fails, and
  with a stand-in for ngspice a stop in either segment reruns that segment alone at 2.5 ps and
  returns the steps in the right order (a second stop fails); the --nominal switch (a garbled
  argument fails).
- The fault tests/faults/circuit_tro_cc_wrong_stage.patch (a deliberate test bug: the
  coupling capacitor Cc12_3 of spice/tro.sp from stage 3 of ring 1 to stage 4 of ring 2 instead
  of stage 3) is aimed at the row phase_spacing_nominal: a [[fault]] of signoff/sucil.toml,
  run by CI's faults check. Since commit 1e6fee9 the row reads
  the short bench osc_nom, so the fault reruns that bench alone at each corner (152 s of CPU at
  tt in run hnom_tt, clean) in place of osc_mm. On osc_nom it was caught at tt in a patched
  scratch copy (`signoff sim benches/long.toml osc_nom --corner tt --out build/fnom_tt`: 6.304 ps
  against 1, worst port 16, 247 s of CPU) and then by signoff's faults check in the CI run of
  commit 4a627ae (all three faults caught, 322 s for the check; doc/ci-time.md). Before
  that, with the row on osc_mm, it was checked by signoff at tt only:
  `OSCMM_SEEDS=2 OSCMM_JOBS=1 signoff run build/scr/fault_only.toml --only faults -j 1 --out
  build/fault_tt`, where build/scr/fault_only.toml (a scratch file, not committed) is
  signoff/sucil.toml with the other two faults left out and this row limited to tt, and two
  seeds in place of eight, to fit the session's time. Signoff patched a copy of the project and
  ran the row there: phase_spacing_nominal failed, 6.304 ps (at most 1) at tt (folder
  build/fault_tt/faults/circuit_tro_cc_wrong_stage/run: band 2, 3.001 GHz; ring_err_nominal
  7.16 ps; one of the two seeds read 320 ps, a port out of order). Signoff's clean side
  (build/fault_tt/faults/clean-spec) runs every row of the configuration, the osc and loop
  benches too; it was stopped after 4 minutes, unfinished. The clean figures are the runs above
  (0.411 ps at tt, 0.530 ps at ss; 0.32 ps at ff from the unfinished run mm_ff3). Not run: the fault at ss and ff, and the
  faults check's own verdict.
