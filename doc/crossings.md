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
- inj and trim name both through benches/inplace.inc, which their decks include: signoff accepts
  both parameters there, and trim's sp and fp runs are signoff's own (the list of 20 December
  counted them with the next bullet);
- pfd, pmux, div, fcnt, pregen and kicksync name neither. Where neither deck nor cells
  hold a scaled R or C (pmux, div, fcnt), sp is the ss corner and fp the ff corner, and no
  crossing run adds anything. For pfd, scratch runs stand in: the deck signoff wrote for pfd
  at sc (or fh), with its .temp and .param lines set to the sp (or fp) values, run by ngspice
  alone in a copy (build/xingm_pfd_sp, build/xingm_pfd_fp; the scratch script passx.sh in
  build/scr); they are marked "scratch". On 21 December the pfd bench outran signoff's
  30-minute time-out at sc on the loaded machine, so "cut" scratch runs were added: the deck
  signoff wrote at sc, cut to the instances z0, lu and ld and the bench's own measures of the
  reset pulse and the limiter (build/xingc_pfd_sc), and the same cut deck with its header (model
  file, .temp, vdd, rscale, cscale) set to fh, sp and fp (build/xingc_pfd_fh, _sp, _fp). pregen's cells scale R (its string, whose taps are
  ratios, and the filter's R) and C (the filter's), kicksync's C (the dummy loads of its clock
  nodes; the phase buffers of its bench scale R and C): their sp and fp runs are refused; one scratch run was made for them, kicksync at sp (build/xingm_kicksync_sp), none for pregen.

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
- Older than the netlists of 20 December, and replaced: pgen and dcdl (spice/pgen.sp changed at
  20:14 UTC; the dcdl bench drives a pgen), sampler (its deck changed at 19:34 UTC), pfd and cp
  (spice/pfd.sp at 18:17 UTC, spice/cp.sp at 18:21 UTC; the runs were made at 16:10 to 16:40
  UTC), and the scratch pfd runs made from those decks. Their figures are kept under "Figures
  replaced" below.
