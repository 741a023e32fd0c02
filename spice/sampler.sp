* sampler: bang-bang timing sampler on the injected node (StrongARM latch + SR latch).
* Ports (architecture order): clk inp inn q vdd vss
*   clk      samp from pgen; the decision is taken at its rising edge
*   inp inn  the main ring's stage-1 outputs, through the small tap that every ring stage
*            carries alike (swing vdd down to vctrl ~0.35-0.45 V, common mode near 0.55 V)
*   q        1 when inp > inn at the clock edge (the crossing of outp - outn has not come yet
*            for a rising outp), full CMOS; held until the next rising edge of clk
* Topology: clk low precharges the StrongARM's four nodes to vdd; clk high turns the tail on, the
*   input pair discharges a1/a2 at a rate set by inp/inn and the cross-coupled pair (o1/o2)
*   regenerates. o1 falls when inp wins. Two isolation inverters (s = not o1, r = not o2) drive a
*   NOR SR latch that holds the result while the StrongARM precharges. q is taken from the latch through an inverter, and an
*   equal inverter loads the other latch node, so every node has a mirror and the offset with
*   nominal devices is that of a symmetric circuit.
* Sizes are small: the input gates are the tap's load on the ring (2 fins each), the clocked
*   gates are samp's load (5 fins in all).
* Budget: sampler + phsnap + fcnt 0.2 mW at tt; the sampler alone ~1 uW at 250 MHz.
.subckt sampler clk inp inn q vdd vss
Nt t clk vss vss nmos_rvt l=20n nfin=2       $ tail, 2 fins: fast turn-on, small samp load
Ni1 a1 inp t vss nmos_rvt l=20n nfin=2       $ input pair, 2 fins: the tap's load on the ring
Ni2 a2 inn t vss nmos_rvt l=20n nfin=2       $ input pair (mirror)
Nn1 o1 o2 a1 vss nmos_rvt l=20n nfin=2       $ latch NMOS, 2 fins: regeneration in a few ps
Nn2 o2 o1 a2 vss nmos_rvt l=20n nfin=2       $ latch NMOS (mirror)
Np1 o1 o2 vdd vdd pmos_rvt l=20n nfin=2      $ latch PMOS, 2 fins
Np2 o2 o1 vdd vdd pmos_rvt l=20n nfin=2      $ latch PMOS (mirror)
Nr1 o1 clk vdd vdd pmos_rvt l=20n nfin=1     $ precharge o1, 1 fin: resets in the clock's low half
Nr2 o2 clk vdd vdd pmos_rvt l=20n nfin=1     $ precharge o2 (mirror)
Nr3 a1 clk vdd vdd pmos_rvt l=20n nfin=1     $ precharge a1: no memory of the last decision
Nr4 a2 clk vdd vdd pmos_rvt l=20n nfin=1     $ precharge a2 (mirror)
* isolation inverters: the SR latch's state changes the Miller load that its input gates put on
* their driver; on o1/o2 directly that gave ~13 mV of hysteresis (doc/notes/injtime-sampler-
* memory.md). These inverters' outputs are reset low by every precharge, so o1/o2 see the same
* load every cycle, whatever the last decision was.
Nb1p s o1 vdd vdd pmos_rvt l=20n nfin=1      $ isolation inverter on o1, 1 fin: small load on o1
Nb1n s o1 vss vss nmos_rvt l=20n nfin=1      $ isolation inverter on o1
Nb2p r o2 vdd vdd pmos_rvt l=20n nfin=1      $ isolation inverter on o2 (mirror)
Nb2n r o2 vss vss nmos_rvt l=20n nfin=1      $ isolation inverter on o2 (mirror)
* SR latch of NOR gates: qq = NOR(r, qb), qb = NOR(s, qq); s high (o1 fell: inp won) sets qq
Ns1p sx r vdd vdd pmos_rvt l=20n nfin=2      $ NOR pull-up stack, 2 fins: balances the 1-fin pull-down
Ns2p qq qb sx vdd pmos_rvt l=20n nfin=2      $ NOR pull-up stack
Ns1n qq r vss vss nmos_rvt l=20n nfin=1      $ NOR pull-down
Ns2n qq qb vss vss nmos_rvt l=20n nfin=1     $ NOR pull-down (feedback)
Nt1p tx s vdd vdd pmos_rvt l=20n nfin=2      $ mirror NOR pull-up stack
Nt2p qb qq tx vdd pmos_rvt l=20n nfin=2      $ mirror NOR pull-up stack
Nt1n qb s vss vss nmos_rvt l=20n nfin=1      $ mirror NOR pull-down
Nt2n qb qq vss vss nmos_rvt l=20n nfin=1     $ mirror NOR pull-down (feedback)
* output: q = not qb (= qq); a dummy inverter loads qq alike
Nop q qb vdd vdd pmos_rvt l=20n nfin=2       $ output inverter, 2 fins: drives the logic's input
Non q qb vss vss nmos_rvt l=20n nfin=2       $ output inverter
Ndp qd qq vdd vdd pmos_rvt l=20n nfin=2      $ dummy: loads qq as the output inverter loads qb
Ndn qd qq vss vss nmos_rvt l=20n nfin=2      $ dummy
Cw1 t vss {cwire}
Cw2 a1 vss {cwire}
Cw3 a2 vss {cwire}
Cw4 o1 vss {cwire}
Cw5 o2 vss {cwire}
Cw6 qq vss {cwire}
Cw7 qb vss {cwire}
Cw8 sx vss {cwire}
Cw9 tx vss {cwire}
Cw10 qd vss {cwire}
Cw11 s vss {cwire}
Cw12 r vss {cwire}
.ends sampler
