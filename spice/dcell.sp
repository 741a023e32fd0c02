* dcell: differential delay cell of the SUCIL rings (current-mode, replica-biased PMOS loads)
* Ports (architecture order): inp inn outp outn cs vctrl vbn vdd vss
*   inp inn    differential input (previous stage's outp outn); swings vdd down to vctrl
*   outp outn  differential output; outp follows inp (non-inverting cell); low level = vctrl
*   cs         common-source node of the pair: the rings are coupled here (tro's Cc), at 2f
*   vctrl      load control, the ring's fine tuning: output frequency rises as vctrl falls
*   vbn        tail bias from repbias (sets the tail current so that the low level equals vctrl)
* Each side's load has two parts (doc/osc-design.md, "Load and band plan"):
*   - a symmetric pair: a diode-connected PMOS beside a PMOS whose gate is vctrl (equal sizes),
*     both at |Vgs| = vdd - vctrl at the low level: the vctrl-controlled share, which works
*     near threshold, so its current rises steeply with temperature;
*   - a fixed share: a PMOS with its gate at vss (|Vgs| = vdd, far above the
*     zero-temperature-coefficient point), a resistor-like path whose current falls with
*     temperature. Sized so that the two shares' temperature drifts cancel near the middle of
*     the window and the vctrl share carries about 40 % of the current: Kvco is 2 to 3 times
*     smaller than with the symmetric pair alone (-8.9 against -19 GHz/V near 3.0 GHz at tt).
* Swing vdd to vctrl (the replica sets the tail current that holds the low level at vctrl).
* Flavours and headroom: the loads are slvt, so vdd - vctrl of 0.26 to 0.50 V drives them; the
* pair is slvt and wide, so it switches fully and cs sits about 0.05 V under the low level; the
* tail is an lvt 2-stack of 64 fins, whose low saturation voltage lets the window reach down to
* vctrl of about 0.19 to 0.21 V (replica within 10 mV), where the rings run with the larger
* swing that keeps their temperature drift small.
* Budget (architecture): 12 stages 2.4 mW at tt, 3.0 GHz -> at most 0.29 mA a stage.
.subckt dcell inp inn outp outn cs vctrl vbn vdd vss
Nin1 outn inp cs vss nmos_slvt l=20n nfin=32  $ 32 fins: full switching on the swing; cs ~0.05 V under vctrl leaves the tail its headroom
Nin2 outp inn cs vss nmos_slvt l=20n nfin=32  $ matched to Nin1 (pair)
Ndp outp outp vdd vdd pmos_slvt l=20n nfin=6  $ diode half of the symmetric share; 6 fins: the vctrl share ~40 % of the load current (Kvco)
Ncp outp vctrl vdd vdd pmos_slvt l=20n nfin=6 $ vctrl half, equal to the diode half (symmetric I-V about the swing's middle)
Nfp outp vss vdd vdd pmos_slvt l=20n nfin=2   $ fixed share, gate at vss: 2 fins cancel the symmetric share's temperature drift near mid-window
Ndn outn outn vdd vdd pmos_slvt l=20n nfin=6  $ as Ndp, other side
Ncn outn vctrl vdd vdd pmos_slvt l=20n nfin=6 $ as Ncp, other side
Nfn outn vss vdd vdd pmos_slvt l=20n nfin=2   $ as Nfp, other side
Nt1 cs vbn tl vss nmos_lvt l=20n nfin=64      $ tail, upper of a 2-stack (40 nm: less flicker); 64 fins: saturated with ~0.15 V across the stack at 0.3 mA
Nt2 tl vbn vss vss nmos_lvt l=20n nfin=64     $ tail, lower
Ctl tl vss {cwire}                            $ wire load of the local stack node
.ends dcell
