# loop: injection timing error of 21.6 ps at tt in lock

Seen: the first cut's settled run at tt (settled.sp of `signoff sim signoff/sucil.toml loop
--corner tt`, run to its end by ngspice alone) locked (drift 0.25 ps, 12 cycles a reference
cycle, auxiliary spur -45.5 dBc) with inj_err_ps = 21.6 ps against the 3 ps limit, vctrl 0.16 mV
below the free-running 3.0 GHz point (design review R10).

Runs that show the cause (tt, transistors, scripts/sucil.py of this change run with the
environment that signoff gives it; build/flow5 is the whole-transistor path, SUCIL_PATH=whole,
build/flow6 the two-run path; `nocomp` a scratch run written by the bench's own deck code):

1. The figure measures a crossing that the pulse itself moves (about 15 of the 18 ps today).
   inj_err_ps (scripts/measure.py inj_err_ps) takes the zero crossing of the main ring's
   stage-1 differential output nearest each pulse centre. That node is the injected node: while
   pulse_b is low the injection switch pulls outp and outn together, so the crossing it reads
   is where the pulse puts it. In the settled run of build/flow5 (operating point to -7.3e-6,
   the preset's release step put back, selection 6, code 12, trim error -0.30 ps predicted):
   inj_err_ps = 18.1 ps, the crossing 17.7 ps before the pulse centre at every cycle, while
   the ring's own crossing, from a line through its crossings in the 1.2 ns before each pulse
   (where no pulse acts; measure.inj_err_free_ps), lies 1.5 ps from the centre
   (inj_err_ring_ps = 1.45 ps). The same pulses, timed from the crossings before them, give the
   phase transfer below, whose lock point agrees with the latter. The pulse also delays the
   main ring's stage-1 output edge that follows it by about 26 ps in lock (ph0's edge 93 ps after
   the ring's crossing on the injected cycle against 67 ps on the others), which is why phase
   errors are now timed half a reference period before each reference edge (sucil.phase_errors).
2. The preset's release step. Opening the filter's preset switches with the pump off moves vctrl
   by -0.164 mV (run `release`, ring deck, tt; the pump bench's pre_release_mv gives -0.13 to
   -0.21 mV): the "0.16 mV below" of the first cut's run. At the measured gain (-14.5 to -18.7
   GHz/V, rop runs) that is +0.8e-3 to +1.0e-3 of free-running frequency: the ring gains 3.2 to
   4.1 ps on the reference every cycle, which the pulses must take back. By the phase transfer
   below, a pulse takes back 4 ps about 7 ps after the crossing instead of 2 ps before it: the
   lock point moves about 9 ps later, as R18's arithmetic (0.7 to 0.9 ps per 1e-4) says, less
   what the pump takes back within the run. Run again the first cut's way (scratch run
   `nocomp`: the same check run's end, preset at the operating point, the release not put
   back; 10 reference cycles at 200 points a cycle): vctrl settled 0.15 mV under the
   operating point, inj_err_ps 21.2 to 21.3 ps over the last four cycles (the first cut's
   21.6 ps), and 5.5 ps against the ring's own crossing. With the release put back (item 1's
   run): 18.1 and 1.45 ps. So the release step is worth 3 ps of the figure and 4 ps of the
   real offset, and the pulse's own effect on the node (item 1) the other 15 to 16 ps.
   Now the preset is set so that vctrl lands on the operating point once released (the settle
   run: vctrl 344.457 mV 1 ns after the release against 344.4574 solved).
3. Where a pulse moves nothing. The phase transfer of pgen's own pulse through the DCDL, in
   place (run `xfer` of build/flow6: ring deck at the operating point, pump off, 12 isolated
   pulses across the half period; P = shift of the ring's crossings, positive later, against
   x = pulse centre - crossing): from -5.0 to -6.6 ps for pulses 29 to 82 ps before the
   crossing, -0.3 ps at x = -12.4 ps, +3.2 ps at +5.2 ps, +10.8 ps at +25 ps, +14.6 ps at
   +51 ps. The curve is nearly flat from x = -12 to -3 ps: the pulse moves the ring little
   there, so a small frequency error moves the lock point a lot (a slope of 0.2 to 0.3 near it).
   In the settled run the lock point sat at x = -2.2 to -2.5 ps, still creeping (0.21 ps over
   the last cycles) while the pump integrates the PFD's offset (item 4). The inj bench's
   no-shift point (7.5 ps before the crossing, R16) lies in that flat stretch.
4. The PFD's standing offset. In lock the buffered reference leads fb by 3.0 ps
   (pfd_err_ps, settled run), so the pump keeps pulling vctrl down (-47 uV over the first 40 ns,
   -10 uV over the last 40): the free-running frequency rises by up to 2.9e-4 and the lock
   point still moves (inj_err_move_ps 0.21 ps between the two halves of the settled run). The trim aims the pulse
   at the crossing with the PFD balanced, so this offset is not in it.
5. Smaller terms: samp marks a point 1.47 ps before the pulse's centre (samp_vs_pulse_centre_ps),
   and the trim's own error at the chosen code is -0.3 ps. The pulse is 78.4 ps wide in place
   (settled run, width of pulse_b low), as in its bench: the 135 ps that the review read in the
   first cut's run is not there today.

Fix: the preset's release step is put back at every closed run's start (item 2, done); the
figure against the ring's own crossing is printed beside inj_err_ps (inj_err_ring_ps: 1.45 ps
in the whole-transistor settled run at tt). Which crossing the row inj_timing means is for the
review to say: this change does not swap the row's figure, and inj_timing stays pending with
18.1 ps. The trim still aims at the crossing, not at the lock point of item 3 (R16: target the
point where a pulse moves nothing and build the difference into samp's timing), and the PFD's
offset of item 4 is not in it: both wait for the sampler-based trim (R10), whose sampler does
not yet follow the waveform in place (check run of build/flow6, reference placed at the PFD's
balance: codes 9, 15, 12 put samp at waveform signs 0, 1, 1; the sampler said 1, 1, 1).

## Attempts against inj_timing (the figure now: the pulse centre against the point where a pulse moves nothing)

Since this session inj_err_ps is |mean pulse centre - x0| over the in-lock run's last 10 pulses,
x0 being the no-shift point of the injection's phase transfer fitted in place (run xfer); the
ring's and the node's crossings are printed beside it (inj_err_ring_ps, inj_err_node_ps).

1. Trim by timing, aimed at the crossing (phase 2, build/flow5, tt): 18.1 ps against the node's
   crossing, 1.45 ps against the ring's; x0 was not the target.
2. Trim on the transistor sampler, its decision aimed at the crossing (this session, run d3_tt of
   doc/loopbench.md section 7, tt, whole-transistor path): the sampler chose code 3 as the
   timing did; 6.92 ps against x0 = -8.66 ps (1.74 ps against the ring's crossing, 20.9 ps against
   the node's), steady to 0.20 ps. pgen builds samp's lead for the inj bench's no-shift point
   (-4.55 ps at tt); in place the fit puts it at -8.66 ps, and pgen's centre sits 6.86 ps after
   samp against the aperture's 9.00 ps.
3. Not made this session: aiming the trim at x0 itself (choosing the code that puts the pulse
   centre on the fitted x0, then confirming with the sampler) would move the loop's own
   target off the sampler's flip, which the logic cannot do; the mend belongs in pgen's lead
   (noshift_mark, signoff/pending) or in a samp offset code the logic sets per corner.
The row stays pending with 6.92 ps at tt (ff: doc/loopbench.md section 7).
