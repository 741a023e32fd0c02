* tro (behavioural stand-in, benches only): one 4-stage differential ring of first-order
* stages, tau set by vctrl (output rises as vctrl falls); the 16 auxiliary phases are sine
* interpolations of the main ring's 8. Injection: while gb is low, a conductance pulls stage 1's
* differential state to zero (a lock point every half period, as with the PMOS switch).
* State nets x1..x4 (volts, differential); start with .ic v(X.x1)=0.5 and the rest 0.
* Ports: see the .subckt line (the transistor tro's order, as far as a stand-in needs it).
* Port 3(s-1) is stage s's true output, port 12+3(s-1) its complement; ports 0 and 12 are the
* main ring's stage-1 outputs.
.subckt tro ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 vctrl vbn b0 b1 b2 b3 gb kick1 kick2 vdd vss
.param tau0_b=60p kv_b=1.6 amp_b=1.0 vs_b=0.3 ginj_b=2.0 cx_b=10f
* g = cx/tau: the stage's conductance, faster as vctrl falls
Bg g vss V={cx_b/tau0_b}*(1-{kv_b}*(v(vctrl)-0.4))
Cx1 x1 vss {cx_b}
Bx1 vss x1 I=v(g)*({amp_b}*tanh(-v(x4)/{vs_b})-v(x1))-{ginj_b}*v(g)*v(x1)*0.5*(1-tanh((v(gb)-vdd/2)/0.02))
Cx2 x2 vss {cx_b}
Bx2 vss x2 I=v(g)*({amp_b}*tanh(v(x1)/{vs_b})-v(x2))
Cx3 x3 vss {cx_b}
Bx3 vss x3 I=v(g)*({amp_b}*tanh(v(x2)/{vs_b})-v(x3))
Cx4 x4 vss {cx_b}
Bx4 vss x4 I=v(g)*({amp_b}*tanh(v(x3)/{vs_b})-v(x4))
* outputs: common mode (vdd+vctrl)/2, swing vdd to vctrl at full state amplitude
Bp0 op0 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*v(x1)
Rp0 op0 ph0 100
Bp1 op1 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(0.7071*v(x1)+0.3660*v(x2))
Rp1 op1 ph1 100
Bp2 op2 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(0.3660*v(x1)+0.7071*v(x2))
Rp2 op2 ph2 100
Bp3 op3 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*v(x2)
Rp3 op3 ph3 100
Bp4 op4 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(0.7071*v(x2)+0.3660*v(x3))
Rp4 op4 ph4 100
Bp5 op5 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(0.3660*v(x2)+0.7071*v(x3))
Rp5 op5 ph5 100
Bp6 op6 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*v(x3)
Rp6 op6 ph6 100
Bp7 op7 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(0.7071*v(x3)+0.3660*v(x4))
Rp7 op7 ph7 100
Bp8 op8 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(0.3660*v(x3)+0.7071*v(x4))
Rp8 op8 ph8 100
Bp9 op9 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*v(x4)
Rp9 op9 ph9 100
Bp10 op10 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(0.7071*v(x4)+0.3660*(-v(x1)))
Rp10 op10 ph10 100
Bp11 op11 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(0.3660*v(x4)+0.7071*(-v(x1)))
Rp11 op11 ph11 100
Bp12 op12 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(-v(x1))
Rp12 op12 ph12 100
Bp13 op13 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(0.7071*(-v(x1))+0.3660*(-v(x2)))
Rp13 op13 ph13 100
Bp14 op14 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(0.3660*(-v(x1))+0.7071*(-v(x2)))
Rp14 op14 ph14 100
Bp15 op15 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(-v(x2))
Rp15 op15 ph15 100
Bp16 op16 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(0.7071*(-v(x2))+0.3660*(-v(x3)))
Rp16 op16 ph16 100
Bp17 op17 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(0.3660*(-v(x2))+0.7071*(-v(x3)))
Rp17 op17 ph17 100
Bp18 op18 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(-v(x3))
Rp18 op18 ph18 100
Bp19 op19 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(0.7071*(-v(x3))+0.3660*(-v(x4)))
Rp19 op19 ph19 100
Bp20 op20 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(0.3660*(-v(x3))+0.7071*(-v(x4)))
Rp20 op20 ph20 100
Bp21 op21 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(-v(x4))
Rp21 op21 ph21 100
Bp22 op22 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(0.7071*(-v(x4))+0.3660*v(x1))
Rp22 op22 ph22 100
Bp23 op23 vss V=(vdd+v(vctrl))/2+(vdd-v(vctrl))/(2*{amp_b})*(0.3660*(-v(x4))+0.7071*v(x1))
Rp23 op23 ph23 100
Rvbn vbn vss 1g
Rb0 b0 vss 1g
Rb1 b1 vss 1g
Rb2 b2 vss 1g
Rb3 b3 vss 1g
Rkick1 kick1 vss 1g
Rkick2 kick2 vss 1g
.ends tro
