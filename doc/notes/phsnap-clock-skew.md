# phsnap: samples biased towards 0 or 1 by the skew between the two clock phases

Seen: phsnap with 24 transmission-gate flip-flops (the divider's cell), its clock complement
ckb2 taken from ck through a third inverter: the phsnap bench at tt (24 phases at 3.0 GHz, four
clock edges a quarter step apart, scratch copies of its run) read words of 11 ones where 12 were
due, 2 wrong bits of 96 against any single sampling instant. With ckb2 = ckb (one inverter
earlier than ck) the words had 13 ones, 3 wrong bits.

Cause: each master transmission gate closes when both its devices are off. With ckb2 lagging
ck, the NMOS (gate ckb2) stays on after the PMOS is off, and it passes a 0 well and a 1 poorly:
a phase crossing at the edge reads as 0. With ckb2 leading, the PMOS stays on last and a
crossing phase reads as 1.

Fix: ckb2 is ckb through an always-on transmission gate, whose delay stands in for ck's
inverter. At 2 fins the bench found 1 wrong bit of 96 at tt (1 fin: 3; 8 fins: 3); that one bit
is a word of 11 ones among words of 12, about a picosecond of difference between rising and
falling data. It is listed as open (phsnap_aperture); the logic's order check must accept 10 to
14 contiguous ones (second review, case 5). Earlier, the kit's extracted flip-flops made the
whole loop deck several times slower to simulate (loop-cost.md), and a sampler-cell version
(24 StrongARM latches, phase i against phase i + 12) was tried and replaced by these cheaper
flip-flops without being run in the loop.
