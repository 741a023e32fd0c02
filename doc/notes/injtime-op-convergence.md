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
