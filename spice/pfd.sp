* pfd: tri-state phase-frequency detector with reset-path delay and pulse limiter (transistors)
* Ports: ref fb rst_n lim_en up dn trip vdd vss   (architecture order, trip added: second review
*   case 2)
*   ref     reference (250 MHz, full CMOS, after the IP's input buffer); rising edges count
*   fb      divider output (full CMOS); rising edges count
*   rst_n   asynchronous reset, active low: clears both flops and the limiter's latch
*   lim_en  full CMOS; high arms the limiter
*   up, dn  to the charge pump, full CMOS, active high (UP pulls vctrl down, see cp)
*   trip    to the logic, full CMOS: high from a limiter trip until rst_n is pulsed low (the
*           latch's state, buffered); low while the latch is clear. Not synchronised: the logic
*           samples it through its own synchroniser on the reference clock.
* Function: two flops (D tied high) set UP on a ref edge and DN on an fb edge. When both are set,
*   a NAND, a delay of four inverters and a NAND4 raise rst, which clears both slaves through one
*   NOR each. The delay keeps both pulses on long enough for the pump's currents to switch fully:
*   no dead zone (benches/pfd.sp measures the charge at 0 and +-2 ps).
* Flops: static master-slave, hand-written: the master takes D = 1 through a PMOS while the clock
*   is low and holds with a keeper while it is high; the slave passes the master on the rising edge
*   and holds while the clock is low. Reset forces the master's NAND and the slave's NOR, so a reset
*   released while the clock is high leaves the flop at 0 until the next rising edge.
* Limiter: each flop output drives an RC delay (20k x 2.7 fF, plus gates). When UP (or DN) has
*   stayed high longer than that, a NAND sees the output and its delayed copy both high; with
*   lim_en high, tripn falls. tripn (a) ends UP and DN at once through their output NANDs (two
*   gates: the limiter's own delay), (b) raises rst through the NAND4, which clears the flops, and
*   (c) sets a NAND latch (lat), which holds rst high: up = dn = 0 until rst_n is pulsed low. The
*   latch's state is the trip port. benches/pfd.sp prints the detection time (up rising to tripn
*   falling, lim_det_ps), the own delay (tripn falling to up falling, lim_own_ps) and their sum,
*   the whole pulse (lim_trip_ps), which the architecture holds to 150 ps (in lock the limiter
*   cuts the pump within 150 ps of a missing edge); and the margin of the detection over the
*   normal pulse at zero error (lim_margin_ps): phase errors in lock must stay below it with
*   lim_en high (the bench checks +-20 ps at every corner).
* What the logic must do (second review, case 2: after a long loss of reference the limiter can
*   latch the pump off, and with it the loop): the PFD only latches; it never releases itself. On a
*   trip (the trip port) or a detected loss of reference the logic clears lim_en; once the
*   reference is present again it resets the PFD once (a rst_n pulse at mid-period, away from both
*   compared edges), runs the pump with lim_en low until the phase error is small (under the
*   margin above), and only then restores injection and sets lim_en again.
* Budget: part of PFD + pump + DCDL + pgen 0.3 mW at tt (the PFD draws a few uW at 250 MHz).
.subckt pfd ref fb rst_n lim_en up dn trip vdd vss
* ---- U flop: positive-edge, D tied high, asynchronous reset (rst) ----
NCUp ckbu ref vdd vdd pmos_rvt l=20n nfin=2  $ clock inverter: ckbu for the TGs; 2 fins so wire load moves the edge little
NCUn ckbu ref vss vss nmos_rvt l=20n nfin=2  $ clock inverter
NMUs mu ref vdd vdd pmos_rvt l=20n nfin=2  $ master input: D = 1 enters while ref is low
NMUpa mbu mu vdd vdd pmos_rvt l=20n nfin=2  $ master NAND: mb = not m, high (stored 0) on reset; 2 fins: wire load moves delays little
NMUpb mbu rstb vdd vdd pmos_rvt l=20n nfin=2  $ NAND pull-up
NMUna mbu mu mux vss nmos_rvt l=20n nfin=4  $ NAND series pull-down, twice the pull-up's fins for equal edges
NMUnb mux rstb vss vss nmos_rvt l=20n nfin=4  $ NAND series pull-down
NFUp mfu mbu vdd vdd pmos_rvt l=20n nfin=1  $ master keeper inverter, minimum (weaker than the NAND and TG it holds against)
NFUn mfu mbu vss vss nmos_rvt l=20n nfin=1  $ keeper
NKUn mu ref mfu vss nmos_rvt l=20n nfin=1  $ master keeper TG: closes the loop while ref is high
NKUp mu ckbu mfu vdd pmos_rvt l=20n nfin=1  $ TG, PMOS half
NSUn sbu ref mbu vss nmos_rvt l=20n nfin=2  $ slave input TG: passes mb while ref is high (the edge); 2 fins overpower the keeper
NSUp sbu ckbu mbu vdd pmos_rvt l=20n nfin=2  $ TG, PMOS half
NQUpa qux sbu vdd vdd pmos_rvt l=20n nfin=4  $ slave NOR: q = not sb, forced low by reset in one gate
NQUpb qu rst qux vdd pmos_rvt l=20n nfin=4  $ NOR series pull-up
NQUna qu sbu vss vss nmos_rvt l=20n nfin=2  $ NOR pull-down
NQUnb qu rst vss vss nmos_rvt l=20n nfin=2  $ NOR pull-down (reset: one gate to the output)
NGUp qfu qu vdd vdd pmos_rvt l=20n nfin=1  $ slave keeper inverter, minimum (weaker than the input TG)
NGUn qfu qu vss vss nmos_rvt l=20n nfin=1  $ keeper
NHUn sbu ckbu qfu vss nmos_rvt l=20n nfin=1  $ slave keeper TG: closes the loop while ref is low
NHUp sbu ref qfu vdd pmos_rvt l=20n nfin=1  $ TG, PMOS half
* ---- D flop: positive-edge, D tied high, asynchronous reset (rst) ----
NCDp ckbd fb vdd vdd pmos_rvt l=20n nfin=2  $ clock inverter: ckbd for the TGs; 2 fins so wire load moves the edge little
NCDn ckbd fb vss vss nmos_rvt l=20n nfin=2  $ clock inverter
NMDs md fb vdd vdd pmos_rvt l=20n nfin=2  $ master input: D = 1 enters while fb is low
NMDpa mbd md vdd vdd pmos_rvt l=20n nfin=2  $ master NAND: mb = not m, high (stored 0) on reset; 2 fins: wire load moves delays little
NMDpb mbd rstb vdd vdd pmos_rvt l=20n nfin=2  $ NAND pull-up
NMDna mbd md mdx vss nmos_rvt l=20n nfin=4  $ NAND series pull-down, twice the pull-up's fins for equal edges
NMDnb mdx rstb vss vss nmos_rvt l=20n nfin=4  $ NAND series pull-down
NFDp mfd mbd vdd vdd pmos_rvt l=20n nfin=1  $ master keeper inverter, minimum (weaker than the NAND and TG it holds against)
NFDn mfd mbd vss vss nmos_rvt l=20n nfin=1  $ keeper
NKDn md fb mfd vss nmos_rvt l=20n nfin=1  $ master keeper TG: closes the loop while fb is high
NKDp md ckbd mfd vdd pmos_rvt l=20n nfin=1  $ TG, PMOS half
NSDn sbd fb mbd vss nmos_rvt l=20n nfin=2  $ slave input TG: passes mb while fb is high (the edge); 2 fins overpower the keeper
NSDp sbd ckbd mbd vdd pmos_rvt l=20n nfin=2  $ TG, PMOS half
NQDpa qdx sbd vdd vdd pmos_rvt l=20n nfin=4  $ slave NOR: q = not sb, forced low by reset in one gate
NQDpb qd rst qdx vdd pmos_rvt l=20n nfin=4  $ NOR series pull-up
NQDna qd sbd vss vss nmos_rvt l=20n nfin=2  $ NOR pull-down
NQDnb qd rst vss vss nmos_rvt l=20n nfin=2  $ NOR pull-down (reset: one gate to the output)
NGDp qfd qd vdd vdd pmos_rvt l=20n nfin=1  $ slave keeper inverter, minimum (weaker than the input TG)
NGDn qfd qd vss vss nmos_rvt l=20n nfin=1  $ keeper
NHDn sbd ckbd qfd vss nmos_rvt l=20n nfin=1  $ slave keeper TG: closes the loop while fb is low
NHDp sbd fb qfd vdd pmos_rvt l=20n nfin=1  $ TG, PMOS half
* ---- output drivers: NAND(q, tripn), then an inverter of 4 fins for the pump's gates ----
NOU1pa ub qu vdd vdd pmos_rvt l=20n nfin=2  $ ub = NAND(qu, tripn): a trip ends UP in two gates
NOU1pb ub tripn vdd vdd pmos_rvt l=20n nfin=2  $ NAND pull-up: the kill path
NOU1na ub qu oux vss nmos_rvt l=20n nfin=4  $ NAND series pull-down; qu on top, the input that moves
NOU1nb oux tripn vss vss nmos_rvt l=20n nfin=4  $ NAND series pull-down
NOU2p up ub vdd vdd pmos_rvt l=20n nfin=4  $ output driver: 4 fins, sharp edges into the pump's NAND and the wire
NOU2n up ub vss vss nmos_rvt l=20n nfin=4  $ output driver
NOD1pa db qd vdd vdd pmos_rvt l=20n nfin=2  $ db = NAND(qd, tripn), as UP's
NOD1pb db tripn vdd vdd pmos_rvt l=20n nfin=2  $ NAND pull-up: the kill path
NOD1na db qd odx vss nmos_rvt l=20n nfin=4  $ NAND series pull-down
NOD1nb odx tripn vss vss nmos_rvt l=20n nfin=4  $ NAND series pull-down
NOD2p dn db vdd vdd pmos_rvt l=20n nfin=4  $ output driver, equal to UP's
NOD2n dn db vss vss nmos_rvt l=20n nfin=4  $ output driver
* ---- reset path: both set -> NAND -> delay (4 inverters) -> NAND4 -> rst ----
NBpa bn qu vdd vdd pmos_rvt l=20n nfin=2  $ bn low when UP and DN are both set
NBpb bn qd vdd vdd pmos_rvt l=20n nfin=2  $ NAND pull-up
NBna bn qu bx vss nmos_rvt l=20n nfin=4  $ NAND series pull-down, twice the pull-up's fins for equal edges
NBnb bx qd vss vss nmos_rvt l=20n nfin=4  $ NAND series pull-down
NRD1p r1 bn vdd vdd pmos_rvt l=20n nfin=2  $ reset delay, 4 inverters: overlap long enough for the pump to switch fully
NRD1n r1 bn vss vss nmos_rvt l=20n nfin=2  $ delay
NRD2p r2 r1 vdd vdd pmos_rvt l=20n nfin=2  $ reset delay
NRD2n r2 r1 vss vss nmos_rvt l=20n nfin=2  $ delay
NRD3p r3 r2 vdd vdd pmos_rvt l=20n nfin=2  $ reset delay
NRD3n r3 r2 vss vss nmos_rvt l=20n nfin=2  $ delay
NRD4p bd r3 vdd vdd pmos_rvt l=20n nfin=2  $ reset delay: bd = bn delayed
NRD4n bd r3 vss vss nmos_rvt l=20n nfin=2  $ delay
NRpa rst bd vdd vdd pmos_rvt l=20n nfin=2  $ NAND4: rst on both set (bd), latched (latb), rst_n low or tripn (the trip clears the flops before the latch has set)
NRpb rst latb vdd vdd pmos_rvt l=20n nfin=2  $ NAND4 pull-up
NRpc rst rst_n vdd vdd pmos_rvt l=20n nfin=2  $ NAND4 pull-up
NRpd rst tripn vdd vdd pmos_rvt l=20n nfin=2  $ NAND4 pull-up
NRna rst bd rx vss nmos_rvt l=20n nfin=8  $ NAND4 series pull-down, 8 fins: edge near the pull-up's
NRnb rx latb ry vss nmos_rvt l=20n nfin=8  $ NAND4 series pull-down
NRnc ry rst_n rz vss nmos_rvt l=20n nfin=8  $ NAND4 series pull-down
NRnd rz tripn vss vss nmos_rvt l=20n nfin=8  $ NAND4 series pull-down
NRBp rstb rst vdd vdd pmos_rvt l=20n nfin=2  $ rstb for the master NANDs
NRBn rstb rst vss vss nmos_rvt l=20n nfin=2  $ inverter
* ---- limiter: RC delay of each flop's output, then AND with the undelayed output ----
NLU1p lui qu vdd vdd pmos_rvt l=20n nfin=2  $ isolates the flop from the RC load
NLU1n lui qu vss vss nmos_rvt l=20n nfin=2  $ inverter
RlU lui lur {20k*rscale}  $ RC delay 20k x 2.7 fF: sets lim_det_ps; 2.7 fF brings the whole DN pulse on a trip to 140 ps at ss (3.5 fF: 190 ps)
ClU lur vss {2.7f*cscale}  $ delay capacitor
NLU2p lud lur vdd vdd pmos_rvt l=20n nfin=2  $ squares the RC ramp: lud = qu delayed
NLU2n lud lur vss vss nmos_rvt l=20n nfin=2  $ inverter
NTUpa tun qu vdd vdd pmos_rvt l=20n nfin=2  $ tun low: output high for longer than the delay
NTUpb tun lud vdd vdd pmos_rvt l=20n nfin=2  $ NAND pull-up
NTUna tun qu tux vss nmos_rvt l=20n nfin=4  $ NAND series pull-down, twice the pull-up's fins for equal edges
NTUnb tux lud vss vss nmos_rvt l=20n nfin=4  $ NAND series pull-down
NLD1p ldi qd vdd vdd pmos_rvt l=20n nfin=2  $ isolates the flop from the RC load
NLD1n ldi qd vss vss nmos_rvt l=20n nfin=2  $ inverter
RlD ldi ldr {20k*rscale}  $ RC delay 20k x 2.7 fF: sets lim_det_ps, as UP's
ClD ldr vss {2.7f*cscale}  $ delay capacitor
NLD2p ldd ldr vdd vdd pmos_rvt l=20n nfin=2  $ squares the RC ramp: ldd = qd delayed
NLD2n ldd ldr vss vss nmos_rvt l=20n nfin=2  $ inverter
NTDpa tdn qd vdd vdd pmos_rvt l=20n nfin=2  $ tdn low: output high for longer than the delay
NTDpb tdn ldd vdd vdd pmos_rvt l=20n nfin=2  $ NAND pull-up
NTDna tdn qd tdx vss nmos_rvt l=20n nfin=4  $ NAND series pull-down, twice the pull-up's fins for equal edges
NTDnb tdx ldd vss vss nmos_rvt l=20n nfin=4  $ NAND series pull-down
NTRpa tdet tun vdd vdd pmos_rvt l=20n nfin=2  $ tdet high: UP or DN too long
NTRpb tdet tdn vdd vdd pmos_rvt l=20n nfin=2  $ NAND pull-up
NTRna tdet tun trx vss nmos_rvt l=20n nfin=4  $ NAND series pull-down, twice the pull-up's fins for equal edges
NTRnb trx tdn vss vss nmos_rvt l=20n nfin=4  $ NAND series pull-down
NTEpa tripn tdet vdd vdd pmos_rvt l=20n nfin=2  $ tripn low: tdet while lim_en is high
NTEpb tripn lim_en vdd vdd pmos_rvt l=20n nfin=2  $ NAND pull-up
NTEna tripn tdet tex vss nmos_rvt l=20n nfin=4  $ NAND series pull-down, twice the pull-up's fins for equal edges
NTEnb tex lim_en vss vss nmos_rvt l=20n nfin=4  $ NAND series pull-down
* ---- latch: set by tripn, cleared by rst_n ----
NLApa lat tripn vdd vdd pmos_rvt l=20n nfin=2  $ NAND latch, set side: lat high = tripped
NLApb lat latb vdd vdd pmos_rvt l=20n nfin=2  $ NAND pull-up
NLAna lat tripn lax vss nmos_rvt l=20n nfin=4  $ NAND series pull-down, twice the pull-up's fins for equal edges
NLAnb lax latb vss vss nmos_rvt l=20n nfin=4  $ NAND series pull-down
NLBpa latb rst_n vdd vdd pmos_rvt l=20n nfin=2  $ NAND latch, clear side: rst_n low clears
NLBpb latb lat vdd vdd pmos_rvt l=20n nfin=2  $ NAND pull-up
NLBna latb rst_n lbx vss nmos_rvt l=20n nfin=4  $ NAND series pull-down, twice the pull-up's fins for equal edges
NLBnb lbx lat vss vss nmos_rvt l=20n nfin=4  $ NAND series pull-down
* ---- trip port: lat through two inverters (lat sees one small gate; trip drives the logic's input) ----
NTP1p tpb lat vdd vdd pmos_rvt l=20n nfin=2  $ first inverter: 2 fins, a light load on the latch
NTP1n tpb lat vss vss nmos_rvt l=20n nfin=2  $ first inverter
NTP2p trip tpb vdd vdd pmos_rvt l=20n nfin=2  $ second inverter: trip high while the latch holds
NTP2n trip tpb vss vss nmos_rvt l=20n nfin=2  $ second inverter
* ---- wire load on every local net ----
Cw01 mux vss {cwire}
Cw02 qux vss {cwire}
Cw03 ckbu vss {cwire}
Cw04 mu vss {cwire}
Cw05 mbu vss {cwire}
Cw06 mfu vss {cwire}
Cw07 sbu vss {cwire}
Cw08 qu vss {cwire}
Cw09 qfu vss {cwire}
Cw10 mdx vss {cwire}
Cw11 qdx vss {cwire}
Cw12 ckbd vss {cwire}
Cw13 md vss {cwire}
Cw14 mbd vss {cwire}
Cw15 mfd vss {cwire}
Cw16 sbd vss {cwire}
Cw17 qd vss {cwire}
Cw18 qfd vss {cwire}
Cw19 ub vss {cwire}
Cw20 db vss {cwire}
Cw21 bx vss {cwire}
Cw22 bn vss {cwire}
Cw23 r1 vss {cwire}
Cw24 r2 vss {cwire}
Cw25 r3 vss {cwire}
Cw26 bd vss {cwire}
Cw27 rx vss {cwire}
Cw28 ry vss {cwire}
Cw29 rst vss {cwire}
Cw30 rstb vss {cwire}
Cw31 tux vss {cwire}
Cw32 lui vss {cwire}
Cw33 lur vss {cwire}
Cw34 lud vss {cwire}
Cw35 tun vss {cwire}
Cw36 tdx vss {cwire}
Cw37 ldi vss {cwire}
Cw38 ldr vss {cwire}
Cw39 ldd vss {cwire}
Cw40 tdn vss {cwire}
Cw41 trx vss {cwire}
Cw42 tex vss {cwire}
Cw43 lax vss {cwire}
Cw44 lbx vss {cwire}
Cw45 tdet vss {cwire}
Cw46 tripn vss {cwire}
Cw47 lat vss {cwire}
Cw48 latb vss {cwire}
Cw49 rz vss {cwire}
Cw50 oux vss {cwire}
Cw51 odx vss {cwire}
Cw52 tpb vss {cwire}
.ends pfd
