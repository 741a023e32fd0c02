# osc_mm: the phase buffers' own operating point failed with NaN for a seed

Seen (tt, run mm_dev2, `OSCMM_SEEDS=2 signoff sim signoff/sucil.toml osc_mm --corner tt --out
build/mm_dev2`): the helper deck of the 24 phase buffers alone (inputs held through their
coupling capacitors, operating point) converged with nominal devices and ended with every node
at NaN for seed 7001 after 'dynamic gmin stepping failed' (singular matrix at xpb11.g, xpb9.g).
One buffer alone with the same devices converged (its coupling node at 350.2 mV against 347.5 mV
nominal; scratch deck vm/one.sp).

Cause: 24 self-biased inverters (1 Mohm from output to input, the input otherwise open at DC)
started from 0 V; the gmin path through their high-gain region depends on the devices.

Fix: a .nodeset of mid-supply on each buffer's coupling node and first inverter's output; with
it the same deck converged (scratch deck vm/vmn.sp). The helper is now a short driven
transient (doc/notes/oscmm-state-start.md, item 3) that starts from that operating point.
