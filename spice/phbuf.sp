* phbuf: phase buffer, ring phase (vdd-to-vctrl swing) to full CMOS
* Ports: in out vdd vss   (architecture order)
*   in   one ring output; swings from vdd down to vctrl (vctrl about 0.19 to 0.49 V), so its
*        common mode moves with vctrl
*   out  full-swing CMOS, same polarity as in; drives one fabric driver (kit BUFx4 on its own
*        supply), one pmux input and one phsnap input
* Topology: AC coupling (Cc) into inverter I1, whose feedback resistor Rf holds its input at
*   its own switching threshold (self-biased): I1 slices the ring waveform at its mean,
*   wherever vctrl puts the common mode. Rf also pins the mean of I1's output at that
*   threshold, and I2 slices it there, a little low: I2's NMOS has 3 fins to the PMOS's 2, so
*   at DC I2's output sits low, I3's high and out low, instead of a chain of stages all at
*   their thresholds, which left decks with several phbufs without an operating point
*   (doc/notes/clkpath-phbuf-op.md). I3 and I4 restore and drive. Four inversions: out
*   follows in.
* Figures (benches/phbuf.sp, schematic, 2.0 to 3.6 GHz, vctrl 0.30 to 0.45 V): duty 47.6 to
*   50.0 % over tt, ss, ff; delay 44 to 51 ps at tt (58 to 70 ss, 32 to 37 ff); 9 uW at tt,
*   3.0 GHz with its loads.
* Budget: 24 buffers 2.4 mW at tt, 3.0 GHz (0.1 mW each).
.subckt phbuf in out vdd vss
Cc in g {3e-15*cscale}       $ 3 fF: ~10x I1's gate + wire, so ~90 % of the ring swing reaches g
Rf g a {1e6*rscale}          $ 1 Mohm: Rf/(1+A1)*Cc ~ 0.5 ns, high-pass corner ~0.3 GHz << 2 GHz
N1p a g vdd vdd pmos_rvt l=20n nfin=2   $ I1: 2 fins each; P:N 1:1 puts the threshold near vdd/2
N1n a g vss vss nmos_rvt l=20n nfin=2   $ I1: 2 fins: gain with a 0.2 V input at 3.6 GHz, ss
N2p b a vdd vdd pmos_rvt l=20n nfin=2   $ I2: 2 fins
N2n b a vss vss nmos_rvt l=20n nfin=3   $ I2: 3 fins: threshold below I1's, so the DC chain leaves its high-gain point
N3p c b vdd vdd pmos_rvt l=20n nfin=2   $ I3: restores full swing
N3n c b vss vss nmos_rvt l=20n nfin=2   $ I3
N4p out c vdd vdd pmos_rvt l=20n nfin=4 $ I4: 4 fins drive BUFx4 (2+2 fins) + pmux (2+2) + phsnap
N4n out c vss vss nmos_rvt l=20n nfin=4 $ I4
Cw1 g vss {cwire}
Cw2 a vss {cwire}
Cw3 b vss {cwire}
Cw4 c vss {cwire}
.ends phbuf
