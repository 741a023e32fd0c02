# SUCIL: what each run costs, and what CI runs

CI (`.ci/run`) runs the project's tests and then `signoff run signoff/sucil.toml -j $(nproc)`:
every bench of that configuration at every corner, side by side, and every [[fault]]'s reruns.
It must end within 60 minutes of wall and 360 core-minutes of CPU on this 8-core machine (CI
stops at 120 minutes; a later machine may have fewer cores).

## Block benches: out of CI

The block benches (one plain ngspice deck a block: repbias, inj, trim, phbuf, pmux, div, fcnt,
pfd, cp, pregen, pgen, dcdl, sampler, phsnap, kicksync) feed the datasheet and the blocks'
design notes; no row of the specification reads them (the two rows that rest on blocks,
dcdl_range and divider_ratios, are measured inside the model bench at every corner, through the
same netlists). They live in benches/blocks.toml (the sign-off configuration plus these benches)
and run by `make blocks` at every corner; their figures are recorded in each block's design note.
They left `signoff run` because of their cost, measured at tt, one bench at a time beside the
helpers' other runs (`/usr/bin/time signoff sim signoff/sucil.toml B --corner tt`, before the
move; user CPU, seconds):

| bench | CPU (s) | wall (s) |
|---|---|---|
| repbias | 240 | 240 |
| inj | 694 | 698 |
| trim | 385 | 386 |
| phbuf | 26 | 27 |
| pmux | 1010 | 1012 |

These five alone take 39 CPU-minutes at one corner, about two hours over three corners; the
other ten (div, fcnt, pfd, cp, pregen, pgen, dcdl, sampler, phsnap, kicksync) were not timed here
(the measuring run was stopped to leave the cores to the loop's runs; the pfd bench took about 12
CPU-minutes a corner when its design note was written).

## The sign-off run

CI_TABLE
