* div_fit (behavioural stand-in, benches only, never the IP): the feedback divider as an edge
* counter on a circle, with the delay fitted from a transistor run at the corner (the loop
* bench's two-run path, scripts/sucil.py, writes the .param lines; this file holds only the
* equations). Continuous in time: no event queue, so no timestep jitter on fb (an XSPICE
* divider adds up to a step of jitter).
* Ports: the transistor div's (in n0 n1 n2 n3 out vdd vss); N = df_n (the bench's N).
* State: (cx, cy) on nets cx, cy, the count's angle g = atan2(cy, cx), amplitude held at 1:
*   dg/dt = (2 pi / N) max(ds/dt, 0),  s = logistic of the input at vdd/2 (0 to 1 on each
*   rising input edge): each rising edge turns the angle by 2 pi / N, a falling edge not at all.
*   The raw output is high while sin(g - pi/N) > 0, so it rises half a count into the edge that
*   completes N counts (mid-edge); an RC (df_tau) and a sharp comparator then delay it to the
*   fitted input-to-output delay, and it leaves through 100 ohm.
* The start: .ic of cx, cy from the count that the run starts at (the bench writes them).
.subckt div in n0 n1 n2 n3 out vdd vss
Rn0 n0 vss 1g
Rn1 n1 vss 1g
Rn2 n2 vss 1g
Rn3 n3 vss 1g
Cin in vss {df_cin}
Bs s vss V=0.5*(1+tanh((v(in)-0.5*v(vdd))/0.02))
Cx cx vss 1p
Cy cy vss 1p
Bx vss cx I=1p*(-6.283185307/{df_n}*max(ddt(v(s)),0)*v(cy)+1e9*(1-v(cx)*v(cx)-v(cy)*v(cy))*v(cx))
By vss cy I=1p*(6.283185307/{df_n}*max(ddt(v(s)),0)*v(cx)+1e9*(1-v(cx)*v(cx)-v(cy)*v(cy))*v(cy))
* sin(g - pi/N) = cy cos(pi/N) - cx sin(pi/N)
Braw raw vss V=0.5*(1+tanh((v(cy)*cos(3.141592654/{df_n})-v(cx)*sin(3.141592654/{df_n}))/0.01))
Rd raw rc 1k
Cd rc vss {df_tau/1k}
Bo o vss V=v(vdd)*0.5*(1+tanh((v(rc)-0.5)/0.01))
Ro o out 100
.ends div
