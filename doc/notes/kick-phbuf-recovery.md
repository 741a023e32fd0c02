# osc bench: right map, but the order judged while the phase buffers still recovered

Seen: a start with the retimer at tt (map_s1i11, release of kick2 at 9.45 ns) ended with
order_errors 14: the buffered phases of ring 2 lagged the main ring by 0.306 T and 0.321 T in the
ns before the end, against the 0.333 T of the right map. The ring nodes themselves (ph8 - ph20
against ph0 - ph12, same run) sat at 0.329 T 1.5 ns after the release and at 0.332 T from then on:
the rings were in the right map, their buffered copies were not there yet.

Cause: a phase buffer's input is AC-coupled and self-biased (spice/phbuf.sp). While a ring is
held, its nodes sit at their held levels (outputs switched fully one way, up to 0.18 V from the
running mean) and the coupling capacitor charges there; after the release the buffer slices the
restarted waveform off its mean until its self-bias recovers, about 3.5 ns at tt and 4.5 ns at ss.
Order judged on the last 2.5 ns of a run that ended 5 ns after the release saw that transient.

Fix: the start runs last T_SETTLE = 7.5 ns after kick_req[1] falls (release within about 1.2 ns,
recovery 4.5 ns, then T_ORDER = 2 ns judged). The logic must leave the same time between the
last request and the phsnap order check (doc/kick-design.md).
