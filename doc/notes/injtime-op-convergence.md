# injtime: ngspice's operating point failed on the DCDL, pgen and their benches

Seen: `signoff sim ... dcdl` and `... pgen` stopped with "Transient op failed, timestep too
small" and "singular matrix: check node n.xdut.nl3#t" (or `#di`, or a kit flip-flop's internal
node) at tt and ff. Removing any one block of the pgen bench (phsnap, injsw, sampler, DCDL or
the kit input buffer) often made it pass, and which one mattered changed with the corner: the
failure is marginal, not one faulty element.

Cause (as far as was run): the first Newton step from all-zero nodes hits singular pivots on
the BSIM-CMG (OSDI) devices' internal nodes; gmin stepping and source stepping then fail too.
It is seen most with devices whose terminals other than the gate sit on one net (the DCDL's
MOS-gate loads, NMOS tied to an inverted code bit on a falling node: the first DCDL version
failed at tt), and with the injection switch when outp = outn at t = 0 (Vds = 0).

Fix (benches only; no circuit element was added): `.option method=trap klu rshunt=1e9`, the
injsw stand-in nodes started from a non-zero difference (sines at 90/270 degrees), and in the
pgen bench a `.nodeset` of the logic levels that in = 0 sets. The DCDL was moved to PMOS loads on
a rising node (the NMOS version failed at tt with every option tried).

Open: the pgen bench at ff still spent over 10 minutes in the transient after the operating
point (killed, no figures); a run with `klu` alone failed the operating point. The level above
(spice/sucil_ana.sp) may meet the same: klu, rshunt and a nodeset or .ic are what helped here.

## Again, with the blocks in place (inj and trim benches)

Seen: with the rings, the reference path (bench driver, the IP's input buffer), the DCDL, pgen and
the sampler in one deck (benches/inplace.inc), ngspice's operating point for the transient failed
at ff ("source stepping failed", "Transient op failed, timestep too small") while tt and ss
passed; the pgen bench failed it at tt and ff once its reference came through the IP's own
input buffer. The `op` command on the same deck passed where the transient's operating point
failed, and neither klu, rshunt (1e8 to 1e10), gmin, abstol, itl1, srcsteps, gear, nor nodesets
of every logic node helped.

Cause (as far as was run): two things, each enough. (1) tro.sp's .ic recipe holds the 24 ring
nodes during the transient's operating point, and with the DCDL in the deck that held state did
not converge at ff (removing the .ic, or the DCDL, made it pass). (2) A long cascade of logic
gates (two kit inverters of the bench's driver, two of the IP's input buffer, the DCDL's four,
pgen's chain of thirteen) defeats source stepping at some corners even without the rings: with
the DCDL's MOS-gate loads removed it still failed, with the DCDL replaced by a resistor it passed.
`gminsteps=0` (straight to source stepping) cut each operating point from about 11 s to 2 s
where it passes.

Fix (benches only; no circuit element was added):
- In place (benches/inplace.inc): the reference path and the injection timing blocks hang on
  their own supply vdl (the same voltage), which is 0 at the operating point and rises in the
  first 20 ps of the transient; the rings start balanced from the operating point and are set
  going in order by a kick of 24 current pulses of 10 ps at 100 ps, shaped like the .ic recipe.
  The benches check the order (ring 1 at 60, ring 2 at 120 degrees behind ring 0, within half a
  phase step) and fail otherwise.
- pgen bench: no operating point at all: the supplies rise from 0 in 50 ps and the run starts
  from there (uic); figures are read after 0.25 ns.
- The transient step in place is 1.667 ps at 2.0 GHz as at 3.0 GHz: at 2.5 ps the ff run near
  2.0 GHz (band 15, vctrl 0.37 V) stopped with "timestep too small" at vctrl.
