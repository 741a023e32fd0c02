* cp (behavioural stand-in, benches only): ideal steered currents
* Ports: up dn en vbn vout vdd vss. UP sinks icp_b from vout (vctrl falls, ring speeds up),
* DN sources it. en low turns both off. vbn is ignored.
.subckt cp up dn en vbn vout vdd vss
.param icp_b=20u
Bup vout vss I={icp_b}*0.5*(1+tanh((v(up)-vdd/2)/0.02))*0.5*(1+tanh((v(en)-vdd/2)/0.02))
Bdn vss vout I={icp_b}*0.5*(1+tanh((v(dn)-vdd/2)/0.02))*0.5*(1+tanh((v(en)-vdd/2)/0.02))
Rvbn vbn vss 1meg
.ends cp
