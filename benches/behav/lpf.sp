* lpf (behavioural stand-in, benches only): series R and C1, shunt C2; pre shorts vout to vpre
* through a smooth ideal switch. Values: 5 MHz at Kv = 18.8 GHz/V (doc/osc-design.md, tt), Icp = 20 uA, N = 12.
.subckt lpf vout pre vpre vss
R1 vout n1 {1.0e3*rscale}
C1 n1 vss {120e-12*cscale}
C2 vout vss {10e-12*cscale}
Bsw vout vpre I=(v(vout)-v(vpre))*10m*0.5*(1+tanh((v(pre)-vdd/2)/0.02))
Bsw1 n1 vpre I=(v(n1)-v(vpre))*10m*0.5*(1+tanh((v(pre)-vdd/2)/0.02))
.ends lpf
