wrdata test case: a 1 GHz sine (0.35 V +- 0.35 V) through 1 kohm into 0.1 pF
* Writes tests/cases/wrdata_sine_1ghz.txt, read by tests/test_measure.py.
* Regenerate from the repository root: ngspice -b tests/cases/wrdata_sine_1ghz.cir
* (the file in the repository was written by ngspice-45; i(V1) is the source's branch current).
V1 a 0 SIN(0.35 0.35 1e9)
R1 a b 1k
C1 b 0 0.1p
.control
set wr_vecnames
set wr_singlescale
tran 100p 1n
wrdata tests/cases/wrdata_sine_1ghz.txt v(a) v(b) i(V1)
.endc
.end
