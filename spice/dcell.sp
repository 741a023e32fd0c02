* dcell: differential delay cell of the SUCIL rings (current-mode, Maneatis symmetric loads)
* Ports (architecture order): inp inn outp outn cs vctrl vbn vdd vss
*   inp inn    differential input (previous stage's outp outn); swings vdd down to vctrl
*   outp outn  differential output; outp follows inp (non-inverting cell); low level = vctrl
*   cs         common-source node of the pair: the rings are coupled here (tro's Cc), at 2f
*   vctrl      load control, the ring's fine tuning: output frequency rises as vctrl falls
*   vbn        tail bias from repbias (sets the tail current so that the low level equals vctrl)
* Each side's load is a diode-connected PMOS in parallel with a PMOS whose gate is vctrl (equal
* sizes): at the low level both carry half the tail current with |Vgs| = vdd - vctrl, so the swing
* is vdd to vctrl and the load's I-V is symmetric about the swing's middle.
* Flavours for headroom at ss (0.665 V, 125 C): the loads are slvt, so vdd - vctrl of 0.28 to
* 0.42 V still drives them; the pair is slvt and wide, so it switches fully on a 0.3 V swing and
* cs sits about 0.05 V under the low level (0.29 V at vctrl 0.34 V, tt); the tail is an lvt
* stack of two, so that it needs vbn of 0.37 to 0.58 V only.
* Budget (architecture): 12 stages 2.4 mW at tt, 3.0 GHz -> at most 0.29 mA a stage; the stage
* carries about 0.21 mA at tt, vctrl = 0.34 V, 3.0 GHz (doc/osc-design.md).
.subckt dcell inp inn outp outn cs vctrl vbn vdd vss
Nin1 outn inp cs vss nmos_slvt l=20n nfin=32  $ 32 fins: full switching on a 0.3 V swing; cs ~0.05 V under vctrl leaves the tail its headroom
Nin2 outp inn cs vss nmos_slvt l=20n nfin=32  $ matched to Nin1 (pair)
Ndp outp outp vdd vdd pmos_slvt l=20n nfin=12 $ diode half of the symmetric load; 12 fins: 0.21 mA a side at vdd-vctrl = 0.36 V (tt)
Ncp outp vctrl vdd vdd pmos_slvt l=20n nfin=12 $ vctrl half, equal to the diode half (symmetric load)
Ndn outn outn vdd vdd pmos_slvt l=20n nfin=12 $ as Ndp, other side
Ncn outn vctrl vdd vdd pmos_slvt l=20n nfin=12 $ as Ncp, other side
Nt1 cs vbn tl vss nmos_lvt l=20n nfin=32      $ tail, upper of a 2-stack (40 nm): less flicker, more output resistance
Nt2 tl vbn vss vss nmos_lvt l=20n nfin=32     $ tail, lower; 32 fins keep vbn <= 0.58 V at the top current (ss headroom)
Ctl tl vss {cwire}                            $ wire load of the local stack node
.ends dcell
