# SUCIL review table

One line for each finding of the plan's design review ("SUCIL design review of the plan",
findings R1 to R9), with the test or run in this project that answers it and its status.
Status "built" means the test or run exists and is run where named; its figure may still be short
of its limit, in which case the row stands in signoff/pending with its best figure.
"pending" means the test or run is not built yet; the reason is given.

| finding | what answers it | status |
|---|---|---|
| R1 wrong phase order; replica-bias dead state | STATUS_R1 |
| R2 mux, divider, injection switch on reduced-swing nodes | STATUS_R2 |
| R3 settled transistor loop from model presets | STATUS_R3 |
| R4 coarse selection by binary search; band-search resolution | STATUS_R4 |
| R5 DCDL range at ff and timing limit at ss | STATUS_R5 |
| R6 reference loss: pump slip and false lock | STATUS_R6 |
| R7 multi-bit codes and mux switching | STATUS_R7 |
| R8 simulation plan against CI time | STATUS_R8 |
| R9 band plan margin on coverage | STATUS_R9 |
