* cp (behavioural stand-in, benches only): ideal steered currents
* Ports: up dn en icp0 icp1 vout vdd vss (the transistor block's order). UP sinks
* icp_b x 1.5^code from vout (vctrl falls, ring speeds up), DN sources it. en low turns both off.
.subckt cp up dn en icp0 icp1 vout vdd vss
.param icp_b=20u
Bcode code vss V=1.5**(0.5*(1+tanh((v(icp0)-vdd/2)/0.02))+(1+tanh((v(icp1)-vdd/2)/0.02)))
Rcode code vss 1meg
Bup vout vss I={icp_b}*v(code)*0.5*(1+tanh((v(up)-vdd/2)/0.02))*0.5*(1+tanh((v(en)-vdd/2)/0.02))
Bdn vss vout I={icp_b}*v(code)*0.5*(1+tanh((v(dn)-vdd/2)/0.02))*0.5*(1+tanh((v(en)-vdd/2)/0.02))
.ends cp
