* inplace.inc: the injection timing blocks in place, shared by benches/inj.sp and benches/trim.sp
* (included by them; not a bench of its own). Transistors, schematic.
* What it holds, wired as spice/sucil_ana.sp wires it:
*   the three rings (spice/tro.sp) biased by repbias; vctrl from a source through 2 kohm into
*     2 pF (the loop filter's node, pump off); band code from static sources;
*   a phase buffer (phbuf) on each of the 24 phases, each buffered phase driving an inverter of
*     5+5 fins that stands for the input gates of its three next stages (the kit fabric driver
*     BUFx4 and a multiplexer input, 2+2 fins each, and phsnap's 1-fin transmission gate);
*   the reference: a source with 20 ps edges through two kit inverters on the bench's supply
*     (its driver), then the IP's own input buffer (kit INVx1, INVx2) to refi; refi carries the
*     DCDL and an inverter of 4+4 fins that stands for the PFD's reference input gates;
*   the DCDL (code d0..d4 from the deck, through 1 kohm), pgen (en and half through 1 kohm), pulse_b on
*     gb, the main ring's stage-1 injection gate; samp clocks the sampler, whose inputs are the
*     main ring's stage-1 outputs r0 (outp) and r12 (outn), and phsnap's clock input (below); the
*     sampler's q drives an inverter of 1+1 fins (the logic's input).
* Parameters the deck sets: vci (vctrl), cb0..cb3 (band bits 0/1), tdl (first reference rising
*   edge at the source, after 0.6 ns), tr (reference period), hh (pgen's half input, 0 or 1),
*   enh (1: injection enabled from 0.5 ns on).
* Nets a deck reads: r0 .. r23 (ring phases; stage 1 of the main ring is r0 - r12), gb, samp, q,
*   refi, dly (DCDL out), vctrl; it drives d0s .. d4s (code sources, full CMOS levels). The
*   reference source's first edge (tdl) must come after 0.5 ns.
* Start: an operating point with the rings balanced and the blocks on vdl unpowered; vdl rises in
*   the first 20 ps, and a kick at 100 ps starts the rings in order (below).
* supplies: vdd feeds the rings, repbias and the phase buffers; vdl, at the same voltage, feeds the
* reference path and the injection timing blocks, and rises from 0 in the first 20 ps: the
* operating point is taken with these blocks unpowered (ngspice's operating point failed at ff
* with the reference path, DCDL and pgen powered: doc/notes/injtime-op-convergence.md), and they
* power up at the start of the transient, long before the first reference edge
Vdd vdd 0 {vdd}
Vdl vdl 0 pwl(0 0 20p {vdd})
Vvc vcs 0 {vci}
Rvc vcs vctrl {2k*rscale}
Cf vctrl 0 {2p*cscale}
Vb0 b0 0 {cb0*vdd}
Vb1 b1 0 {cb1*vdd}
Vb2 b2 0 {cb2*vdd}
Vb3 b3 0 {cb3*vdd}
Xrep vctrl vbn vdd 0 repbias
Xtro r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23
+ vctrl vbn b0 b1 b2 b3 gb 0 0 vdd 0 tro
* ---- phase buffers and their next stages ----
.subckt inplace_ld a vdd vss
Nlp y a vdd vdd pmos_rvt l=20n nfin=5   $ input gates of the fabric driver and a multiplexer input (2+2 fins each) and phsnap's TG (1+1)
Nln y a vss vss nmos_rvt l=20n nfin=5
Cy y vss {cwire}
.ends inplace_ld
Xpb0 r0 bp0 vdd 0 phbuf
Xpb1 r1 bp1 vdd 0 phbuf
Xpb2 r2 bp2 vdd 0 phbuf
Xpb3 r3 bp3 vdd 0 phbuf
Xpb4 r4 bp4 vdd 0 phbuf
Xpb5 r5 bp5 vdd 0 phbuf
Xpb6 r6 bp6 vdd 0 phbuf
Xpb7 r7 bp7 vdd 0 phbuf
Xpb8 r8 bp8 vdd 0 phbuf
Xpb9 r9 bp9 vdd 0 phbuf
Xpb10 r10 bp10 vdd 0 phbuf
Xpb11 r11 bp11 vdd 0 phbuf
Xpb12 r12 bp12 vdd 0 phbuf
Xpb13 r13 bp13 vdd 0 phbuf
Xpb14 r14 bp14 vdd 0 phbuf
Xpb15 r15 bp15 vdd 0 phbuf
Xpb16 r16 bp16 vdd 0 phbuf
Xpb17 r17 bp17 vdd 0 phbuf
Xpb18 r18 bp18 vdd 0 phbuf
Xpb19 r19 bp19 vdd 0 phbuf
Xpb20 r20 bp20 vdd 0 phbuf
Xpb21 r21 bp21 vdd 0 phbuf
Xpb22 r22 bp22 vdd 0 phbuf
Xpb23 r23 bp23 vdd 0 phbuf
Xld0 bp0 vdd 0 inplace_ld
Xld1 bp1 vdd 0 inplace_ld
Xld2 bp2 vdd 0 inplace_ld
Xld3 bp3 vdd 0 inplace_ld
Xld4 bp4 vdd 0 inplace_ld
Xld5 bp5 vdd 0 inplace_ld
Xld6 bp6 vdd 0 inplace_ld
Xld7 bp7 vdd 0 inplace_ld
Xld8 bp8 vdd 0 inplace_ld
Xld9 bp9 vdd 0 inplace_ld
Xld10 bp10 vdd 0 inplace_ld
Xld11 bp11 vdd 0 inplace_ld
Xld12 bp12 vdd 0 inplace_ld
Xld13 bp13 vdd 0 inplace_ld
Xld14 bp14 vdd 0 inplace_ld
Xld15 bp15 vdd 0 inplace_ld
Xld16 bp16 vdd 0 inplace_ld
Xld17 bp17 vdd 0 inplace_ld
Xld18 bp18 vdd 0 inplace_ld
Xld19 bp19 vdd 0 inplace_ld
Xld20 bp20 vdd 0 inplace_ld
Xld21 bp21 vdd 0 inplace_ld
Xld22 bp22 vdd 0 inplace_ld
Xld23 bp23 vdd 0 inplace_ld
* phsnap on samp: its own clock buffer (as spice/phsnap.sp: ckb, ck, and ckb2 through the
* always-on transmission gate), with the clock gates of its 24 flip-flops (4 fins each on ck and
* on ckb2, half PMOS, half NMOS) lumped into one inverter of 24+24 fins on each; the flip-flops'
* data paths are left out (they cost half of this deck's time and load samp through nothing
* but these clock gates; the pgen bench carries the whole phsnap)
.subckt inplace_ck clk vdd vss
Nck1p ckb clk vdd vdd pmos_rvt l=20n nfin=4
Nck1n ckb clk vss vss nmos_rvt l=20n nfin=4
Nck2p ck ckb vdd vdd pmos_rvt l=20n nfin=8
Nck2n ck ckb vss vss nmos_rvt l=20n nfin=8
Nck3n ckb vdd ckb2 vss nmos_rvt l=20n nfin=2
Nck3p ckb vss ckb2 vdd pmos_rvt l=20n nfin=2
Ng1p g1 ck vdd vdd pmos_rvt l=20n nfin=24
Ng1n g1 ck vss vss nmos_rvt l=20n nfin=24
Ng2p g2 ckb2 vdd vdd pmos_rvt l=20n nfin=24
Ng2n g2 ckb2 vss vss nmos_rvt l=20n nfin=24
Cw1 ckb vss {cwire}
Cw2 ck vss {cwire}
Cw3 ckb2 vss {cwire}
Cw4 g1 vss {cwire}
Cw5 g2 vss {cwire}
.ends inplace_ck
Xps samp vdl 0 inplace_ck
* ---- reference: the bench's driver, then the IP's input buffer ----
Vref rs 0 pulse(0 {vdd} {tdl} 20p 20p {tr/2-20p} {tr})
Xb1 0 vdl rs ra INVx1_ASAP7_75t_R
Xb2 0 vdl ra refp INVx2_ASAP7_75t_R
Xrb1 0 vdl refp refa INVx1_ASAP7_75t_R
Xrb2 0 vdl refa refi INVx2_ASAP7_75t_R
Xldr refi vdl 0 inplace_ld
* ---- injection timing blocks ----
Rd0 d0s d0 {1k*rscale}
Rd1 d1s d1 {1k*rscale}
Rd2 d2s d2 {1k*rscale}
Rd3 d3s d3 {1k*rscale}
Rd4 d4s d4 {1k*rscale}
* en rises at 0.5 ns, so that every run starts from the same operating point
Ven ens 0 pwl(0 0 0.5n 0 0.52n {enh*vdd})
Ren ens en {1k*rscale}
Xdl refi d0 d1 d2 d3 d4 dly vdl 0 dcdl
Vhh hhs 0 {hh*vdd}
Rhh hhs hh {1k*rscale}
Xpg dly en hh gb samp vdl 0 pgen
Xsa samp r0 r12 q vdl 0 sampler
Nqp qi q vdl vdl pmos_rvt l=20n nfin=1   $ the logic's input (a flip-flop's D gate)
Nqn qi q 0 0 nmos_rvt l=20n nfin=1
* ---- wire load on every net wired here ----
Cw_vctrl vctrl 0 {cwire}
Cw_vbn vbn 0 {cwire}
Cw_r0 r0 0 {cwire}
Cw_r1 r1 0 {cwire}
Cw_r2 r2 0 {cwire}
Cw_r3 r3 0 {cwire}
Cw_r4 r4 0 {cwire}
Cw_r5 r5 0 {cwire}
Cw_r6 r6 0 {cwire}
Cw_r7 r7 0 {cwire}
Cw_r8 r8 0 {cwire}
Cw_r9 r9 0 {cwire}
Cw_r10 r10 0 {cwire}
Cw_r11 r11 0 {cwire}
Cw_r12 r12 0 {cwire}
Cw_r13 r13 0 {cwire}
Cw_r14 r14 0 {cwire}
Cw_r15 r15 0 {cwire}
Cw_r16 r16 0 {cwire}
Cw_r17 r17 0 {cwire}
Cw_r18 r18 0 {cwire}
Cw_r19 r19 0 {cwire}
Cw_r20 r20 0 {cwire}
Cw_r21 r21 0 {cwire}
Cw_r22 r22 0 {cwire}
Cw_r23 r23 0 {cwire}
Cw_bp0 bp0 0 {cwire}
Cw_bp1 bp1 0 {cwire}
Cw_bp2 bp2 0 {cwire}
Cw_bp3 bp3 0 {cwire}
Cw_bp4 bp4 0 {cwire}
Cw_bp5 bp5 0 {cwire}
Cw_bp6 bp6 0 {cwire}
Cw_bp7 bp7 0 {cwire}
Cw_bp8 bp8 0 {cwire}
Cw_bp9 bp9 0 {cwire}
Cw_bp10 bp10 0 {cwire}
Cw_bp11 bp11 0 {cwire}
Cw_bp12 bp12 0 {cwire}
Cw_bp13 bp13 0 {cwire}
Cw_bp14 bp14 0 {cwire}
Cw_bp15 bp15 0 {cwire}
Cw_bp16 bp16 0 {cwire}
Cw_bp17 bp17 0 {cwire}
Cw_bp18 bp18 0 {cwire}
Cw_bp19 bp19 0 {cwire}
Cw_bp20 bp20 0 {cwire}
Cw_bp21 bp21 0 {cwire}
Cw_bp22 bp22 0 {cwire}
Cw_bp23 bp23 0 {cwire}
Cw_ra ra 0 {cwire}
Cw_refp refp 0 {cwire}
Cw_refa refa 0 {cwire}
Cw_refi refi 0 {cwire}
Cw_d0 d0 0 {cwire}
Cw_d1 d1 0 {cwire}
Cw_d2 d2 0 {cwire}
Cw_d3 d3 0 {cwire}
Cw_d4 d4 0 {cwire}
Cw_en en 0 {cwire}
Cw_hh hh 0 {cwire}
Cw_dly dly 0 {cwire}
Cw_gb gb 0 {cwire}
Cw_samp samp 0 {cwire}
Cw_q q 0 {cwire}
Cw_qi qi 0 {cwire}
* ---- start ----
* The rings start in order from a kick: 24 current pulses of 10 ps into the phase nodes at
* 100 ps, each proportional to -sin(k pi/12) for port k (tro.sp's .ic recipe as a charge), after
* an operating point in which the rings sit balanced (with the recipe's .ic, which holds the 24
* nodes during the operating point, the operating point failed at ff).
Iks0 0 r0 pwl(0 0 100p 0 102p {-0.2e-3*sin(0*3.14159265/12)} 112p {-0.2e-3*sin(0*3.14159265/12)} 114p 0)
Iks1 0 r1 pwl(0 0 100p 0 102p {-0.2e-3*sin(1*3.14159265/12)} 112p {-0.2e-3*sin(1*3.14159265/12)} 114p 0)
Iks2 0 r2 pwl(0 0 100p 0 102p {-0.2e-3*sin(2*3.14159265/12)} 112p {-0.2e-3*sin(2*3.14159265/12)} 114p 0)
Iks3 0 r3 pwl(0 0 100p 0 102p {-0.2e-3*sin(3*3.14159265/12)} 112p {-0.2e-3*sin(3*3.14159265/12)} 114p 0)
Iks4 0 r4 pwl(0 0 100p 0 102p {-0.2e-3*sin(4*3.14159265/12)} 112p {-0.2e-3*sin(4*3.14159265/12)} 114p 0)
Iks5 0 r5 pwl(0 0 100p 0 102p {-0.2e-3*sin(5*3.14159265/12)} 112p {-0.2e-3*sin(5*3.14159265/12)} 114p 0)
Iks6 0 r6 pwl(0 0 100p 0 102p {-0.2e-3*sin(6*3.14159265/12)} 112p {-0.2e-3*sin(6*3.14159265/12)} 114p 0)
Iks7 0 r7 pwl(0 0 100p 0 102p {-0.2e-3*sin(7*3.14159265/12)} 112p {-0.2e-3*sin(7*3.14159265/12)} 114p 0)
Iks8 0 r8 pwl(0 0 100p 0 102p {-0.2e-3*sin(8*3.14159265/12)} 112p {-0.2e-3*sin(8*3.14159265/12)} 114p 0)
Iks9 0 r9 pwl(0 0 100p 0 102p {-0.2e-3*sin(9*3.14159265/12)} 112p {-0.2e-3*sin(9*3.14159265/12)} 114p 0)
Iks10 0 r10 pwl(0 0 100p 0 102p {-0.2e-3*sin(10*3.14159265/12)} 112p {-0.2e-3*sin(10*3.14159265/12)} 114p 0)
Iks11 0 r11 pwl(0 0 100p 0 102p {-0.2e-3*sin(11*3.14159265/12)} 112p {-0.2e-3*sin(11*3.14159265/12)} 114p 0)
Iks12 0 r12 pwl(0 0 100p 0 102p {-0.2e-3*sin(12*3.14159265/12)} 112p {-0.2e-3*sin(12*3.14159265/12)} 114p 0)
Iks13 0 r13 pwl(0 0 100p 0 102p {-0.2e-3*sin(13*3.14159265/12)} 112p {-0.2e-3*sin(13*3.14159265/12)} 114p 0)
Iks14 0 r14 pwl(0 0 100p 0 102p {-0.2e-3*sin(14*3.14159265/12)} 112p {-0.2e-3*sin(14*3.14159265/12)} 114p 0)
Iks15 0 r15 pwl(0 0 100p 0 102p {-0.2e-3*sin(15*3.14159265/12)} 112p {-0.2e-3*sin(15*3.14159265/12)} 114p 0)
Iks16 0 r16 pwl(0 0 100p 0 102p {-0.2e-3*sin(16*3.14159265/12)} 112p {-0.2e-3*sin(16*3.14159265/12)} 114p 0)
Iks17 0 r17 pwl(0 0 100p 0 102p {-0.2e-3*sin(17*3.14159265/12)} 112p {-0.2e-3*sin(17*3.14159265/12)} 114p 0)
Iks18 0 r18 pwl(0 0 100p 0 102p {-0.2e-3*sin(18*3.14159265/12)} 112p {-0.2e-3*sin(18*3.14159265/12)} 114p 0)
Iks19 0 r19 pwl(0 0 100p 0 102p {-0.2e-3*sin(19*3.14159265/12)} 112p {-0.2e-3*sin(19*3.14159265/12)} 114p 0)
Iks20 0 r20 pwl(0 0 100p 0 102p {-0.2e-3*sin(20*3.14159265/12)} 112p {-0.2e-3*sin(20*3.14159265/12)} 114p 0)
Iks21 0 r21 pwl(0 0 100p 0 102p {-0.2e-3*sin(21*3.14159265/12)} 112p {-0.2e-3*sin(21*3.14159265/12)} 114p 0)
Iks22 0 r22 pwl(0 0 100p 0 102p {-0.2e-3*sin(22*3.14159265/12)} 112p {-0.2e-3*sin(22*3.14159265/12)} 114p 0)
Iks23 0 r23 pwl(0 0 100p 0 102p {-0.2e-3*sin(23*3.14159265/12)} 112p {-0.2e-3*sin(23*3.14159265/12)} 114p 0)
