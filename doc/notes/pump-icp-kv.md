# pump: the filter was sized for an oscillator gain four times too small

Seen: the first loop values (Icp 12 uA, R 6.6 kOhm, C1 19.8 pF, C2 1.24 pF) assumed Kv = 5 GHz/V
until the oscillator was measured; doc/osc-design.md then gave -18.7 GHz/V at tt (3.0 GHz,
code 3), and the design window of vctrl moved to 0.28 to 0.38 V, below the pump's first window
(0.30 to 0.50 V).

Cause: the ring's fine range is wide (79 % over the window at tt), so its gain is high. With the
filter unchanged the crossover would have moved to about 16 MHz.

Fix: Icp raised to about 21 uA (reference stack of 3 lvt fins, the ring tail's flavour and stack,
so it copies 3/32 of a tail), and the filter redone from the formulas in doc/loop-design.md:
R 1.03 kOhm, C1 128 pF, C2 8 pF (fc 4.99 MHz, phase margin 62.7 degrees, 59.1 with the sampling
lag, at tt). The pump's window is now 0.25 to 0.45 V and its diode stacks sit near 0.36 V. The
larger Ct also needed a 2048-fin C1 preset switch to keep the preset within about 5 ns at ss.
