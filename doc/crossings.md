# SUCIL: every block bench at the crossings (design review R11)

The sign-off corners pair slow devices with hot, low supply and high R and C (ss: 0.665 V, 125 C,
R x1.15, C x1.1) and fast devices with cold, high supply and low R and C (ff: 0.735 V, -40 C,
R x0.85, C x0.9). The rings' low-swing loads are slowest cold (R11), and passives need not follow
the devices, so each block's shortest bench was run once, outside CI, at four crossings:

| name | devices | supply | temperature | R, C | command (B: the bench) |
|---|---|---|---|---|---|
| sc, slow and cold | ss | 0.665 V | -40 C | x1.15, x1.1 | `signoff sim signoff/sucil.toml B --corner ss --at temp=-40 --out build/xing_B_sc` |
| fh, fast and hot at low supply | ff | 0.665 V | 125 C | x0.85, x0.9 | `signoff sim signoff/sucil.toml B --corner ff --at vdd=0.665 --at temp=125 --out build/xing_B_fh` |
| sp, slow devices, low passives | ss | 0.665 V | 125 C | x0.85, x0.9 | `signoff sim signoff/sucil.toml B --corner ss --at rscale=0.85 --at cscale=0.9 --out build/xing_B_sp` |
| fp, fast devices, high passives | ff | 0.735 V | -40 C | x1.15, x1.1 | `signoff sim signoff/sucil.toml B --corner ff --at rscale=1.15 --at cscale=1.1 --out build/xing_B_fp` |

