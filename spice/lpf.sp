* lpf: passive second-order loop filter of the tracking loop, with start-up preset
* Ports: vout pre vpre vss   (architecture order)
*   vout  control voltage vctrl: the pump's output, the ring loads and repbias read it
*   pre   full CMOS, active high: shorts vout (and the zero capacitor's node) to vpre; in the IP it
*         comes buffered from pregen (pre_lpf)
*   vpre  preset level, from pregen's selected tap (a fraction of vdd); vout is set to it at
*         start-up and while the logic counts the oscillator's gain
* Values (doc/loop-design.md): from Icp = 20.76 uA at tt (the first pump), Kv = 18.7 GHz/V
*   (doc/osc-design.md, tt, code 3, vctrl 0.34 V), N = 12, fc = 5 MHz, C1/C2 = b = 16 for a peak
*   phase margin of 62.7 degrees at fc:
*   Ct = Icp Kv sqrt(b+1) / (N (2 pi fc)^2) = 135.1 pF, C1 = Ct b/(b+1) = 127.2 pF,
*   C2 = Ct/(b+1) = 7.95 pF, R = sqrt(b+1) / (2 pi fc C1) = 1.03 kOhm; rounded below (fc 4.99 MHz).
*   The pump's current code (cp.sp) now holds Icp Kv near that product at every corner.
* Preset: pre carries no complement and the block has no vdd, so each switch is an NMOS (slvt, the
*   strongest flavour, as its Vgs is only vdd - vpre). One switch shorts vout to vpre, a much larger
*   one shorts the C1 node, so C1 does not charge through R (R C1 = 132 ns). With pregen as the
*   source (its string's Thevenin resistance and tap switches dominate), benches/pregen.sp
*   measures the settling (from 0 V to within 1 mV of the band-search level: 120 / 158 / 90 ns at
*   tt / ss / ff), the step that releasing pre leaves (-0.19 to -0.31 mV) and the drift with the
*   pump off (under 4 uV in 390 ns).
* Budget: no supply current.
.subckt lpf vout pre vpre vss
R1  vout nz {1.03k*rscale}                      $ zero resistor R: zero at fc/4.1 with C1
C1  nz   vss {128p*cscale}                      $ integrating capacitor C1 = 16 x C2
C2  vout vss {8p*cscale}                        $ ripple capacitor C2: pole at 4.1 x fc
Nsv vout pre vpre vss nmos_slvt l=20n nfin=128  $ preset of vout (C2, 8 pF); settles with the C1 switch
Nsz nz   pre vpre vss nmos_slvt l=20n nfin=2048 $ preset of C1 (128 pF): 2048 fins (256 fingers of 8) give 5.3 ns at ss with Vgs = 0.32 V
Cw1 nz vss {cwire}
.ends lpf
