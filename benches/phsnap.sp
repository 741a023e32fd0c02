* phsnap bench: 24 phases at 3.0 GHz with a known placement, sampled at the clock's edges
* (transistors, schematic; phsnap's own transmission-gate flip-flops).
* Phases: phase i = 3.0 GHz square wave, 15 ps edges, delayed by i x T/24 (T = 333.3 ps; phases
*   12..23 are written as the complements of 0..11, so that half start high), each
*   through 300 ohm (real source impedance) into its input: the buffered phases in port order.
* Clock: four rising edges through a kit buffer (BUFx2), at 1 ns steps plus k x T/96, so the
*   edges fall at four placements a quarter phase step apart.
* Check: the four words (24 bits each, read 0.4 ns after each edge) must all equal the stimulus
*   sampled at t_ck + ta, where t_ck is the measured crossing of phsnap's internal clock (xdut.ck)
*   at vdd/2 and ta, the flops' own aperture (the same for all 24 flops), is scanned from -25 to
*   +35 ps in 0.5 ps steps. A stuck, swapped or shifted bit fails at every ta. The four edges a
*   quarter phase step apart bound ta to about a quarter step.
* Prints: phsnap_words (4), phsnap_bit_errors (fewest wrong bits over ta; must be 0),
*   phsnap_aperture_ps (middle of the ta window with no wrong bit), phsnap_aperture_window_ps
*   (its width), phsnap_clk_delay_ps (clk port to the internal clock).
.option method=trap klu rshunt=1e9
.include spice/phsnap.sp
Vdd vdd 0 {vdd}
Vss vss 0 0
Vph0 s0 0 pulse(0 {vdd} 200p 15p 15p 151.667p 333.333p)
Rph0 s0 in0 {300*rscale}
Cph0 in0 0 {cwire}
Vph1 s1 0 pulse(0 {vdd} 213.889p 15p 15p 151.667p 333.333p)
Rph1 s1 in1 {300*rscale}
Cph1 in1 0 {cwire}
Vph2 s2 0 pulse(0 {vdd} 227.778p 15p 15p 151.667p 333.333p)
Rph2 s2 in2 {300*rscale}
Cph2 in2 0 {cwire}
Vph3 s3 0 pulse(0 {vdd} 241.667p 15p 15p 151.667p 333.333p)
Rph3 s3 in3 {300*rscale}
Cph3 in3 0 {cwire}
Vph4 s4 0 pulse(0 {vdd} 255.556p 15p 15p 151.667p 333.333p)
Rph4 s4 in4 {300*rscale}
Cph4 in4 0 {cwire}
Vph5 s5 0 pulse(0 {vdd} 269.444p 15p 15p 151.667p 333.333p)
Rph5 s5 in5 {300*rscale}
Cph5 in5 0 {cwire}
Vph6 s6 0 pulse(0 {vdd} 283.333p 15p 15p 151.667p 333.333p)
Rph6 s6 in6 {300*rscale}
Cph6 in6 0 {cwire}
Vph7 s7 0 pulse(0 {vdd} 297.222p 15p 15p 151.667p 333.333p)
Rph7 s7 in7 {300*rscale}
Cph7 in7 0 {cwire}
Vph8 s8 0 pulse(0 {vdd} 311.111p 15p 15p 151.667p 333.333p)
Rph8 s8 in8 {300*rscale}
Cph8 in8 0 {cwire}
Vph9 s9 0 pulse(0 {vdd} 325p 15p 15p 151.667p 333.333p)
Rph9 s9 in9 {300*rscale}
Cph9 in9 0 {cwire}
Vph10 s10 0 pulse(0 {vdd} 338.889p 15p 15p 151.667p 333.333p)
Rph10 s10 in10 {300*rscale}
Cph10 in10 0 {cwire}
Vph11 s11 0 pulse(0 {vdd} 352.778p 15p 15p 151.667p 333.333p)
Rph11 s11 in11 {300*rscale}
Cph11 in11 0 {cwire}
Vph12 s12 0 pulse({vdd} 0 200p 15p 15p 151.667p 333.333p)
Rph12 s12 in12 {300*rscale}
Cph12 in12 0 {cwire}
Vph13 s13 0 pulse({vdd} 0 213.889p 15p 15p 151.667p 333.333p)
Rph13 s13 in13 {300*rscale}
Cph13 in13 0 {cwire}
Vph14 s14 0 pulse({vdd} 0 227.778p 15p 15p 151.667p 333.333p)
Rph14 s14 in14 {300*rscale}
Cph14 in14 0 {cwire}
Vph15 s15 0 pulse({vdd} 0 241.667p 15p 15p 151.667p 333.333p)
Rph15 s15 in15 {300*rscale}
Cph15 in15 0 {cwire}
Vph16 s16 0 pulse({vdd} 0 255.556p 15p 15p 151.667p 333.333p)
Rph16 s16 in16 {300*rscale}
Cph16 in16 0 {cwire}
Vph17 s17 0 pulse({vdd} 0 269.444p 15p 15p 151.667p 333.333p)
Rph17 s17 in17 {300*rscale}
Cph17 in17 0 {cwire}
Vph18 s18 0 pulse({vdd} 0 283.333p 15p 15p 151.667p 333.333p)
Rph18 s18 in18 {300*rscale}
Cph18 in18 0 {cwire}
Vph19 s19 0 pulse({vdd} 0 297.222p 15p 15p 151.667p 333.333p)
Rph19 s19 in19 {300*rscale}
Cph19 in19 0 {cwire}
Vph20 s20 0 pulse({vdd} 0 311.111p 15p 15p 151.667p 333.333p)
Rph20 s20 in20 {300*rscale}
Cph20 in20 0 {cwire}
Vph21 s21 0 pulse({vdd} 0 325p 15p 15p 151.667p 333.333p)
Rph21 s21 in21 {300*rscale}
Cph21 in21 0 {cwire}
Vph22 s22 0 pulse({vdd} 0 338.889p 15p 15p 151.667p 333.333p)
Rph22 s22 in22 {300*rscale}
Cph22 in22 0 {cwire}
Vph23 s23 0 pulse({vdd} 0 352.778p 15p 15p 151.667p 333.333p)
Rph23 s23 in23 {300*rscale}
Cph23 in23 0 {cwire}
Vck cks 0 pwl(0 0 1.00000n 0 1.02000n {vdd} 1.50000n {vdd} 1.52000n 0 2.00347n 0 2.02347n {vdd} 2.50347n {vdd} 2.52347n 0 3.00694n 0 3.02694n {vdd} 3.50694n {vdd} 3.52694n 0 4.01042n 0 4.03042n {vdd} 4.51042n {vdd} 4.53042n 0)
Xcb vss vdd cks clk BUFx2_ASAP7_75t_R
Cclk clk 0 {cwire}
Xdut in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23 clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 vdd vss phsnap
Cq0 q0 0 {cwire}
Cq1 q1 0 {cwire}
Cq2 q2 0 {cwire}
Cq3 q3 0 {cwire}
Cq4 q4 0 {cwire}
Cq5 q5 0 {cwire}
Cq6 q6 0 {cwire}
Cq7 q7 0 {cwire}
Cq8 q8 0 {cwire}
Cq9 q9 0 {cwire}
Cq10 q10 0 {cwire}
Cq11 q11 0 {cwire}
Cq12 q12 0 {cwire}
Cq13 q13 0 {cwire}
Cq14 q14 0 {cwire}
Cq15 q15 0 {cwire}
Cq16 q16 0 {cwire}
Cq17 q17 0 {cwire}
Cq18 q18 0 {cwire}
Cq19 q19 0 {cwire}
Cq20 q20 0 {cwire}
Cq21 q21 0 {cwire}
Cq22 q22 0 {cwire}
Cq23 q23 0 {cwire}
* start from initial conditions (uic): an operating point of the 24 latched flip-flops is slow or
* fails, as for the divider's latches. The clock buffer starts at its state for clk low; the
* flip-flops' inner nodes settle before the first clock edge at 1 ns, and the clock edges are
* read from 0.5 ns on, past the start.
.ic v(xdut.ck)=0 v(xdut.ckb)={vdd} v(xdut.ckb2)={vdd}
.control
set num_threads=1
tran 1p 5n uic
let vh = v(vdd)[0]/2
let tper = 3.33333e-10
* read the four clock instants and the 4 x 24 sampled bits
let tcks = 0*vector(4)
let qs = 0*vector(96)
let cdel = 0
let k = 0
while k lt 4
  let r = k + 1
  let tck = -1
  let tcp = -1
  meas tran tck when v(xdut.ck)=$&vh rise=$&r td=0.5n
  meas tran tcp when v(clk)=$&vh rise=$&r td=0.5n
  if tck lt 0 or tcp lt 0
    echo "ERROR: clock edge $&r not found"
    quit 1
  end
  let tcks[k] = tck
  let cdel = (tck - tcp)*1e12
  let tq = tck + 0.4e-9
  let i = 0
  while i lt 24
    let qv = -1
    meas tran qv find v(q$&i) at=$&tq
    if qv lt -0.5
      echo "ERROR: q$&i not read at edge $&r"
      quit 1
    end
    let j = k*24 + i
    if qv gt vh
      let qs[j] = 1
    end
    let i = i + 1
  end
  let k = k + 1
end
* the flops sample at t_ck + ta (ta: the flop's own aperture, the same for all 24); scan ta
* and count wrong bits against the stimulus at that instant
let best = 96
let talo = 1
let tahi = -1
let n = 0
while n le 120
  let ta = -25e-12 + n*0.5e-12
  let errs = 0
  let k = 0
  while k lt 4
    let i = 0
    while i lt 24
      let x = tcks[k] + ta - 200e-12 - i*tper/24 - 7.5e-12
      let x = x - floor(x/tper)*tper
      let expv = 0
      if x lt tper/2
        let expv = 1
      end
      let j = k*24 + i
      if qs[j] ne expv
        let errs = errs + 1
      end
      let i = i + 1
    end
    let k = k + 1
  end
  if errs lt best
    let best = errs
  end
  if errs = 0
    if ta lt talo
      let talo = ta
    end
    if ta gt tahi
      let tahi = ta
    end
  end
  let n = n + 1
end
if best gt 0
  echo "ERROR: no single sampling instant explains the four words ($&best wrong bits at best)"
end
let ap_ps = (talo + tahi)/2*1e12
let apw_ps = (tahi - talo)*1e12
echo "phsnap_words = 4"
echo "phsnap_bit_errors = $&best"
echo "phsnap_aperture_ps = $&ap_ps"
echo "phsnap_aperture_window_ps = $&apw_ps"
echo "phsnap_clk_delay_ps = $&cdel"
.endc
.end
