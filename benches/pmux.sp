* pmux bench: the 24:1 mux in its loop position, at 3.0 GHz (transistors, schematic).
* 24 ring outputs (sines from vctrl = 0.40 V to vdd, 2 kohm into 3 fF, in(k) one 15-degree step
* behind in(k-1)) drive 24 phbufs (R2), whose outputs feed the mux; each phbuf also carries 2 fF
* for its fabric driver and phsnap input. The mux output clocks a divider (spice/div.sp, N = 8)
* whose output is the mux's clk, as in the IP, loaded by a kit INVxp67 (the PFD).
* The select code, through 1 kohm from PWL sources (the logic's flip-flops), steps once a divider
* period, half a period away from its rising edges (the schedule follows the step that each
* move adds to the divider's period): 0, 1, 2, ..., 23, 0 (23 -> 0), 23 (0 -> 23),
* 22 (-1). Prints the delay from the selected phbuf output to out for each code (rising edges,
* in the middle of the code's divider period), the spread (largest minus smallest), every
* divider period (a move of one step must change it by one step, 13.9 ps, and no edge may be
* lost or added: R7), and the mux power.
* Start: .ic for code 0 in the mux and count 1 in the divider (its out rises at the 2nd edge),
* run from initial conditions (uic); the phbufs start at their bias, and phase k's source starts
* at 0.5 ns + k/24 of a period, so that every node has settled before the first edge.
.option method=trap
.include spice/phbuf.sp
.include spice/pmux.sp
.include spice/div.sp
Vdd vdd 0 {vdd}
Vdm vdm 0 {vdd}
Vss vss 0 0
.param fin=3000000000.0 vcn=0.40
.csparam vdd_v={vdd} fin={fin}
Rhi hi vdd 1k
Rlo lo vss 1k
Vs0 s0 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+0/(24*fin)})
Rs0 s0 r0 2k
Cr0 r0 0 3f
Xb0 r0 p0 vdd vss phbuf
Cp0 p0 0 2f
Vs1 s1 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+1/(24*fin)})
Rs1 s1 r1 2k
Cr1 r1 0 3f
Xb1 r1 p1 vdd vss phbuf
Cp1 p1 0 2f
Vs2 s2 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+2/(24*fin)})
Rs2 s2 r2 2k
Cr2 r2 0 3f
Xb2 r2 p2 vdd vss phbuf
Cp2 p2 0 2f
Vs3 s3 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+3/(24*fin)})
Rs3 s3 r3 2k
Cr3 r3 0 3f
Xb3 r3 p3 vdd vss phbuf
Cp3 p3 0 2f
Vs4 s4 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+4/(24*fin)})
Rs4 s4 r4 2k
Cr4 r4 0 3f
Xb4 r4 p4 vdd vss phbuf
Cp4 p4 0 2f
Vs5 s5 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+5/(24*fin)})
Rs5 s5 r5 2k
Cr5 r5 0 3f
Xb5 r5 p5 vdd vss phbuf
Cp5 p5 0 2f
Vs6 s6 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+6/(24*fin)})
Rs6 s6 r6 2k
Cr6 r6 0 3f
Xb6 r6 p6 vdd vss phbuf
Cp6 p6 0 2f
Vs7 s7 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+7/(24*fin)})
Rs7 s7 r7 2k
Cr7 r7 0 3f
Xb7 r7 p7 vdd vss phbuf
Cp7 p7 0 2f
Vs8 s8 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+8/(24*fin)})
Rs8 s8 r8 2k
Cr8 r8 0 3f
Xb8 r8 p8 vdd vss phbuf
Cp8 p8 0 2f
Vs9 s9 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+9/(24*fin)})
Rs9 s9 r9 2k
Cr9 r9 0 3f
Xb9 r9 p9 vdd vss phbuf
Cp9 p9 0 2f
Vs10 s10 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+10/(24*fin)})
Rs10 s10 r10 2k
Cr10 r10 0 3f
Xb10 r10 p10 vdd vss phbuf
Cp10 p10 0 2f
Vs11 s11 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+11/(24*fin)})
Rs11 s11 r11 2k
Cr11 r11 0 3f
Xb11 r11 p11 vdd vss phbuf
Cp11 p11 0 2f
Vs12 s12 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+12/(24*fin)})
Rs12 s12 r12 2k
Cr12 r12 0 3f
Xb12 r12 p12 vdd vss phbuf
Cp12 p12 0 2f
Vs13 s13 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+13/(24*fin)})
Rs13 s13 r13 2k
Cr13 r13 0 3f
Xb13 r13 p13 vdd vss phbuf
Cp13 p13 0 2f
Vs14 s14 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+14/(24*fin)})
Rs14 s14 r14 2k
Cr14 r14 0 3f
Xb14 r14 p14 vdd vss phbuf
Cp14 p14 0 2f
Vs15 s15 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+15/(24*fin)})
Rs15 s15 r15 2k
Cr15 r15 0 3f
Xb15 r15 p15 vdd vss phbuf
Cp15 p15 0 2f
Vs16 s16 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+16/(24*fin)})
Rs16 s16 r16 2k
Cr16 r16 0 3f
Xb16 r16 p16 vdd vss phbuf
Cp16 p16 0 2f
Vs17 s17 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+17/(24*fin)})
Rs17 s17 r17 2k
Cr17 r17 0 3f
Xb17 r17 p17 vdd vss phbuf
Cp17 p17 0 2f
Vs18 s18 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+18/(24*fin)})
Rs18 s18 r18 2k
Cr18 r18 0 3f
Xb18 r18 p18 vdd vss phbuf
Cp18 p18 0 2f
Vs19 s19 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+19/(24*fin)})
Rs19 s19 r19 2k
Cr19 r19 0 3f
Xb19 r19 p19 vdd vss phbuf
Cp19 p19 0 2f
Vs20 s20 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+20/(24*fin)})
Rs20 s20 r20 2k
Cr20 r20 0 3f
Xb20 r20 p20 vdd vss phbuf
Cp20 p20 0 2f
Vs21 s21 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+21/(24*fin)})
Rs21 s21 r21 2k
Cr21 r21 0 3f
Xb21 r21 p21 vdd vss phbuf
Cp21 p21 0 2f
Vs22 s22 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+22/(24*fin)})
Rs22 s22 r22 2k
Cr22 r22 0 3f
Xb22 r22 p22 vdd vss phbuf
Cp22 p22 0 2f
Vs23 s23 0 sin({(vdd+vcn)/2} {(vdd-vcn)/2} {fin} {0.5n+23/(24*fin)})
Rs23 s23 r23 2k
Cr23 r23 0 3f
Xb23 r23 p23 vdd vss phbuf
Cp23 p23 0 2f
Vc0 c0s 0 pwl(0.0000n {0*vdd} 2.3167n {0*vdd} 2.3367n {1*vdd} 4.9903n {1*vdd} 5.0103n {0*vdd} 7.6708n {0*vdd} 7.6908n {1*vdd} 10.3514n {1*vdd} 10.3714n {0*vdd} 13.0319n {0*vdd} 13.0519n {1*vdd} 15.7125n {1*vdd} 15.7325n {0*vdd} 18.3931n {0*vdd} 18.4131n {1*vdd} 21.0736n {1*vdd} 21.0936n {0*vdd} 23.7542n {0*vdd} 23.7742n {1*vdd} 26.4347n {1*vdd} 26.4547n {0*vdd} 29.1153n {0*vdd} 29.1353n {1*vdd} 31.7958n {1*vdd} 31.8158n {0*vdd} 34.4764n {0*vdd} 34.4964n {1*vdd} 37.1569n {1*vdd} 37.1769n {0*vdd} 39.8375n {0*vdd} 39.8575n {1*vdd} 42.5181n {1*vdd} 42.5381n {0*vdd} 45.1986n {0*vdd} 45.2186n {1*vdd} 47.8792n {1*vdd} 47.8992n {0*vdd} 50.5597n {0*vdd} 50.5797n {1*vdd} 53.2403n {1*vdd} 53.2603n {0*vdd} 55.9208n {0*vdd} 55.9408n {1*vdd} 58.6014n {1*vdd} 58.6214n {0*vdd} 61.2819n {0*vdd} 61.3019n {1*vdd} 63.9625n {1*vdd} 63.9825n {0*vdd} 66.6431n {0*vdd} 66.6631n {1*vdd} 69.3097n {1*vdd} 69.3297n {0*vdd})
Rc0 c0s sb0 1k
Csb0 sb0 0 {cwire}
Vc1 c1s 0 pwl(0.0000n {0*vdd} 4.9903n {0*vdd} 5.0103n {1*vdd} 10.3514n {1*vdd} 10.3714n {0*vdd} 15.7125n {0*vdd} 15.7325n {1*vdd} 21.0736n {1*vdd} 21.0936n {0*vdd} 26.4347n {0*vdd} 26.4547n {1*vdd} 31.7958n {1*vdd} 31.8158n {0*vdd} 37.1569n {0*vdd} 37.1769n {1*vdd} 42.5181n {1*vdd} 42.5381n {0*vdd} 47.8792n {0*vdd} 47.8992n {1*vdd} 53.2403n {1*vdd} 53.2603n {0*vdd} 58.6014n {0*vdd} 58.6214n {1*vdd} 63.9625n {1*vdd} 63.9825n {0*vdd} 66.6431n {0*vdd} 66.6631n {1*vdd})
Rc1 c1s sb1 1k
Csb1 sb1 0 {cwire}
Vc2 c2s 0 pwl(0.0000n {0*vdd} 10.3514n {0*vdd} 10.3714n {1*vdd} 21.0736n {1*vdd} 21.0936n {0*vdd} 31.7958n {0*vdd} 31.8158n {1*vdd} 42.5181n {1*vdd} 42.5381n {0*vdd} 53.2403n {0*vdd} 53.2603n {1*vdd} 63.9625n {1*vdd} 63.9825n {0*vdd} 66.6431n {0*vdd} 66.6631n {1*vdd})
Rc2 c2s sb2 1k
Csb2 sb2 0 {cwire}
Vc3 c3s 0 pwl(0.0000n {0*vdd} 21.0736n {0*vdd} 21.0936n {1*vdd} 42.5181n {1*vdd} 42.5381n {0*vdd})
Rc3 c3s sb3 1k
Csb3 sb3 0 {cwire}
Vc4 c4s 0 pwl(0.0000n {0*vdd} 42.5181n {0*vdd} 42.5381n {1*vdd} 63.9625n {1*vdd} 63.9825n {0*vdd} 66.6431n {0*vdd} 66.6631n {1*vdd})
Rc4 c4s sb4 1k
Csb4 sb4 0 {cwire}
Xmux p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23 sb0 sb1 sb2 sb3 sb4 ck mo vdm vss pmux
Cmo mo 0 {cwire}
Xdiv mo lo lo lo hi ck vdd vss div
Xpfd vss vdd ck pq INVxp67_ASAP7_75t_R
Cck ck 0 1f
.ic v(xmux.ag1)=0 v(xmux.ag1b)={vdd} v(xmux.mag1)=0 v(xmux.mag1b)={vdd} v(xmux.ag0)=0 v(xmux.ag0b)={vdd} v(xmux.mag0)=0 v(xmux.mag0b)={vdd} v(xmux.aj2)=0 v(xmux.aj2b)={vdd} v(xmux.maj2)=0 v(xmux.maj2b)={vdd} v(xmux.aj1)=0 v(xmux.aj1b)={vdd} v(xmux.maj1)=0 v(xmux.maj1b)={vdd}
.ic v(xmux.aj0)=0 v(xmux.aj0b)={vdd} v(xmux.maj0)=0 v(xmux.maj0b)={vdd} v(xmux.ep0)={1*vdd} v(xmux.ep0b)={0*vdd} v(xmux.ep1)={0*vdd} v(xmux.ep1b)={1*vdd} v(xmux.ep2)={0*vdd} v(xmux.ep2b)={1*vdd}
.ic v(xmux.ep3)={0*vdd} v(xmux.ep3b)={1*vdd} v(xmux.eg0)={1*vdd} v(xmux.eg0b)={0*vdd} v(xmux.eg1)={0*vdd} v(xmux.eg1b)={1*vdd} v(xmux.eg2)={0*vdd} v(xmux.eg2b)={1*vdd}
.ic v(xmux.eg3)={0*vdd} v(xmux.eg3b)={1*vdd} v(xmux.eg4)={0*vdd} v(xmux.eg4b)={1*vdd} v(xmux.eg5)={0*vdd} v(xmux.eg5b)={1*vdd} v(xmux.ack)=0 v(xmux.ackb)={vdd} v(xmux.bck)={vdd} v(xmux.bckb)=0 v(xmux.mx)=0 v(xmux.mxb)={vdd} v(mo)=0
.ic v(xdiv.c0)={1*vdd} v(xdiv.c0b)={0*vdd} v(xdiv.m0)={1*vdd} v(xdiv.m0b)={0*vdd} v(xdiv.c1)={0*vdd} v(xdiv.c1b)={1*vdd} v(xdiv.m1)={0*vdd} v(xdiv.m1b)={1*vdd} v(xdiv.c2)={0*vdd} v(xdiv.c2b)={1*vdd} v(xdiv.m2)={0*vdd} v(xdiv.m2b)={1*vdd} v(xdiv.c3)={0*vdd} v(xdiv.c3b)={1*vdd} v(xdiv.m3)={0*vdd} v(xdiv.m3b)={1*vdd}
.ic v(ck)=0 v(xdiv.outb)={vdd} v(xdiv.mo)=0 v(xdiv.mob)={vdd} v(xdiv.ck)=0 v(xdiv.ckb)={vdd} v(xb0.g)={vdd/2-0.03} v(xb0.a)={vdd/2+0.1} v(xb0.b)=0 v(xb0.c)={vdd} v(p0)=0 v(r0)={(vdd+vcn)/2} v(xb1.g)={vdd/2-0.03} v(xb1.a)={vdd/2+0.1} v(xb1.b)=0 v(xb1.c)={vdd} v(p1)=0 v(r1)={(vdd+vcn)/2} v(xb2.g)={vdd/2-0.03} v(xb2.a)={vdd/2+0.1} v(xb2.b)=0 v(xb2.c)={vdd} v(p2)=0 v(r2)={(vdd+vcn)/2}
.ic v(xb3.g)={vdd/2-0.03} v(xb3.a)={vdd/2+0.1} v(xb3.b)=0 v(xb3.c)={vdd} v(p3)=0 v(r3)={(vdd+vcn)/2} v(xb4.g)={vdd/2-0.03} v(xb4.a)={vdd/2+0.1} v(xb4.b)=0 v(xb4.c)={vdd} v(p4)=0 v(r4)={(vdd+vcn)/2} v(xb5.g)={vdd/2-0.03} v(xb5.a)={vdd/2+0.1} v(xb5.b)=0 v(xb5.c)={vdd} v(p5)=0 v(r5)={(vdd+vcn)/2} v(xb6.g)={vdd/2-0.03} v(xb6.a)={vdd/2+0.1} v(xb6.b)=0 v(xb6.c)={vdd} v(p6)=0 v(r6)={(vdd+vcn)/2}
.ic v(xb7.g)={vdd/2-0.03} v(xb7.a)={vdd/2+0.1} v(xb7.b)=0 v(xb7.c)={vdd} v(p7)=0 v(r7)={(vdd+vcn)/2} v(xb8.g)={vdd/2-0.03} v(xb8.a)={vdd/2+0.1} v(xb8.b)=0 v(xb8.c)={vdd} v(p8)=0 v(r8)={(vdd+vcn)/2} v(xb9.g)={vdd/2-0.03} v(xb9.a)={vdd/2+0.1} v(xb9.b)=0 v(xb9.c)={vdd} v(p9)=0 v(r9)={(vdd+vcn)/2} v(xb10.g)={vdd/2-0.03} v(xb10.a)={vdd/2+0.1} v(xb10.b)=0 v(xb10.c)={vdd} v(p10)=0 v(r10)={(vdd+vcn)/2}
.ic v(xb11.g)={vdd/2-0.03} v(xb11.a)={vdd/2+0.1} v(xb11.b)=0 v(xb11.c)={vdd} v(p11)=0 v(r11)={(vdd+vcn)/2} v(xb12.g)={vdd/2-0.03} v(xb12.a)={vdd/2+0.1} v(xb12.b)=0 v(xb12.c)={vdd} v(p12)=0 v(r12)={(vdd+vcn)/2} v(xb13.g)={vdd/2-0.03} v(xb13.a)={vdd/2+0.1} v(xb13.b)=0 v(xb13.c)={vdd} v(p13)=0 v(r13)={(vdd+vcn)/2} v(xb14.g)={vdd/2-0.03} v(xb14.a)={vdd/2+0.1} v(xb14.b)=0 v(xb14.c)={vdd} v(p14)=0 v(r14)={(vdd+vcn)/2}
.ic v(xb15.g)={vdd/2-0.03} v(xb15.a)={vdd/2+0.1} v(xb15.b)=0 v(xb15.c)={vdd} v(p15)=0 v(r15)={(vdd+vcn)/2} v(xb16.g)={vdd/2-0.03} v(xb16.a)={vdd/2+0.1} v(xb16.b)=0 v(xb16.c)={vdd} v(p16)=0 v(r16)={(vdd+vcn)/2} v(xb17.g)={vdd/2-0.03} v(xb17.a)={vdd/2+0.1} v(xb17.b)=0 v(xb17.c)={vdd} v(p17)=0 v(r17)={(vdd+vcn)/2} v(xb18.g)={vdd/2-0.03} v(xb18.a)={vdd/2+0.1} v(xb18.b)=0 v(xb18.c)={vdd} v(p18)=0 v(r18)={(vdd+vcn)/2}
.ic v(xb19.g)={vdd/2-0.03} v(xb19.a)={vdd/2+0.1} v(xb19.b)=0 v(xb19.c)={vdd} v(p19)=0 v(r19)={(vdd+vcn)/2} v(xb20.g)={vdd/2-0.03} v(xb20.a)={vdd/2+0.1} v(xb20.b)=0 v(xb20.c)={vdd} v(p20)=0 v(r20)={(vdd+vcn)/2} v(xb21.g)={vdd/2-0.03} v(xb21.a)={vdd/2+0.1} v(xb21.b)=0 v(xb21.c)={vdd} v(p21)=0 v(r21)={(vdd+vcn)/2} v(xb22.g)={vdd/2-0.03} v(xb22.a)={vdd/2+0.1} v(xb22.b)=0 v(xb22.c)={vdd} v(p22)=0 v(r22)={(vdd+vcn)/2}
.ic v(xb23.g)={vdd/2-0.03} v(xb23.a)={vdd/2+0.1} v(xb23.b)=0 v(xb23.c)={vdd} v(p23)=0 v(r23)={(vdd+vcn)/2}
.control
set num_threads=1
tran 1p 73.789n uic
let vh = vdd_v/2
let tin = 1/fin
let nj = 27
let codes = vector(nj)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 3
let codes[4] = 4
let codes[5] = 5
let codes[6] = 6
let codes[7] = 7
let codes[8] = 8
let codes[9] = 9
let codes[10] = 10
let codes[11] = 11
let codes[12] = 12
let codes[13] = 13
let codes[14] = 14
let codes[15] = 15
let codes[16] = 16
let codes[17] = 17
let codes[18] = 18
let codes[19] = 19
let codes[20] = 20
let codes[21] = 21
let codes[22] = 22
let codes[23] = 23
let codes[24] = 0
let codes[25] = 23
let codes[26] = 22
let tch = vector(nj)
let tch[0] = 0.000000e+00
let tch[1] = 2.316667e-09
let tch[2] = 4.990278e-09
let tch[3] = 7.670833e-09
let tch[4] = 1.035139e-08
let tch[5] = 1.303194e-08
let tch[6] = 1.571250e-08
let tch[7] = 1.839306e-08
let tch[8] = 2.107361e-08
let tch[9] = 2.375417e-08
let tch[10] = 2.643472e-08
let tch[11] = 2.911528e-08
let tch[12] = 3.179583e-08
let tch[13] = 3.447639e-08
let tch[14] = 3.715694e-08
let tch[15] = 3.983750e-08
let tch[16] = 4.251806e-08
let tch[17] = 4.519861e-08
let tch[18] = 4.787917e-08
let tch[19] = 5.055972e-08
let tch[20] = 5.324028e-08
let tch[21] = 5.592083e-08
let tch[22] = 5.860139e-08
let tch[23] = 6.128194e-08
let tch[24] = 6.396250e-08
let tch[25] = 6.664306e-08
let tch[26] = 6.930972e-08
* rising edges of the divider output (the mux's clk): nj+1 of them
let tck = vector(nj+1)
let k = 0
while k < nj + 1
  let tk = -1
  let kk = k + 1
  meas tran tk when v(ck)=$&vh rise=$&kk
  if tk < 0
    echo "ERROR: rising edge $&kk of the divider output not found"
    quit 1
  end
  let tck[k] = tk
  let k = k + 1
end
* the select code must change at least 0.5 ns away from every clk edge (the mux needs 150 ps
* before and 50 ps after)
let j = 1
while j < nj
  let k = 0
  while k < nj + 1
    if abs(tch[j] - tck[k]) < 0.5n
      echo "ERROR: select change $&j falls within 0.5 ns of a clk edge: the bench's schedule is off"
      quit 1
    end
    let k = k + 1
  end
  let j = j + 1
end
* divider periods: each is 8 input periods, plus or minus one step for a move (R7)
let step = tin/24
let nbad = 0
let k = 1
while k < nj + 1
  let per = tck[k] - tck[k-1]
  let dev = (per - 8*tin)/step
  echo "divider period $&k: (period - 8 T)/step = $&dev"
  if abs(dev) > 1.3
    let nbad = nbad + 1
  end
  let k = k + 1
end
* delay table: code j is taken at clk edge j (code 0 is preset) and is measured at the first
* rising edge of out 3.5 input periods after that edge
let dtab = 0*vector(24)
let seen = 0*vector(24)
let j = 0
while j < nj
  let cd = codes[j]
  if seen[cd] = 0
    let t0 = tck[j] + 3.5*tin
    let to = -1
    meas tran to when v(mo)=$&vh rise=1 td=$&t0
    let t2 = to - tin
    let ti = -1
    meas tran ti when v(p$&cd)=$&vh rise=1 td=$&t2
    if to < 0 | ti < 0
      echo "ERROR: code $&cd: edge not measured"
      quit 1
    end
    let dtab[cd] = to - ti
    let seen[cd] = 1
  end
  let j = j + 1
end
let cd = 0
while cd < 24
  if seen[cd] = 0
    echo "ERROR: code $&cd not visited"
    quit 1
  end
  let dps = dtab[cd]*1e12
  echo "code $&cd: delay = $&dps ps"
  let cd = cd + 1
end
let imx = 1
let ta = tck[0]
let tb = tck[nj]
meas tran imx avg i(Vdm) from=$&ta to=$&tb
if imx > 0
  echo "ERROR: mux supply current not measured"
  quit 1
end
let pw = -imx*vdd_v*1e6
let spread = (vecmax(dtab) - vecmin(dtab))*1e12
let dmean = mean(dtab)*1e12
echo "spread_ps = $&spread"
echo "delay_ps = $&dmean"
echo "period_errors = $&nbad"
echo "power_uw = $&pw"
.endc
.end
