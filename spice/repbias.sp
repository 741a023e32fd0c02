* repbias: replica bias of the SUCIL rings
* Ports (architecture order): vctrl vbn vdd vss
*   vctrl  load control from the loop filter (input; the ring's fine tuning)
*   vbn    tail bias of all 12 dcells (and the charge pump's mirror): set so that the replica's
*          low level equals vctrl, i.e. the rings swing vdd to vctrl at every vctrl and corner
* Replica: one half of a dcell at half scale (same fin densities, so the same voltages at half
*   the current): input device on (gate at vdd), symmetric load, 2-stack tail at vbn; its
*   drain rout is the ring's low level.
* Amplifier: stage 1, PMOS pair (inputs near 0.3 V, too low for an NMOS pair at 0.665 V) with
*   NMOS mirror: y falls as rout rises above vctrl. Stage 2: PMOS Np2 (gate y) feeds the
*   diode-connected NMOS stack Nd1/Nd2, the master that the tails mirror; vbn is thus a
*   low-impedance node (a one-stage OTA's output would stay under its pair's source, ~0.5 V: too
*   low at ss). Loop sense: rout above vctrl -> y falls -> more current in Nd -> vbn rises ->
*   more tail current -> rout falls.
* Compensation: Cy on y (to vdd, Np2's source, so supply steps do not move Np2's current) is the
*   dominant pole; vbn's pole (Nd's gm against the 12 tails' gates) is the second, well above the
*   loop's crossover (loop-gain run in doc/osc-design.md).
* Bias: the amplifier's currents come from Nb7 (gate vbn), so they track the ring current; that
*   leaves a dead state at vbn = 0 (no bias, no drive). Start-up: while vbn is low, Nsi is off and
*   the weak pull-up Nsu1-3 holds sn high, so Nss pulls pb down, turning the amplifier on; once
*   vbn rises towards its working range, Nsi pulls sn low and Nss is off for good (sn 0.04 to
*   0.05 V, Nss under 1e-3 uA at the end of benches/repbias.sp at tt, ss, ff).
* Budget (architecture): 0.2 mW at tt; benches/repbias.sp gives 0.12 mW at tt, vctrl 0.33 V
*   (replica ~0.1 mA, master ~30 uA, amplifier and bias ~20 uA).
.subckt repbias vctrl vbn vdd vss
* ---- replica half-stage (half of dcell: pair 16, loads 3 + 3 + 1, tail 32 against 32, 6 + 6 + 2, 64) ----
Nri rout vdd rcs vss nmos_slvt l=20n nfin=16   $ replica of the on input device (gate at vdd), half of 32
Nrd rout rout vdd vdd pmos_slvt l=20n nfin=3   $ replica diode load, half of 6
Nrc rout vctrl vdd vdd pmos_slvt l=20n nfin=3  $ replica vctrl load, half of 6
Nrf rout vss vdd vdd pmos_slvt l=20n nfin=1    $ replica fixed share (gate at vss), half of 2
Nrt1 rcs vbn rtl vss nmos_lvt l=20n nfin=32    $ replica tail, upper, half of 64
Nrt2 rtl vbn vss vss nmos_lvt l=20n nfin=32    $ replica tail, lower, half of 64
* ---- stage 1: PMOS pair, NMOS mirror ----
Na5 ta pb vdd vdd pmos_lvt l=20n nfin=2        $ pair tail, 2x the bias diode: ~2 Ib
Na1 x vctrl ta vdd pmos_slvt l=20n nfin=4      $ pair (slvt: source ta stays under vdd-0.1 V at ss with inputs at 0.3 V)
Na2 y rout ta vdd pmos_slvt l=20n nfin=4       $ pair, matched to Na1
Na3 x x vss vss nmos_lvt l=20n nfin=2          $ mirror diode, 2 fins: x sits low enough that y balances it at 125 C (replica error <= 6 mV mid-window)
Na4 y x vss vss nmos_lvt l=20n nfin=2          $ mirror output, matched to Na3
* ---- stage 2: PMOS current source into the diode-connected master of the tails ----
Np2 vbn y vdd vdd pmos_rvt l=20n nfin=6        $ rvt, 6 fins: y sits near x over the window (small systematic offset) and still feeds Nd at the top current
Nd1 vbn vbn nd vss nmos_lvt l=20n nfin=8       $ master, upper: 8 of the replica's 32 fins (a tail's current / 8), gm sets vbn's pole
Nd2 nd vbn vss vss nmos_lvt l=20n nfin=8       $ master, lower (2-stack like every tail)
Cy y vdd {500e-15*cscale}                      $ dominant pole: crossover 14 to 124 MHz over corners and window, phase margin >= 84 deg
* ---- bias: Ib from a copy of the tail current ----
Nb6 pb pb vdd vdd pmos_lvt l=20n nfin=1        $ bias diode (Ib)
Nb7 pb vbn nb vss nmos_lvt l=20n nfin=1        $ 2-stack of 1 fin at vbn: Ib ~7 uA at tt, 0.34 V
Nb8 nb vbn vss vss nmos_lvt l=20n nfin=1       $ lower device of the stack
* ---- start-up ----
Nsu1 sn vss su1 vdd pmos_rvt l=20n nfin=1      $ weak pull-up, 3-stack of 1 fin rvt
Nsu2 su1 vss su2 vdd pmos_rvt l=20n nfin=1     $ stack
Nsu3 su2 vss vdd vdd pmos_rvt l=20n nfin=1     $ stack
Nsi sn vbn vss vss nmos_lvt l=20n nfin=2       $ pulls sn low once vbn is up (2 fins beat the weak pull-up)
Nss pb sn vss vss nmos_rvt l=20n nfin=1        $ start-up: pulls pb low while sn is high
* ---- wire loads of the local nets ----
Cw1 rout vss {cwire}
Cw2 rcs vss {cwire}
Cw3 rtl vss {cwire}
Cw4 ta vss {cwire}
Cw5 x vss {cwire}
Cw6 y vss {cwire}
Cw7 pb vss {cwire}
Cw8 nb vss {cwire}
Cw12 nd vss {cwire}
Cw9 sn vss {cwire}
Cw10 su1 vss {cwire}
Cw11 su2 vss {cwire}
.ends repbias
