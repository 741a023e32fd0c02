* sucil_ana: the analog top of SUCIL, every analog block of the IP joined (transistors).
* Function: the 24-phase injection-locked ring PLL. The reference enters through the IP's own
*   input buffer (two kit inverters); the buffered reference clocks the PFD and, through the
*   DCDL, the injection pulse generator, whose pulse_b drives the main ring's stage-1 injection
*   switch (gb of tro). The 24 ring phases each go through a phase buffer (phbuf) to a kit
*   fabric driver on its own supply vddf, to the phase multiplexer, and to phsnap. The
*   multiplexer's output is divided by N (div) and compared with the reference (pfd); the pump
*   (cp, a resistor-referenced current set by a 2-bit code) drives the loop filter (lpf) at
*   vctrl, which sets the rings' loads, and the replica bias (repbias) turns vctrl into the tails'
*   vbn. At start-up the preset generator (pregen) sets vctrl to one of four fractions of vdd.
*   The sampler reads the sign of the main ring's stage-1 differential output at the
*   injection pulse's centre (samp); phsnap reads the 24 buffered phases at the same instant.
* Ports (in this order):
*   ref               reference clock in (250 MHz, full CMOS), through the input buffer
*   ph0 .. ph23       the 24 phases out (fabric drivers' outputs, vddf swing); port k leads k+1
*                     by T/24
*   vctrl             control voltage (observe; the filter's node)
*   b0 .. b3          band code (binary, b0 = LSB), full CMOS
*   s0 .. s4          phase-multiplexer selection (0 .. 23, s0 = LSB), full CMOS
*   d0 .. d4          DCDL code (d0 = LSB; 31 = longest delay), full CMOS
*   n0 .. n3          divider ratio N (8 .. 12, n0 = LSB), full CMOS
*   cp_en             pump enable (high = on)
*   icp0 icp1         pump-current code (icp0 = LSB): Icp = about 21 uA x 1.47^code at tt, set by
*                     the logic from the oscillator gain it measures (design review R15)
*   inj_en            injection enable (high = pulses reach the ring)
*   lim_en            PFD limiter enable
*   pre               preset: shorts vctrl to the level pre_sel selects (high = on); the preset
*                     generator (pregen) makes the levels inside the IP, as fractions of vdd
*   pre_sel0 pre_sel1 preset level (pre_sel0 = LSB): 0 0.53 vdd (band search), 1 0.47 vdd,
*                     2 0.59 vdd, 3 0.50 vdd
*   rst_n             PFD reset, active low
*   pfd_trip          the PFD limiter's trip (full CMOS, high from a trip until rst_n is pulsed)
*   kreq1 kreq2       kick requests for auxiliary rings 1 and 2 (the logic's kick_req[0] and
*                     kick_req[1], reference clock domain): kicksync holds each ring's kick while
*                     its request is high and releases it at a main-ring phase (R14)
*   samp_half         pgen's half-step option (high: samp half a DCDL step later, for round-to-
*                     nearest decisions, design review R5), full CMOS, static
*   q                 sampler decision (high: main ring stage 1 outp above outn at samp)
*   q0 .. q23         phsnap: which buffered phases are high at samp
*   fcnt_en fcnt_q    band-search counter enable and its /4 output
*   vdd vddf vss      IP supply, fabric drivers' supply, ground
* Internal nets a bench probes (as v(X.net)): refi (buffered reference), dly (DCDL out),
*   gb (pulse_b), samp, fb (divider out), muxo, up, dn, vbn, vpre (preset level), r0 .. r23
*   (ring phases), bp0 .. bp23 (buffered phases), kick1 kick2 (kicksync's outputs, the tro's kicks).
* Start state with the kick requests low: kicksync's latches hold 'no kick' by the .ic recipe in
*   spice/kicksync.sp's header (on X.xks.m1_1 ... and the nets kick1 kick2 of this level).
* Budget (architecture, 3.0 GHz, tt): total 6.1 mW from vdd against the 12 mW limit; the fabric
*   drivers draw from vddf and are not counted.
.subckt sucil_ana ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 vctrl b0 b1 b2 b3 s0 s1 s2 s3 s4 d0 d1 d2 d3 d4 n0 n1 n2 n3
+ cp_en icp0 icp1 inj_en lim_en pre pre_sel0 pre_sel1 rst_n pfd_trip kreq1 kreq2 samp_half q q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 fcnt_en fcnt_q vdd vddf vss
* ---- reference input buffer: kit inverters (a gate is just that) ----
Xrb1 vss vdd ref refa INVx1_ASAP7_75t_R     $ x1: the pin's load stays one small gate
Xrb2 vss vdd refa refi INVx2_ASAP7_75t_R    $ x2: drives the PFD and the DCDL inputs with sharp edges
* ---- oscillator: three coupled 4-stage rings, bands, injection switch ----
Xtro r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 vctrl vbn b0 b1 b2 b3 gb kick1 kick2 vdd vss tro
Xrep vctrl vbn vdd vss repbias
* ---- kick retimer: the requests hold the aux rings' kicks; each release is clocked by a buffered
* main-ring phase, bp21 (main ring stage 4 outn, T/8 before ph0) for kick1 and bp0 (stage 1 outp)
* for kick2; it takes all 24 buffered phases so that each phase buffer carries the same load ----
Xks bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bp17 bp18 bp19 bp20 bp21 bp22 bp23 kreq1 kreq2 kick1 kick2 vdd vss kicksync
* ---- phase buffers (phbuf: vdd-to-vctrl swing to full CMOS) and fabric drivers ----
* Each phbuf drives one kit fabric driver (BUFx4, the fabric's own clock driver, on vddf so that
* its power is not the IP's), one multiplexer input and one phsnap input. Port ph<k> is the
* driver's output; the fabric's load (10 fF) is at the level above.
Xpb0 r0 bp0 vdd vss phbuf
Xpb1 r1 bp1 vdd vss phbuf
Xpb2 r2 bp2 vdd vss phbuf
Xpb3 r3 bp3 vdd vss phbuf
Xpb4 r4 bp4 vdd vss phbuf
Xpb5 r5 bp5 vdd vss phbuf
Xpb6 r6 bp6 vdd vss phbuf
Xpb7 r7 bp7 vdd vss phbuf
Xpb8 r8 bp8 vdd vss phbuf
Xpb9 r9 bp9 vdd vss phbuf
Xpb10 r10 bp10 vdd vss phbuf
Xpb11 r11 bp11 vdd vss phbuf
Xpb12 r12 bp12 vdd vss phbuf
Xpb13 r13 bp13 vdd vss phbuf
Xpb14 r14 bp14 vdd vss phbuf
Xpb15 r15 bp15 vdd vss phbuf
Xpb16 r16 bp16 vdd vss phbuf
Xpb17 r17 bp17 vdd vss phbuf
Xpb18 r18 bp18 vdd vss phbuf
Xpb19 r19 bp19 vdd vss phbuf
Xpb20 r20 bp20 vdd vss phbuf
Xpb21 r21 bp21 vdd vss phbuf
Xpb22 r22 bp22 vdd vss phbuf
Xpb23 r23 bp23 vdd vss phbuf
Xfd0 vss vddf bp0 ph0 BUFx4_ASAP7_75t_R
Xfd1 vss vddf bp1 ph1 BUFx4_ASAP7_75t_R
Xfd2 vss vddf bp2 ph2 BUFx4_ASAP7_75t_R
Xfd3 vss vddf bp3 ph3 BUFx4_ASAP7_75t_R
Xfd4 vss vddf bp4 ph4 BUFx4_ASAP7_75t_R
Xfd5 vss vddf bp5 ph5 BUFx4_ASAP7_75t_R
Xfd6 vss vddf bp6 ph6 BUFx4_ASAP7_75t_R
Xfd7 vss vddf bp7 ph7 BUFx4_ASAP7_75t_R
Xfd8 vss vddf bp8 ph8 BUFx4_ASAP7_75t_R
Xfd9 vss vddf bp9 ph9 BUFx4_ASAP7_75t_R
Xfd10 vss vddf bp10 ph10 BUFx4_ASAP7_75t_R
Xfd11 vss vddf bp11 ph11 BUFx4_ASAP7_75t_R
Xfd12 vss vddf bp12 ph12 BUFx4_ASAP7_75t_R
Xfd13 vss vddf bp13 ph13 BUFx4_ASAP7_75t_R
Xfd14 vss vddf bp14 ph14 BUFx4_ASAP7_75t_R
Xfd15 vss vddf bp15 ph15 BUFx4_ASAP7_75t_R
Xfd16 vss vddf bp16 ph16 BUFx4_ASAP7_75t_R
Xfd17 vss vddf bp17 ph17 BUFx4_ASAP7_75t_R
Xfd18 vss vddf bp18 ph18 BUFx4_ASAP7_75t_R
Xfd19 vss vddf bp19 ph19 BUFx4_ASAP7_75t_R
Xfd20 vss vddf bp20 ph20 BUFx4_ASAP7_75t_R
Xfd21 vss vddf bp21 ph21 BUFx4_ASAP7_75t_R
Xfd22 vss vddf bp22 ph22 BUFx4_ASAP7_75t_R
Xfd23 vss vddf bp23 ph23 BUFx4_ASAP7_75t_R
* ---- frequency-tracking loop: the multiplexer's select register is retimed on fb ----
Xmux bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bp17 bp18 bp19 bp20 bp21 bp22 bp23 s0 s1 s2 s3 s4 fb muxo vdd vss pmux
Xdiv muxo n0 n1 n2 n3 fb vdd vss div
Xpfd refi fb rst_n lim_en up dn pfd_trip vdd vss pfd
Xcp up dn cp_en icp0 icp1 vctrl vdd vss cp
Xpre pre pre_sel0 pre_sel1 vpre pre_lpf vdd vss pregen
Xlpf vctrl pre_lpf vpre vss lpf
* ---- injection timing ----
Xdl refi d0 d1 d2 d3 d4 dly vdd vss dcdl
Xpg dly inj_en samp_half gb samp vdd vss pgen
Xsa samp r0 r12 q vdd vss sampler
Xps bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bp17 bp18 bp19 bp20 bp21 bp22 bp23 samp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 vdd vss phsnap
Xfc bp0 fcnt_en fcnt_q vdd vss fcnt
* ---- wire load on every net this level wires (ports get theirs at the level above) ----
Cw_refa refa vss {cwire}
Cw_refi refi vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_gb gb vss {cwire}
Cw_samp samp vss {cwire}
Cw_dly dly vss {cwire}
Cw_muxo muxo vss {cwire}
Cw_fb fb vss {cwire}
Cw_up up vss {cwire}
Cw_dn dn vss {cwire}
Cw_vpre vpre vss {cwire}
Cw_pre_lpf pre_lpf vss {cwire}
Cw_kick1 kick1 vss {cwire}
Cw_kick2 kick2 vss {cwire}
Cw_r0 r0 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_r5 r5 vss {cwire}
Cw_r6 r6 vss {cwire}
Cw_r7 r7 vss {cwire}
Cw_r8 r8 vss {cwire}
Cw_r9 r9 vss {cwire}
Cw_r10 r10 vss {cwire}
Cw_r11 r11 vss {cwire}
Cw_r12 r12 vss {cwire}
Cw_r13 r13 vss {cwire}
Cw_r14 r14 vss {cwire}
Cw_r15 r15 vss {cwire}
Cw_r16 r16 vss {cwire}
Cw_r17 r17 vss {cwire}
Cw_r18 r18 vss {cwire}
Cw_r19 r19 vss {cwire}
Cw_r20 r20 vss {cwire}
Cw_r21 r21 vss {cwire}
Cw_r22 r22 vss {cwire}
Cw_r23 r23 vss {cwire}
Cw_bp0 bp0 vss {cwire}
Cw_bp1 bp1 vss {cwire}
Cw_bp2 bp2 vss {cwire}
Cw_bp3 bp3 vss {cwire}
Cw_bp4 bp4 vss {cwire}
Cw_bp5 bp5 vss {cwire}
Cw_bp6 bp6 vss {cwire}
Cw_bp7 bp7 vss {cwire}
Cw_bp8 bp8 vss {cwire}
Cw_bp9 bp9 vss {cwire}
Cw_bp10 bp10 vss {cwire}
Cw_bp11 bp11 vss {cwire}
Cw_bp12 bp12 vss {cwire}
Cw_bp13 bp13 vss {cwire}
Cw_bp14 bp14 vss {cwire}
Cw_bp15 bp15 vss {cwire}
Cw_bp16 bp16 vss {cwire}
Cw_bp17 bp17 vss {cwire}
Cw_bp18 bp18 vss {cwire}
Cw_bp19 bp19 vss {cwire}
Cw_bp20 bp20 vss {cwire}
Cw_bp21 bp21 vss {cwire}
Cw_bp22 bp22 vss {cwire}
Cw_bp23 bp23 vss {cwire}
.ends sucil_ana
