* tro_fit (behavioural stand-in, benches only, never the IP): the three coupled rings as one
* phase oscillator whose parameters come from transistor runs at the corner (the loop bench's
* two-run path, scripts/sucil.py, fits them and writes the .param lines; this file holds only the
* equations).
* Ports: the transistor tro's (ph0 .. ph23 vctrl vbn b0 b1 b2 b3 gb kick1 kick2 vdd vss).
* State: (x, y) on nets xs and ys, the phase theta = atan2(y, x), amplitude held at 1:
*   dtheta/dt = w(vctrl) - u(gb) w P(theta_c) / tf_w,  w = 2 pi (tf_f0 + tf_kv (vctrl - tf_v0))
*   (1 - tf_num); u = 1 while gb is low (the injection switch on), 0 while high (a logistic);
*   theta_c = the phase at the pulse's centre, held from the pulse's start (a track-and-hold of
*   (x, y) that tracks while gb is high) and turned on by tf_hw = pi f w: a pulse of width tf_w
*   moves the crossings by P (s, later positive), the fitted phase transfer of pgen's pulse
*   against its centre's offset from the crossing, periodic in half a period (the switch shorts
*   outp to outn, so there is a lock point every half period):
*   P = tf_c0 + tf_a1 sin(2 th) + tf_b1 cos(2 th) + tf_a2 sin(4 th) + tf_b2 cos(4 th).
*   tf_num: the trapezoidal rule's own frequency error on this oscillator at the run's step,
*   (w h)^2 / 12, taken out so that the stand-in runs at the fitted frequency.
* Outputs: ph_k = m + a sin(theta - 2 pi k / 24) through 100 ohm, m = (vdd + vctrl)/2,
*   a = tf_amp (vdd - vctrl): theta = 0 at ph0's upward crossing (tro.sp's phase map and start
*   recipe), so the main ring's stage-1 differential ph0 - ph12 = 2 a sin(theta).
* Loads: tf_cg on gb (the injection switch's and dummies' gates), tf_cv on vctrl, tf_cb on vbn.
* Not modelled: amplitude dynamics, the band code (the fit is at one band), the kicks, supply
*   current (no power figure is read from a run with this stand-in).
.subckt tro ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 vctrl vbn b0 b1 b2 b3 gb kick1 kick2 vdd vss
Cgb gb vss {tf_cg}
Cvc vctrl vss {tf_cv}
Cvb vbn vss {tf_cb}
Rb0 b0 vss 1g
Rb1 b1 vss 1g
Rb2 b2 vss 1g
Rb3 b3 vss 1g
Rk1 kick1 vss 1g
Rk2 kick2 vss 1g
* angular rate (rad/s, as a voltage) and the injection's pull
Bw w vss V=6.283185307*({tf_f0}+{tf_kv}*(v(vctrl)-{tf_v0}))*(1-{tf_num})
Bu u vss V=0.5*(1-tanh((v(gb)-0.5*v(vdd))/0.02))
* track (gb high, 1 ps) and hold (gb low) of the phase at the pulse's start
Chx hx vss 1p
Chy hy vss 1p
Bhx vss hx I=1*(v(xs)-v(hx))*(1-v(u))
Bhy vss hy I=1*(v(ys)-v(hy))*(1-v(u))
* the phase at the pulse's centre: the held phase turned on by tf_hw
Bcx cx vss V=v(hx)*cos({tf_hw})-v(hy)*sin({tf_hw})
Bcy cy vss V=v(hx)*sin({tf_hw})+v(hy)*cos({tf_hw})
Bs2 s2 vss V=2*v(cx)*v(cy)/(v(cx)*v(cx)+v(cy)*v(cy))
Bc2 c2 vss V=(v(cx)*v(cx)-v(cy)*v(cy))/(v(cx)*v(cx)+v(cy)*v(cy))
Bp p vss V={tf_c0}+{tf_a1}*v(s2)+{tf_b1}*v(c2)+{tf_a2}*2*v(s2)*v(c2)+{tf_b2}*(v(c2)*v(c2)-v(s2)*v(s2))
Bh h vss V=-v(u)*v(w)*v(p)/{tf_w}
* d(x,y)/dt = (w + h) (-y, x) + lambda (1 - r^2) (x, y); C = 1 pF, currents in pA-scaled units
Cx xs vss 1p
Cy ys vss 1p
Bx vss xs I=1p*(-(v(w)+v(h))*v(ys)+{tf_lam}*(1-v(xs)*v(xs)-v(ys)*v(ys))*v(xs))
By vss ys I=1p*((v(w)+v(h))*v(xs)+{tf_lam}*(1-v(xs)*v(xs)-v(ys)*v(ys))*v(ys))
Bm m vss V=0.5*(v(vdd)+v(vctrl))
Ba a vss V={tf_amp}*(v(vdd)-v(vctrl))
Bp0 o0 vss V=v(m)+v(a)*(v(ys)*1.0-v(xs)*0.0)
Bp1 o1 vss V=v(m)+v(a)*(v(ys)*0.9659258263-v(xs)*0.2588190451)
Bp2 o2 vss V=v(m)+v(a)*(v(ys)*0.8660254038-v(xs)*0.5)
Bp3 o3 vss V=v(m)+v(a)*(v(ys)*0.7071067812-v(xs)*0.7071067812)
Bp4 o4 vss V=v(m)+v(a)*(v(ys)*0.5-v(xs)*0.8660254038)
Bp5 o5 vss V=v(m)+v(a)*(v(ys)*0.2588190451-v(xs)*0.9659258263)
Bp6 o6 vss V=v(m)+v(a)*(v(ys)*0.0-v(xs)*1.0)
Bp7 o7 vss V=v(m)+v(a)*(v(ys)*-0.2588190451-v(xs)*0.9659258263)
Bp8 o8 vss V=v(m)+v(a)*(v(ys)*-0.5-v(xs)*0.8660254038)
Bp9 o9 vss V=v(m)+v(a)*(v(ys)*-0.7071067812-v(xs)*0.7071067812)
Bp10 o10 vss V=v(m)+v(a)*(v(ys)*-0.8660254038-v(xs)*0.5)
Bp11 o11 vss V=v(m)+v(a)*(v(ys)*-0.9659258263-v(xs)*0.2588190451)
Bp12 o12 vss V=v(m)+v(a)*(v(ys)*-1.0-v(xs)*0.0)
Bp13 o13 vss V=v(m)+v(a)*(v(ys)*-0.9659258263+v(xs)*0.2588190451)
Bp14 o14 vss V=v(m)+v(a)*(v(ys)*-0.8660254038+v(xs)*0.5)
Bp15 o15 vss V=v(m)+v(a)*(v(ys)*-0.7071067812+v(xs)*0.7071067812)
Bp16 o16 vss V=v(m)+v(a)*(v(ys)*-0.5+v(xs)*0.8660254038)
Bp17 o17 vss V=v(m)+v(a)*(v(ys)*-0.2588190451+v(xs)*0.9659258263)
Bp18 o18 vss V=v(m)+v(a)*(v(ys)*0.0+v(xs)*1.0)
Bp19 o19 vss V=v(m)+v(a)*(v(ys)*0.2588190451+v(xs)*0.9659258263)
Bp20 o20 vss V=v(m)+v(a)*(v(ys)*0.5+v(xs)*0.8660254038)
Bp21 o21 vss V=v(m)+v(a)*(v(ys)*0.7071067812+v(xs)*0.7071067812)
Bp22 o22 vss V=v(m)+v(a)*(v(ys)*0.8660254038+v(xs)*0.5)
Bp23 o23 vss V=v(m)+v(a)*(v(ys)*0.9659258263+v(xs)*0.2588190451)
R0 o0 ph0 100
R1 o1 ph1 100
R2 o2 ph2 100
R3 o3 ph3 100
R4 o4 ph4 100
R5 o5 ph5 100
R6 o6 ph6 100
R7 o7 ph7 100
R8 o8 ph8 100
R9 o9 ph9 100
R10 o10 ph10 100
R11 o11 ph11 100
R12 o12 ph12 100
R13 o13 ph13 100
R14 o14 ph14 100
R15 o15 ph15 100
R16 o16 ph16 100
R17 o17 ph17 100
R18 o18 ph18 100
R19 o19 ph19 100
R20 o20 ph20 100
R21 o21 ph21 100
R22 o22 ph22 100
R23 o23 ph23 100
.ends tro