- Rerun on 21 December (design review R11, this rerun): pgen, dcdl, cp, pregen, kicksync, trim
  and sampler at every crossing that signoff runs for them, and pfd as scratch runs (the whole
  deck at sp, the cut deck at every crossing; signoff's own run at sc timed out),
  from the spice/ and benches/ files of commit a9d450f (branch h-xing, taken from main; no file
  of spice/ or benches/ changed while the runs went on). pregen, kicksync and trim had never
  run at a crossing.
- Not run: inj (its owner's work, run apart); pfd's whole deck at sc, fh and fp (about 30
  minutes of wall a run on the loaded machine of 21 December; its cut deck ran there); pregen at
  sp and fp and kicksync at fp (refused by signoff, above; no scratch run made); kicksync at sp ran as a scratch run of the deck signoff wrote at sc (build/xingm_kicksync_sp).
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
the repository); its command is the crossing's line above. The block benches' reruns of 21
December were made with `make crossings XBENCH=B XINGS=X`, which runs that line with
benches/blocks.toml (the sign-off configuration plus the block benches) in place of
signoff/sucil.toml, in worktree h-xing. "(rscale only)": the deck names rscale
and not cscale, so C stayed at the corner's value. "older": the run was made before the change of
the named file (see above). "21 Dec.": rerun on 21 December, replacing the row of 20 December
(under "Figures replaced").

| bench (owner) | figures shown | sc | fh | sp | fp | netlists |
|---|---|---|---|---|---|---|
| osc (this part; its kick and start code: the kick retimer's part) | usable vctrl window (V); f_low / f_high over all bands (GHz; rows range_low <= 2.0, range_high and range_high_cold >= 3.0); smallest band overlap (%; row >= 10); phase order errors (ports; row 0) | 0.18 to 0.45; 0.694 / 3.786; 95.0; **1 miss** (osc_ss_F, its -40 C half) | 0.21 to 0.45; 1.372 / 6.330; 92.5; 0 (xing_osc_fh) | 0.21 to 0.45; 0.855 / 3.929; 91.7; 0 (xing_osc_sp, its 125 C point) | **stop**: tuning run tune4b, "timestep too small" at vctrl (xing_osc_fp0); mended in the bench; rerun (xing_osc_fp, tune4b rerun at half the step): 0.20 to 0.53; 1.111 / 7.065; 96.4; 0 | current |
| repbias (this part) | t_vbn / t_osc (ns); f at band 3, vctrl 0.33 V (GHz); replica error at vctrl 0.20 / 0.33 / 0.45 V (mV; plan: within 6 mV from 0.24 V to the window's upper end) | 16.3 / 17.0; 1.861; 7.3 / 1.3 / -1.0 (xing_repbias_sc) | 8.8 / 9.5; 3.814; 10.7 / **-6.9 / -8.5 miss** (xing_repbias_fh) | 17.0 / 17.1; 2.382; 10.6 / -5.4 / **-6.6 miss** (xing_repbias_sp) | 17.4 / 8.5; 4.005; 9.3 / -0.1 / -2.3 (xing_repbias_fp) | current |
| phbuf (this part) | duty, worst of 5 cases (%); delay (ps); cases within the bench's checks (of 5) | 48.8 to 49.4; 66.4; 5 (xing_phbuf_sc) | 48.5 to 49.2; 40.9; 5 (xing_phbuf_fh) | 47.6 to 48.6; 58.0; 5 (xing_phbuf_sp) | 49.7 to 49.9; 36.4; 5 (xing_phbuf_fp) | current |
| pgen (injection timing) | pulse width; samp minus pulse centre; delay, DCDL out to pulse centre; one DCDL step / half step at samp (plan: half step <= 0.8); all ps; pulse gated off (1) | 96.5; -6.58; 83.4; 0.958 / 0.481; 1 (xing_pgen_sc) | 75.6; -5.43; 66.5; 1.143 / 0.593; 1 (xing_pgen_fh) | 110.5; -7.73; 95.7; 1.316 / 0.675; 1 (xing_pgen_sp, rscale only) | 57.4; -3.91; 50.2; 0.859 / 0.446; 1 (xing_pgen_fp, rscale only) | current (21 Dec.) |
| dcdl (injection timing) | delay at code 0; range (row dcdl_range >= 20.9: one phase step at 2.0 GHz); largest step (plan <= 1.6); all ps; monotonic | 59.8; 29.7; 0.96; yes (xing_dcdl_sc) | 45.1; 35.4; 1.15; yes (xing_dcdl_fh) | 67.4; 40.7; 1.33; yes (xing_dcdl_sp, rscale only) | 33.8; 26.3; 0.85; yes (xing_dcdl_fp, rscale only) | current (21 Dec.) |
| sampler (injection timing) | offset (mV; one ramp step, 0.25 mV, is the resolution); hysteresis (mV); clock to q (ps) | 0.125; 0; 78.1 (xing_sampler_sc) | 0.125; 0; 62.3 (xing_sampler_fh) | 0.125; 0; 88.4 (xing_sampler_sp, rscale only) | 0.125; 0; 48.4 (xing_sampler_fp, rscale only) | current (21 Dec.) |
| pfd (pump) | reset pulse; limiter detection, UP side (DN side); whole UP / DN pulse on a trip (architecture: 150); all ps; for the whole deck also: charge slope near zero over slope at 10 ps; false trips at 0 to 20 ps of error | **stop**: signoff's run timed out, "ngspice had not finished after 30 minutes" (xing_pfd_sc, 1705 s of CPU); the cut deck (xingc_pfd_sc, scratch): 64.0; 118.7 (121.4); 139.2 / 142.0 | the cut deck (xingc_pfd_fh, scratch): 53.8; 73.1 (75.8); 90.3 / 93.1 | 74.0; 87.8 (91.7); 111.4 / 115.4; 0.992; 0 (xingm_pfd_sp, scratch, the whole deck); the cut deck (xingc_pfd_sp): 74.0; 87.7 (91.6); 111.3 / 115.3 | the cut deck (xingc_pfd_fp, scratch): 40.6; 94.0 (95.9); 107.2 / 109.1 | current (21 Dec.) |
| cp (pump) | Icp at codes 0 / 3 (uA, vout 0.35 V); Iup - Idn at 0.35 V, code 0 (%); worst UP/DN mismatch over the window 0.25 to 0.45 V, codes 0 / 1 / 2 / 3 (%; no limit of its own; 4.6 / 4.3 / 6.3 / 9.6 at the ss corner) | 16.45 / 52.79; +1.99; 5.1 / 5.5 / 6.1 / 7.0 (xing_cp_sc) | 25.30 / 78.75; -1.75; 6.0 / 4.7 / 5.7 / 8.4 (xing_cp_fh) | 23.12 / 70.68; -0.23; 3.9 / 5.5 / 8.2 / 13.1 (xing_cp_sp, rscale only; spice/cp.sp scales no C) | 20.27 / 64.61; -1.86; 6.0 / 4.5 / 4.1 / 4.7 (xing_cp_fp, rscale only) | current (21 Dec.) |
| pmux (clock path) | spread over the 24 selections; delay (ps); period errors | 0.381; 59.8; 0 (xing_pmux_sc) | 0.346; 48.6; 0 (xing_pmux_fh) | the ss corner (no scaled R or C in deck or cells) | the ff corner (as sp) | current |
| div (clock path) | ratios 8 to 12 right at 3.0 / 3.6 GHz (of 5); delay (ps) | 5 / 5; 47.0 (xing_div_sc) | 5 / 5; 37.5 (xing_div_fh) | the ss corner (as pmux) | the ff corner (as pmux) | current |
| fcnt (clock path) | ratio at 3.0 / 3.6 GHz; runts | 4.0004 / 4.0009; 0 (xing_fcnt_sc) | 4.0000 / 4.0005; 0 (xing_fcnt_fh) | the ss corner (as pmux) | the ff corner (as pmux) | current |
| phsnap (clock path) | wrong bits against one sampling instant (of 96); aperture (ps) | **stop**: 1 wrong bit ("no single sampling instant explains the four words", xing_phsnap_sc) | 0; -10 (xing_phsnap_fh) | **stop**: 1 wrong bit (xing_phsnap_sp, rscale only) | **stop**: 1 wrong bit (xing_phsnap_fp, rscale only) | current |
| pregen (pump) | L0 / L1 (V; fractions of vdd; plan 0.45 / 0.51 vdd, 0.06 vdd apart); within 1 mV from 0 V to L0 (ns; the logic allows 200) / after a change of selection, slowest of L1, L2, L3 (ns); pregen's current after pre falls (nA) | 0.2989 / 0.3389 (0.4495 / 0.5096); 146.7 / 107.8; 15 (xing_pregen_sc) | 0.2999 / 0.3397 (0.4510 / 0.5109); 89.4 / 65.3; 828 (xing_pregen_fh) | not run: refused, the deck names neither parameter (xing_pregen_sp.txt); no scratch run | not run: as sp (xing_pregen_fp.txt) | current (21 Dec.) |
| kicksync (the kick retimer) | kick1's release delay after its clocking phase at 1.5 / 3.0 / 4.0 GHz (ps); kick2's release phase p2 at 1.5 / 3.0 / 4.0 GHz (periods after ph0's crossing); spread of p over four request phases (periods); cases within the bench's checks (of 3) | 93.7 / 84.1 / 79.4; 0.141 / 0.252 / 0.318; 0.0003; 3 (xing_kicksync_sc) | 49.2 / 54.9 / 54.0; 0.074 / 0.165 / 0.216; 0.00004; 3 (xing_kicksync_fh) | refused, as pregen (xing_kicksync_sp.txt); scratch (xingm_kicksync_sp): 76.0 / 78.0 / 75.8; 0.114 / 0.234 / 0.303; 0.00005; 3 | not run: as sp (xing_kicksync_fp.txt) | current (21 Dec.) |
| trim (injection timing; the sampler in place) | ring frequency (GHz; the bench stops beyond 8 % from 3.0 GHz); changes of the decision / of the waveform's sign over the 32 codes (1 each expected); first code of the new decision / sign; samp minus the crossing where the decision flips (ps; -13.64 at the ss corner) | **stop**: run 1, "a measure failed": fewer than seven rising crossings of the main ring's stage 1 from 2.8 to 5.2 ns, so the ring ran under 2.71 GHz (or stopped) at the bench's ss point, band 1 at vctrl 0.30 V (xing_trim_sc) | **stop**: "the ring's period is more than 8 % from its target": the bench takes its band and vctrl from vdd, and at 0.665 V it takes the ss point with the ff devices (xing_trim_fh) | 2.971; 1 / 1; 6 / 16; -12.94 (xing_trim_sp) | **stop**: run 1, "a measure failed", as sc: the ring under 2.90 GHz at the ff point, band 11 at 0.33 V, with R x1.15 and C x1.1 (xing_trim_fp) | current (21 Dec.) |
| inj | | not run (its owner's work) | not run | not run | not run | |

### Figures replaced

The rows of 20 December that the reruns above replace (runs on the netlists before the changes
named under "Which runs are of the current netlists"; folders in build/ of the worktree that ran
them). The figure sets differ where the benches changed since (pgen's samp output, the pump's
figures):

| bench (owner) | figures shown | sc | fh | sp | fp | netlists |
|---|---|---|---|---|---|---|
| pgen (injection timing) | pulse width; pulse centre error; delay (ps); pulse gated off (1) | 96.5; -1.58; 82.1; 1 (xing_pgen_sc) | 75.2; -1.51; 65.5; 1 (xing_pgen_fh) | 110.6; -2.06; 94.3; 1 (xing_pgen_sp, rscale only) | 57.0; -0.67; 49.4; 1 (xing_pgen_fp, rscale only) | older (pgen.sp) |
| dcdl (injection timing) | delay at code 0; range (row dcdl_range: one phase step at 2.0 GHz, 20.8 ps); largest step (ps); monotonic | 61.0; 29.7; 0.96; yes (xing_dcdl_sc) | 46.4; 35.5; 1.16; yes (xing_dcdl_fh) | 69.0; 40.8; 1.33; yes (xing_dcdl_sp, rscale only) | 34.8; 26.3; 0.85; yes (xing_dcdl_fp, rscale only) | older (its load, pgen.sp) |
| cp (pump) | Iup / Idn at mid window (uA); worst UP/DN mismatch over the window (%) | 19.8 / 20.0; 3.8 (xing_cp_sc) | 21.5 / 21.2; 5.9 (xing_cp_fh) | stop: the deck named neither parameter then (xing_cp_sp.txt) | stop: as sp (xing_cp_fp.txt) | older (cp.sp, bench deck) |
| sampler (injection timing) | offset (mV); hysteresis (mV); clock to q (ps) | 0.125; 0; 78.1 (xing_sampler_sc) | 0.125; 0; 62.3 (xing_sampler_fh) | 0.125; 0; 88.4 (xing_sampler_sp, rscale only) | 0.125; 0; 48.4 (xing_sampler_fp, rscale only) | older (bench deck) |
| pfd (pump) | reset pulse; limiter detection; whole UP / DN pulse on a trip (architecture: 150); all ps; charge slope near zero over slope at 10 ps | 60.9; 137.9; **186.6 / 190.4 miss**; 1.007 (xing_pfd_sc) | 50.9; 82.7; 123.8 / 127.6; 0.996 (xing_pfd_fh) | 70.5; 97.9; **154.0 / 159.2 miss**; 1.015 (xingm_pfd_sp, scratch) | 38.4; 110.6; 142.1 / 144.9; 1.134 (xingm_pfd_fp, scratch) | older (pfd.sp, cp.sp) |

## Blocks of other owners that stop or miss at a crossing

Listed in signoff/pending under own keys (xing_*), for their owners. The reruns of 21 December
report what each crossing gives; no circuit or bench was changed for them.
- phsnap stops at sc, sp and fp: one wrong bit of 96, no single sampling instant explains the
  four words (current netlists); at fh it reads every bit. The same bench stops at tt (the row
  phsnap_aperture): the flip-flops read rising and falling phases about a picosecond apart, which
  the slow corners widen. Key xing_phsnap.
- trim stops at sc, fh and fp (runs xing_trim_sc, xing_trim_fh, xing_trim_fp): its ring does not
  run within 8 % of 3.0 GHz there, so the sampler in place is not measured at those crossings.
  The bench takes its band and vctrl from the supply alone (0.665 V: ss's band 1 at 0.30 V;
  0.735 V: ff's band 11 at 0.33 V): at sc that point runs the ring under 2.71 GHz (cold), at fh
  the ff devices run it more than 8 % off, and at fp the high R and C slow the ff point under
  2.90 GHz. At sp the ring runs at 2.971 GHz and the sampler's decision flips once, 12.94 ps
  before the crossing (13.64 ps at the ss corner). A bench that sets the band and vctrl near
  3.0 GHz at each crossing would measure it there (the bench's owner's choice). Key xing_trim.
- pfd: the whole UP / DN pulse on a limiter trip, 186.6 / 190.4 ps at sc and 154.0 / 159.2 ps at
  sp on 20 December (over the architecture's 150 ps), is 139.2 / 142.0 ps at sc and 111.4 / 115.4
  ps at sp on today's netlists (scratch runs xingc_pfd_sc and xingm_pfd_sp), inside 150 ps; the
  faster limiter of spice/pfd.sp's change at 18:17 UTC on 20 December (140.2 ps at the ss corner)
  took the miss away. signoff's own run at sc stopped at its 30-minute time-out on the loaded
  machine (xing_pfd_sc: 1705 s of CPU, unfinished; the bench took 690 s at the ss corner on 20
  December), so the sc figures come from the deck signoff wrote there, cut to the three
  instances that carry them: z0 (the reset pulse) and lu and ld (the limiter's trips on UP and
  DN), with the bench's own measures for them, run by ngspice alone (build/xingc_pfd_sc); the cut
  deck gives the same figures as the whole deck at sp (xingc_pfd_sp against xingm_pfd_sp: every figure within 0.13 ps). At sp the whole deck (scratch) shows no false trip
  at 0 to 20 ps of error, a charge slope ratio of 0.992 (no dead zone), the trip port set,
  held and cleared (trip_ok 1), and a detection 13.8 ps longer than the reset pulse at 0 ps
  (38.3 at the ss corner: the limiter's RC, scaled by R x0.85 and C x0.9, detects sooner while
  the reset pulse stays). The cut deck gives 90.3 / 93.1 ps at fh and 107.2 / 109.1 ps at fp (123.8 / 127.6 and 142.1 / 144.9 on 20 December). The whole deck was not run at sc, fh and fp. Key xing_pfd
  removed; what was not run is under xing_rerun.
- Not run on today's netlists: inj (its owner's work); pfd's whole deck at sc (signoff's run
  timed out), fh and fp, so the dead-zone, false-trip and trip-port checks were run at sp only;
  pregen at sp and fp and kicksync at fp (no scratch run; kicksync at sp ran as one). Key xing_rerun.
- No other figure of another owner's block is outside its row or plan at a crossing (runs of 21
  December for the first five): pgen's half step at samp is 0.45 to 0.68 ps (plan: at most 0.8)
  and its pulse is gated off at every crossing; dcdl's range is 26.3 to 40.7 ps against the
  20.9 ps of row dcdl_range (one phase step at 2.0 GHz), its largest step 0.85 to 1.33 ps (plan:
  at most 1.6), monotonic; the sampler's offset stays at 0.125 mV (under one 0.25 mV ramp step, the bench's resolution) with no
  hysteresis; pregen's L0 and L1 sit at 0.4495 to 0.4510 and 0.5096 to 0.5109 of vdd, 0.060 vdd
  apart, and L0 is reached within 1 mV in 146.7 ns at sc (the logic allows 200 ns); kicksync
  passes every check of its three cases at sc, fh and sp (scratch); the pump has no limit of its own, and its
  worst UP/DN mismatch over the window is 13.1 % at code 3 at sp (9.6 % at the ss corner; 3.9 to
  6.0 % at code 0 at every crossing). From the runs of 20 December: the divider divides 8 to 12
  right at 3.0 and 3.6 GHz, fcnt counts 4 with no runt, pmux spreads 0.35 to 0.38 ps with no
  period error.
- kicksync at fh releases kick2 at 0.074 of a period at 1.5 GHz (0.124 at the ss corner, 0.130
  found right at the logic's kick point at tt and ss; doc/kick-design.md, "Margins"): inside the
  bench's checks, but under the release that was shown right; where fh's rings are kicked was
  not run here.
- signoff's refusal of `--at cscale` for a deck that never names it, where the cells scale by it,
  is listed as a tool row (key xing_passives): the pfd's passive crossings are scratch runs, and
  pregen's and kicksync's were not run.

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

The reruns of 21 December (block benches), user CPU / wall in seconds, from `/usr/bin/time -f
"%e %U"` around each `make crossings XBENCH=B XINGS=X` (signoff's run, with the Makefile's
retries; the 5 s entries are the three refused attempts of a deck that names neither
parameter) and around ngspice for the scratch runs; two runs of this rerun at a time beside
other workers' simulations (load 7 to 9 on 8 cores). The runs took two to three times the CPU
that the design notes give at the corners (pgen 58 s, pregen 163 s, pfd 690 s at ss on 20
December): the machine was loaded, and the CPU figures carry that.

| bench | sc | fh | sp | fp |
|---|---|---|---|---|
| pgen | 165 / 178 | 160 / 167 | 174 / 186 | 162 / 173 |
| dcdl | 62 / 65 | 66 / 69 | 68 / 70 | 71 / 72 |
| cp | 261 / 265 | 256 / 262 | 262 / 275 | 263 / 273 |
| pregen | 415 / 441 | 413 / 437 | 5 / 5 | 5 / 5 |
| kicksync | 304 / 310 | 310 / 317 | 5 / 5; scratch 275 / 276 | 5 / 6 |
| trim | 127 / 138 | 127 / 135 | 1016 / 1069 | 134 / 140 |
| sampler | 310 / 334 | 317 / 329 | 322 / 354 | 293 / 299 |
| pfd | 1705 / 1803; cut scratch 413 / 415 | cut scratch 383 / 386 | scratch 1650 / 1756; cut scratch 400 / 403 | cut scratch 415 / 417 |

trim at sc, fh and fp stopped in its first run (about 2 minutes); at sp it ran whole (1016 s).
pfd at sc: signoff stopped ngspice at its 30-minute time-out, unfinished.