`make crossings` runs them (XBENCH and XINGS choose benches and crossings; each run's folder is
build/xing_B_X and its printed lines build/xing_B_X.txt). For the osc bench the runs were made with
`OSC_JOBS=1` and `-j 1` (one ngspice process at a time), and its sc run is the -40 C half of the
osc bench at ss (`signoff sim signoff/sucil.toml osc --corner ss --out build/osc_ss_F`, which runs
the row range_high_cold there). signoff joins `--at rscale --at cscale` with range_high_cold's
-40 C, so the osc bench's sp run also ran ss with low passives at -40 C (reported below), and its
fp run was given `--at temp=-40` (the ff corner's own temperature) to make one point.

signoff refuses `--at rscale` or `--at cscale` for a bench whose deck text never names the
parameter ("SIGNOFF ERROR: the deck of bench B never uses {cscale}, which this row or its corners
set"), even where its cells do: the pfd bench's deck names neither, while spice/pfd.sp scales its
resistors and capacitors. The Makefile then retries with the parameter the deck does name. So:
- repbias and phbuf (the oscillator's benches) now carry rscale and cscale on their own source
  resistances and load capacitors (the project's rule for every R and C; they carried neither
  before), and their sp and fp runs are signoff's own;
- pgen, dcdl, sampler, cp and phsnap name rscale only: their sp and fp runs set rscale, and C
  stays at the corner's value (none of their cells has a capacitor that scales);
- pfd, pmux, div, fcnt, inj, pregen, trim and kicksync name neither. Where neither deck nor cells
  hold a scaled R or C (pmux, div, fcnt), sp is the ss corner and fp the ff corner, and no
  crossing run adds anything. For pfd, two scratch runs stand in: the deck signoff wrote for pfd
  at sc (or fh), with its .temp and .param lines set to the sp (or fp) values, run by ngspice
  alone in a copy (build/xingm_pfd_sp, build/xingm_pfd_fp; the scratch script passx.sh in
  build/scr); they are marked "scratch".

Every figure is from the schematic (transistors, ASAP7 predictive models, no layout). "stop" means
the bench ended with an error and gave no figure; "miss" means a figure outside its row's limit
or the block's own plan (named in the cell).

## Which runs are of the current netlists

The runs were made over the day while the blocks changed. Each run folder keeps the netlists and
the deck that signoff wrote; these were compared, comments aside, with today's spice/ and benches/
files (branch h-osc at the merge of every branch, main 2982e4b). Commits that changed the
oscillator's loads after the first crossing runs: 6cd3aa0 (rings: fixed load share, wider tails,
17:51 UTC), afa8546 (repbias, 18:26 UTC) and 872a031 (injsw's kick inverter and PMOS clamp on
every ring stage, the kick retimer's change, 19:14 UTC, merged 20:43 UTC).

- Current: every run of osc, repbias and phbuf in the table (made from 20:49 UTC on, after the
  merge); div, fcnt, pmux and phsnap at every crossing they ran.
- Older than the current netlists (other owners' blocks, listed, not rerun here): pgen and dcdl
  (spice/pgen.sp changed at 20:14 UTC; the dcdl bench drives a pgen), sampler (its deck changed
  at 19:34 UTC), pfd and cp (spice/pfd.sp at 18:17 UTC, spice/cp.sp at 18:21 UTC; the runs were
  made at 16:10 to 16:40 UTC), and the scratch pfd runs made from those decks.
- Never run at a crossing: inj, pregen, trim, kicksync (benches added after the crossing runs).
- Every osc run before this work (osc_tt_D, osc_ss_D, osc_ff_D and older) predates injsw's kick
  devices; the figures below and in doc/osc-design.md come from the reruns osc_*_F.

The osc runs below were made with the crossing work's own version of scripts/osc.py (every deck
at rshunt = 1e12, one KLU rerun of a deck whose operating point fails); the merged bench keeps
the kick work's operating-point retries instead (doc/notes/oscbench-cold-op.md, last paragraph),
and these crossings were not rerun with it. The -40 C half of the ss run showed one port out of
order there (run osc_ss_F); the merged bench's order window, read later after the kicks, gave 0
at ss and -40 C (run osc_ss_H), the figure behind the row phase_order_cold.

## The table

The run folder of every figure is named in its cell (in build/ of the worktree that ran it, not in
the repository); its command is the crossing's line above. "(rscale only)": the deck names rscale
and not cscale, so C stayed at the corner's value. "older": the run was made before the change of
the named file (see above).

| bench (owner) | figures shown | sc | fh | sp | fp | netlists |
|---|---|---|---|---|---|---|
| osc (this part; its kick and start code: the kick retimer's part) | usable vctrl window (V); f_low / f_high over all bands (GHz; rows range_low <= 2.0, range_high and range_high_cold >= 3.0); smallest band overlap (%; row >= 10); phase order errors (ports; row 0) | 0.18 to 0.45; 0.694 / 3.786; 95.0; **1 miss** (osc_ss_F, its -40 C half) | 0.21 to 0.45; 1.372 / 6.330; 92.5; 0 (xing_osc_fh) | 0.21 to 0.45; 0.855 / 3.929; 91.7; 0 (xing_osc_sp, its 125 C point) | **stop**: tuning run tune4b, "timestep too small" at vctrl (xing_osc_fp0); mended in the bench; rerun (xing_osc_fp, tune4b rerun at half the step): 0.20 to 0.53; 1.111 / 7.065; 96.4; 0 | current |
| repbias (this part) | t_vbn / t_osc (ns); f at band 3, vctrl 0.33 V (GHz); replica error at vctrl 0.20 / 0.33 / 0.45 V (mV; plan: within 6 mV from 0.24 V to the window's upper end) | 16.3 / 17.0; 1.861; 7.3 / 1.3 / -1.0 (xing_repbias_sc) | 8.8 / 9.5; 3.814; 10.7 / **-6.9 / -8.5 miss** (xing_repbias_fh) | 17.0 / 17.1; 2.382; 10.6 / -5.4 / **-6.6 miss** (xing_repbias_sp) | 17.4 / 8.5; 4.005; 9.3 / -0.1 / -2.3 (xing_repbias_fp) | current |
| phbuf (this part) | duty, worst of 5 cases (%); delay (ps); cases within the bench's checks (of 5) | 48.8 to 49.4; 66.4; 5 (xing_phbuf_sc) | 48.5 to 49.2; 40.9; 5 (xing_phbuf_fh) | 47.6 to 48.6; 58.0; 5 (xing_phbuf_sp) | 49.7 to 49.9; 36.4; 5 (xing_phbuf_fp) | current |
| pgen (injection timing) | pulse width; pulse centre error; delay (ps); pulse gated off (1) | 96.5; -1.58; 82.1; 1 (xing_pgen_sc) | 75.2; -1.51; 65.5; 1 (xing_pgen_fh) | 110.6; -2.06; 94.3; 1 (xing_pgen_sp, rscale only) | 57.0; -0.67; 49.4; 1 (xing_pgen_fp, rscale only) | older (pgen.sp) |
| dcdl (injection timing) | delay at code 0; range (row dcdl_range: one phase step at 2.0 GHz, 20.8 ps); largest step (ps); monotonic | 61.0; 29.7; 0.96; yes (xing_dcdl_sc) | 46.4; 35.5; 1.16; yes (xing_dcdl_fh) | 69.0; 40.8; 1.33; yes (xing_dcdl_sp, rscale only) | 34.8; 26.3; 0.85; yes (xing_dcdl_fp, rscale only) | older (its load, pgen.sp) |
| sampler (injection timing) | offset (mV); hysteresis (mV); clock to q (ps) | 0.125; 0; 78.1 (xing_sampler_sc) | 0.125; 0; 62.3 (xing_sampler_fh) | 0.125; 0; 88.4 (xing_sampler_sp, rscale only) | 0.125; 0; 48.4 (xing_sampler_fp, rscale only) | older (bench deck) |
| pfd (pump) | reset pulse; limiter detection; whole UP / DN pulse on a trip (architecture: 150); all ps; charge slope near zero over slope at 10 ps | 60.9; 137.9; **186.6 / 190.4 miss**; 1.007 (xing_pfd_sc) | 50.9; 82.7; 123.8 / 127.6; 0.996 (xing_pfd_fh) | 70.5; 97.9; **154.0 / 159.2 miss**; 1.015 (xingm_pfd_sp, scratch) | 38.4; 110.6; 142.1 / 144.9; 1.134 (xingm_pfd_fp, scratch) | older (pfd.sp, cp.sp) |
| cp (pump) | Iup / Idn at mid window (uA); worst UP/DN mismatch over the window (%) | 19.8 / 20.0; 3.8 (xing_cp_sc) | 21.5 / 21.2; 5.9 (xing_cp_fh) | stop: the deck named neither parameter then (xing_cp_sp.txt) | stop: as sp (xing_cp_fp.txt) | older (cp.sp, bench deck) |
| pmux (clock path) | spread over the 24 selections; delay (ps); period errors | 0.381; 59.8; 0 (xing_pmux_sc) | 0.346; 48.6; 0 (xing_pmux_fh) | the ss corner (no scaled R or C in deck or cells) | the ff corner (as sp) | current |
| div (clock path) | ratios 8 to 12 right at 3.0 / 3.6 GHz (of 5); delay (ps) | 5 / 5; 47.0 (xing_div_sc) | 5 / 5; 37.5 (xing_div_fh) | the ss corner (as pmux) | the ff corner (as pmux) | current |
| fcnt (clock path) | ratio at 3.0 / 3.6 GHz; runts | 4.0004 / 4.0009; 0 (xing_fcnt_sc) | 4.0000 / 4.0005; 0 (xing_fcnt_fh) | the ss corner (as pmux) | the ff corner (as pmux) | current |
| phsnap (clock path) | wrong bits against one sampling instant (of 96); aperture (ps) | **stop**: 1 wrong bit ("no single sampling instant explains the four words", xing_phsnap_sc) | 0; -10 (xing_phsnap_fh) | **stop**: 1 wrong bit (xing_phsnap_sp, rscale only) | **stop**: 1 wrong bit (xing_phsnap_fp, rscale only) | current |
| inj, pregen, trim, kicksync | | not run | not run | not run | not run | |

## Blocks of other owners that stop or miss at a crossing

Listed in signoff/pending under own keys (xing_*), for their owners; none is rerun here.
- phsnap stops at sc, sp and fp: one wrong bit of 96, no single sampling instant explains the
  four words (current netlists); at fh it reads every bit. The same bench stops at tt (the row
  phsnap_aperture): the flip-flops read rising and falling phases about a picosecond apart, which
  the slow corners widen. Key xing_phsnap.
- pfd: the whole UP / DN pulse on a limiter trip is 186.6 / 190.4 ps at sc and 154.0 / 159.2 ps at
  sp (scratch) against the architecture's 150 ps (150 ps from a missing edge to the pump's cut).
  Both runs are of the netlist before spice/pfd.sp's change at 18:17 UTC (a faster limiter: 140.2
  ps at the ss corner since, doc/loop-design.md), so the miss may be gone; sc is the case to
  rerun (the ss corner is its closest point today). Key xing_pfd.
- cp at sp and fp: stopped (its deck then named neither parameter; it names rscale now). pgen,
  dcdl, sampler, pfd and cp: runs older than their current netlists; inj, pregen, trim and kicksync
  never run at a crossing. Key xing_rerun.
- No other figure of another owner's block is outside its row or plan at a crossing: dcdl's range
  is 26.3 to 40.8 ps against the 20.8 ps that one phase step at 2.0 GHz needs (row dcdl_range),
  the divider divides 8 to 12 right at 3.0 and 3.6 GHz, fcnt counts 4 with no runt, pmux spreads
  0.35 to 0.38 ps with no period error, and the sampler's offset stays at 0.125 mV.
- signoff's refusal of `--at cscale` for a deck that never names it, where the cells scale by it,
  is listed as a tool row (key xing_passives): the pfd's passive crossings are scratch runs.

Whether a crossing may be a row: the specification runs every bench at the typical, slow and fast
corners and asks benches to reach both ends of the temperature range; the locked row
range_high_cold holds the osc bench at ss and -40 C. A crossing row is therefore kept only where
the osc bench already runs, at ss and -40 C (row phase_order_cold, below); the other crossings
are listed, since a row there would add runs to CI that the specification does not ask for.

## The oscillator's own blocks

Every run of this section is of today's netlists (osc bench with kicksync; repbias and phbuf
benches with their R and C now scaled).

**osc.** Rows range_low, range_high, range_high_cold and band_overlap hold at every crossing; the
closest is still the ss corner itself (range_high 3.285 GHz at 125 C, run osc_ss_F), not a
crossing: low passives (sp) speed the rings up (3.929 GHz), the fast devices hot at low supply
(fh) keep 6.33 GHz, and slow and cold (sc) gives 3.786 GHz.
- Stop, mended: at fp the first run (xing_osc_fp0) stopped in one tuning run with "timestep too
  small" at vctrl (bands 8 to 15 at 0.53 V, the window's upper end); the bench now reruns such a
  deck once at half the step (doc/notes/oscbench-fp-timestep.md). The rerun (xing_osc_fp) went through, tune4b at half the
  step: window 0.20 to 0.53 V, f_low 1.111 GHz (the closest to range_low's 2.0 GHz is fh, 1.372 GHz), f_high 7.065 GHz, overlap 96.4 %, order
  errors 0.
- Stop, mended: the first sc run (osc_ss_E0) stopped at the operating point of one tuning run at
  -40 C, and the first ff run (osc_ff_F) at another, after injsw gained its kick inverter; the
  bench now sets rshunt=1e12 and reruns a deck that stops at its operating point once with KLU
  (doc/notes/oscbench-cold-op.md; tests in tests/test_osc_cost.py).
- Miss, listed: phase_order at sc is 1 port in 4 of the 10 adverse starts (map_s0i10, map_s1i01,
  map_s1i11, ramp): the delay from port 8 to port 9 is 8.59 ps over its 17.16 ps step at the
  first edge of the 2 ns order window, against half a step (8.58 ps), and shrinks to 3.1 ps over
  the window: the spacing is still settling after the kicks, and no ring is in a wrong order. It
  is kept as the row phase_order_cold of signoff/sucil.toml (figure osc.order_errors at ss and
  -40 C, which the bench already runs for range_high_cold, so it costs no run), pending with its
  best figure: the time the start runs allow before the order window (T_SETTLE) and the kick
  timing are the kick retimer's part. At tt, ss 125 C, fh and sp every start gives 0.
- The sp run also ran its -40 C point (signoff combines `--at rscale --at cscale` with
  range_high_cold's temperature): window 0.18 to 0.45 V, f_low 0.842 GHz, f_high 4.528 GHz, overlap 94.9 %, and order errors 0 at every start: with low passives the slow devices cold settle in time.

**repbias.** Every measure succeeds at every crossing; the rings start within 8.5 to 17.1 ns of the
supply ramp (t_osc) and vbn settles within 8.8 to 17.4 ns (t_vbn, slowest at fp, where the
preset path's R and C are 15 % and 10 % high), under the 26 ns that the osc bench's ramp start
waits before its kick requests, and run at 1.86 to 4.01 GHz in band 3 at vctrl 0.33 V. The replica error is outside the
6 mV that doc/osc-design.md gives for 0.24 V to the window's upper end at fh (-6.9 mV at 0.33 V,
-8.5 mV at 0.45 V) and, by 0.6 mV, at sp (-6.6 mV at 0.45 V, which the ss corner shares: the DC
sweep has no R or C in it). It is the amplifier's offset at hot, low supply. Not mended here: a
change of the replica amplifier moves every operating point and every osc run of this table, and
the osc bench measures the rings with the error in place (its DC window rule and its tuning
runs), so the rows above hold with it. Listed (key xing_repbias) with the figure.

**phbuf.** All five cases (2.0, 3.0 and 3.6 GHz across the window) pass at every crossing; duty
47.6 to 49.9 %, delay 36 to 66 ps (slowest at sc). Nothing to mend.

**Doubled wire load (0.3 fF on every net).** `OSC_JOBS=1 signoff sim -j 1 signoff/sucil.toml osc --corner
ss --at cwire=0.3e-15 --at temp=125` (run wire2x_osc_ss): f_high 3.202 GHz (3.285 at 0.15 fF,
-2.5 %; range_high 6.7 % over 3.0 GHz), f_low 0.704 GHz, overlap 92.0 %, window 0.21 to 0.45 V,
band 0 reaching 3.0 GHz at vctrl 0.240 V (30 mV above the window's low end; 0.251 V at 0.15 fF),
order errors 0; cpu_s 795. At -40 C (`... --at cwire=0.3e-15 --at temp=-40`, run wire2x_osc_sc):
f_high 3.691 GHz (3.786 at 0.15 fF, -2.5 %; range_high_cold 23 % over 3.0 GHz), f_low 0.692 GHz,
overlap 95.0 %, window 0.18 to 0.45 V, band 0 reaching 3.0 GHz at 0.250 V (70 mV above the low
end), order errors 0 at every start; cpu_s 909. The range rows keep their margin with the doubled
wire at the slowest conditions (the ss corner and sc).

## Runs and cost

CPU of each osc run (cpu_s printed by the bench, one temperature point): osc_tt_F 1019 s,
osc_ss_F 910 s (125 C) and 972 s (-40 C), xing_osc_fh 1008 s, xing_osc_sp 904 s (125 C) and
941 s (-40 C), xing_osc_fp 1051 s (with its half-step rerun), osc_ff_G 1075 s,
wire2x_osc_ss 795 s, wire2x_osc_sc 909 s; wall 1000 to 1100 s a point at
`OSC_JOBS=1` beside other simulations (load 9 to 10 on 8 cores). The repbias runs took 4 to
6 minutes each, the phbuf runs under a minute. None of these runs is part of CI.
