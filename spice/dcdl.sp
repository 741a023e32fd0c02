* dcdl: 5-bit digitally controlled delay line for fine injection timing.
* Ports (architecture order): in d0 d1 d2 d3 d4 out vdd vss
*   in      reference after the IP's input buffer (full CMOS, 250 MHz); its rising edge is timed
*   d0..d4  binary code, full CMOS (d4 = MSB); code 31 gives the longest delay
*   out     delayed reference, same polarity as in; drives pgen's input
* Topology: in -> I1 -> na -> I2 -> nb -> I3 -> nc -> I4 -> out. Node nb carries the switched
*   MOS-gate loads: PMOS devices with the gate on nb and source and drain tied to the buffered
*   code bit dNy. Bit 1: dNy = vdd; while nb rises from 0 through vdd/2 (rising edge of in),
*   Vsg > |Vtp|, the channel is inverted and the whole gate capacitance loads nb. Bit 0:
*   dNy = 0, Vsg <= 0, no channel: only overlap and fringe capacitance remain, equal for every
*   code. The load is device gate capacitance: it follows device spread, not the +-10 % of
*   capacitors, and its inversion window narrows at ss (higher Vt, lower vdd), which shrinks
*   the ff/ss spread of the step.
*   (NMOS loads tied to an inverted bit on a falling node were tried first; the operating point
*   of ngspice's sparse solver failed with them: see doc/notes/injtime-dcdl-op.md.)
* Budget: PFD + pump + DCDL + pgen 0.3 mW at tt; the DCDL toggles 4 inverters and at most
*   62 load fins at 250 MHz: a few uW.
.subckt dcdl in d0 d1 d2 d3 d4 out vdd vss
* code buffers (static; two inverters so that the sense is direct and the port sees one gate)
N0ap d0x d0 vdd vdd pmos_rvt l=20n nfin=1   $ static, 1 fin suffices
N0an d0x d0 vss vss nmos_rvt l=20n nfin=1   $ static
N0bp d0y d0x vdd vdd pmos_rvt l=20n nfin=1  $ scaled with the load (1x LSB): equal driver-impedance x load for every bit, else the MSB step grows
N0bn d0y d0x vss vss nmos_rvt l=20n nfin=1  $ scaled as the PMOS: holds dNy while the off load couples to it
N1ap d1x d1 vdd vdd pmos_rvt l=20n nfin=1   $ static
N1an d1x d1 vss vss nmos_rvt l=20n nfin=1   $ static
N1bp d1y d1x vdd vdd pmos_rvt l=20n nfin=2  $ scaled with the load (2x LSB): equal driver-impedance x load for every bit, else the MSB step grows
N1bn d1y d1x vss vss nmos_rvt l=20n nfin=2  $ scaled as the PMOS: holds dNy while the off load couples to it
N2ap d2x d2 vdd vdd pmos_rvt l=20n nfin=1   $ static
N2an d2x d2 vss vss nmos_rvt l=20n nfin=1   $ static
N2bp d2y d2x vdd vdd pmos_rvt l=20n nfin=4  $ scaled with the load (4x LSB): equal driver-impedance x load for every bit, else the MSB step grows
N2bn d2y d2x vss vss nmos_rvt l=20n nfin=4  $ scaled as the PMOS: holds dNy while the off load couples to it
N3ap d3x d3 vdd vdd pmos_rvt l=20n nfin=2   $ drives the 16 fins of the second buffer
N3an d3x d3 vss vss nmos_rvt l=20n nfin=2   $ as above
N3bp d3y d3x vdd vdd pmos_rvt l=20n nfin=8  $ scaled with the load (8x LSB): equal driver-impedance x load for every bit, else the MSB step grows
N3bn d3y d3x vss vss nmos_rvt l=20n nfin=8  $ scaled as the PMOS: holds dNy while the off load couples to it
N4ap d4x d4 vdd vdd pmos_rvt l=20n nfin=4   $ drives the 32 fins of the second buffer
N4an d4x d4 vss vss nmos_rvt l=20n nfin=4   $ as above
N4bp d4y d4x vdd vdd pmos_rvt l=20n nfin=16  $ scaled with the load (16x LSB): equal driver-impedance x load for every bit, else the MSB step grows
N4bn d4y d4x vss vss nmos_rvt l=20n nfin=16  $ scaled as the PMOS: holds dNy while the off load couples to it
* delay chain
NI1p na in vdd vdd pmos_rvt l=20n nfin=2    $ input stage: one small gate on the input buffer
NI1n na in vss vss nmos_rvt l=20n nfin=2    $ sharp fall of na so that I2 sees a fast edge
NI2p nb na vdd vdd pmos_rvt l=20n nfin=1    $ 1 fin: its current over the load sets the step
NI2n nb na vss vss nmos_rvt l=20n nfin=1    $ resets nb between edges (untimed)
* switched MOS-gate loads, binary, UNIT = 2 fins per LSB (3 fins gave 39 ps at ff but a 1.96 ps step at ss)
NL0 d0y nb d0y vdd pmos_rvt l=20n nfin=2   $ LSB: 2 fins, 0.85 ps at ff to 1.3 ps at ss
NL1 d1y nb d1y vdd pmos_rvt l=20n nfin=4   $ 2 LSB
NL2 d2y nb d2y vdd pmos_rvt l=20n nfin=8   $ 4 LSB
NL3 d3y nb d3y vdd pmos_rvt l=20n nfin=16   $ 8 LSB
NL4 d4y nb d4y vdd pmos_rvt l=20n nfin=32   $ 16 LSB
NI3p nc nb vdd vdd pmos_rvt l=20n nfin=1    $ restores the slow nb edge; small gate adds little load
NI3n nc nb vss vss nmos_rvt l=20n nfin=1    $ as above
NI4p out nc vdd vdd pmos_rvt l=20n nfin=2   $ drives pgen's input stage and wire
NI4n out nc vss vss nmos_rvt l=20n nfin=2   $ as above
Cw1 na vss {cwire}
Cw2 nb vss {cwire}
Cw3 nc vss {cwire}
Cw4 d0x vss {cwire}
Cw5 d1x vss {cwire}
Cw6 d2x vss {cwire}
Cw7 d3x vss {cwire}
Cw8 d4x vss {cwire}
Cw9 d0y vss {cwire}
Cw10 d1y vss {cwire}
Cw11 d2y vss {cwire}
Cw12 d3y vss {cwire}
Cw13 d4y vss {cwire}
.ends dcdl
