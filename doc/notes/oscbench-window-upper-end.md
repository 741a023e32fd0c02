# osc bench: the usable vctrl window's upper end was a guess, then set by artefacts

Seen (osc bench, schematic, transistors):
- tt, signoff sim runs of 08:14 and 08:21 UTC: with the upper end set at vdd - 0.2 V (0.50 V),
  the phase buffer gave no or two edges at vctrl 0.448 and 0.50 V in every band, while the ring
  itself still swung 0.46 to 0.69 V. With a fixed measuring window growing with the band code,
  band 14 at 0.41 V gave two rising edges: the band ran too slowly for the window, not badly.
- ss, run of 08:55 UTC: the scan (bands 0 and 15) stopped the window at 0.36 V because band 15
  at 0.39 V drifted 31 %: its first period after the jump from code 0 was 1002 ps, the next ones
  1379 and 1393 ps (0.6 ns of settling after the code change was too short for a 15-code jump).
- ff, run of 08:59 UTC: band 0 ran at 8.2 GHz, 24 points a cycle at the scan's 5 ps step; its
  periods alternated by about 2 % (123.8, 121.2, 123.7 ps ...), so the first-against-last
  drift check failed at 0.385 V and stopped the window at 0.355 V.

Cause: the least swing that the phase buffer (AC-coupled self-biased inverter) turns into full
CMOS levels sets the upper end, not a round number; band frequencies span from about 8 GHz (ff,
band 0, low vctrl) to under 1 GHz (band 15, high vctrl), so one window length or one step for
every code either wastes time or misses edges; and the drift check read one period at each end.

Fix: a scan of bands 0 and 15 at vctrl steps of 30 mV from the replica-bias lower end up to
vdd - 0.2 V, with 1.5 ns to settle after the jump to code 15; the window ends at the last
scanned point below the first one where either band's phase buffer output is not full swing,
the ring swing is under half of vdd - vctrl, the period drifts over 1 %, or fewer than 3 edges
come. The drift compares the mean of the first and last even-numbered groups of periods, so an
alternating step error cancels. The scan's band-0 and band-15 periods size every tuning window
(3.3 periods, the period taken linear in the band code) and each run's fixed step (50 points a
cycle of its fastest band; each vctrl point's bands run in two halves with their own step).
