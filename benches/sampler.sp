* sampler bench: input offset with nominal devices and clock-to-q (transistors, schematic).
* Clock: a 1 GHz pulse (20 ps edges) through pgen's replica-path equivalent, a kit buffer (BUFx2).
* Inputs: inp/inn at 0.55 V common mode through 2 kohm each (about the ring's output impedance
*   and the tap), differential vid = inp - inn ramped in steps of 0.25 mV a clock cycle from -8 mV
*   to +8 mV (65 cycles), then back down to -8 mV (65 cycles). Each decision is read from q at 0.8
*   of its cycle. The up-ramp's first 1 and the down-ramp's first 0 bracket the offset; the offset
*   is their mean, which cancels the ramp's own lag, and its resolution is one 0.25 mV step.
* Conversion to time: the slope of the stage-1 differential output at its crossing at 3.0 GHz,
*   taken as that of a sine of 0.25 V amplitude (vdd - vctrl with vctrl = 0.45 V, the smallest
*   swing): 2 pi f A = 4.71 mV/ps. A steeper real waveform gives a smaller time offset.
* Clock-to-q: then 4 cycles at vid = +20 mV, -20 mV, +20 mV, -20 mV; from clk's rising edge (vdd/2)
*   to q's edge (vdd/2), worse of rise and fall.
* Prints: sampler_offset_mv, sampler_offset_ps, sampler_clk_q_ps, sampler_hyst_mv (up minus down
*   threshold: the ramp lag plus any memory), sampler_energy_fj (its own supply, a decision, the
*   mean over the four +-20 mV cycles) and sampler_power_uw (that at 250 MHz).
.option method=trap klu rshunt=1e9 gminsteps=0
.include spice/sampler.sp
Vdd vdd 0 {vdd}
* the sampler on its own supply (same voltage) for its power figure
Vds vds 0 {vdd}
Vss vss 0 0
Vck cks 0 pulse(0 {vdd} 0.5n 20p 20p 480p 1n)
Xbuf vss vdd cks clk BUFx2_ASAP7_75t_R
Cclk clk 0 {cwire}
Vp ps 0 pwl(0 0.546000 0.9800n 0.546000 1.0000n 0.546125 1.9800n 0.546125 2.0000n 0.546250 2.9800n 0.546250 3.0000n 0.546375 3.9800n 0.546375 4.0000n 0.546500 4.9800n 0.546500 5.0000n 0.546625 5.9800n 0.546625 6.0000n 0.546750 6.9800n 0.546750 7.0000n 0.546875 7.9800n 0.546875 8.0000n 0.547000 8.9800n 0.547000 9.0000n 0.547125 9.9800n 0.547125 10.0000n 0.547250 10.9800n 0.547250 11.0000n 0.547375 11.9800n 0.547375 12.0000n 0.547500 12.9800n 0.547500 13.0000n 0.547625 13.9800n 0.547625 14.0000n 0.547750 14.9800n 0.547750 15.0000n 0.547875 15.9800n 0.547875 16.0000n 0.548000 16.9800n 0.548000 17.0000n 0.548125 17.9800n 0.548125 18.0000n 0.548250 18.9800n 0.548250 19.0000n 0.548375 19.9800n 0.548375 20.0000n 0.548500 20.9800n 0.548500 21.0000n 0.548625 21.9800n 0.548625 22.0000n 0.548750 22.9800n 0.548750 23.0000n 0.548875 23.9800n 0.548875 24.0000n 0.549000 24.9800n 0.549000 25.0000n 0.549125 25.9800n 0.549125 26.0000n 0.549250 26.9800n 0.549250 27.0000n 0.549375 27.9800n 0.549375 28.0000n 0.549500 28.9800n 0.549500 29.0000n 0.549625 29.9800n 0.549625 30.0000n 0.549750 30.9800n 0.549750 31.0000n 0.549875 31.9800n 0.549875 32.0000n 0.550000 32.9800n 0.550000 33.0000n 0.550125 33.9800n 0.550125 34.0000n 0.550250 34.9800n 0.550250 35.0000n 0.550375 35.9800n 0.550375 36.0000n 0.550500 36.9800n 0.550500 37.0000n 0.550625 37.9800n 0.550625 38.0000n 0.550750 38.9800n 0.550750 39.0000n 0.550875 39.9800n 0.550875 40.0000n 0.551000 40.9800n 0.551000 41.0000n 0.551125 41.9800n 0.551125 42.0000n 0.551250 42.9800n 0.551250 43.0000n 0.551375 43.9800n 0.551375 44.0000n 0.551500 44.9800n 0.551500 45.0000n 0.551625 45.9800n 0.551625 46.0000n 0.551750 46.9800n 0.551750 47.0000n 0.551875 47.9800n 0.551875 48.0000n 0.552000 48.9800n 0.552000 49.0000n 0.552125 49.9800n 0.552125 50.0000n 0.552250 50.9800n 0.552250 51.0000n 0.552375 51.9800n 0.552375 52.0000n 0.552500 52.9800n 0.552500 53.0000n 0.552625 53.9800n 0.552625 54.0000n 0.552750 54.9800n 0.552750 55.0000n 0.552875 55.9800n 0.552875 56.0000n 0.553000 56.9800n 0.553000 57.0000n 0.553125 57.9800n 0.553125 58.0000n 0.553250 58.9800n 0.553250 59.0000n 0.553375 59.9800n 0.553375 60.0000n 0.553500 60.9800n 0.553500 61.0000n 0.553625 61.9800n 0.553625 62.0000n 0.553750 62.9800n 0.553750 63.0000n 0.553875 63.9800n 0.553875 64.0000n 0.554000 64.9800n 0.554000 65.0000n 0.554000 65.9800n 0.554000 66.0000n 0.553875 66.9800n 0.553875 67.0000n 0.553750 67.9800n 0.553750 68.0000n 0.553625 68.9800n 0.553625 69.0000n 0.553500 69.9800n 0.553500 70.0000n 0.553375 70.9800n 0.553375 71.0000n 0.553250 71.9800n 0.553250 72.0000n 0.553125 72.9800n 0.553125 73.0000n 0.553000 73.9800n 0.553000 74.0000n 0.552875 74.9800n 0.552875 75.0000n 0.552750 75.9800n 0.552750 76.0000n 0.552625 76.9800n 0.552625 77.0000n 0.552500 77.9800n 0.552500 78.0000n 0.552375 78.9800n 0.552375 79.0000n 0.552250 79.9800n 0.552250 80.0000n 0.552125 80.9800n 0.552125 81.0000n 0.552000 81.9800n 0.552000 82.0000n 0.551875 82.9800n 0.551875 83.0000n 0.551750 83.9800n 0.551750 84.0000n 0.551625 84.9800n 0.551625 85.0000n 0.551500 85.9800n 0.551500 86.0000n 0.551375 86.9800n 0.551375 87.0000n 0.551250 87.9800n 0.551250 88.0000n 0.551125 88.9800n 0.551125 89.0000n 0.551000 89.9800n 0.551000 90.0000n 0.550875 90.9800n 0.550875 91.0000n 0.550750 91.9800n 0.550750 92.0000n 0.550625 92.9800n 0.550625 93.0000n 0.550500 93.9800n 0.550500 94.0000n 0.550375 94.9800n 0.550375 95.0000n 0.550250 95.9800n 0.550250 96.0000n 0.550125 96.9800n 0.550125 97.0000n 0.550000 97.9800n 0.550000 98.0000n 0.549875 98.9800n 0.549875 99.0000n 0.549750 99.9800n 0.549750 100.0000n 0.549625 100.9800n 0.549625 101.0000n 0.549500 101.9800n 0.549500 102.0000n 0.549375 102.9800n 0.549375 103.0000n 0.549250 103.9800n 0.549250 104.0000n 0.549125 104.9800n 0.549125 105.0000n 0.549000 105.9800n 0.549000 106.0000n 0.548875 106.9800n 0.548875 107.0000n 0.548750 107.9800n 0.548750 108.0000n 0.548625 108.9800n 0.548625 109.0000n 0.548500 109.9800n 0.548500 110.0000n 0.548375 110.9800n 0.548375 111.0000n 0.548250 111.9800n 0.548250 112.0000n 0.548125 112.9800n 0.548125 113.0000n 0.548000 113.9800n 0.548000 114.0000n 0.547875 114.9800n 0.547875 115.0000n 0.547750 115.9800n 0.547750 116.0000n 0.547625 116.9800n 0.547625 117.0000n 0.547500 117.9800n 0.547500 118.0000n 0.547375 118.9800n 0.547375 119.0000n 0.547250 119.9800n 0.547250 120.0000n 0.547125 120.9800n 0.547125 121.0000n 0.547000 121.9800n 0.547000 122.0000n 0.546875 122.9800n 0.546875 123.0000n 0.546750 123.9800n 0.546750 124.0000n 0.546625 124.9800n 0.546625 125.0000n 0.546500 125.9800n 0.546500 126.0000n 0.546375 126.9800n 0.546375 127.0000n 0.546250 127.9800n 0.546250 128.0000n 0.546125 128.9800n 0.546125 129.0000n 0.546000 129.9800n 0.546000 130.0000n 0.560000 130.9800n 0.560000 131.0000n 0.540000 131.9800n 0.540000 132.0000n 0.560000 132.9800n 0.560000 133.0000n 0.540000)
Vn ns 0 pwl(0 0.554000 0.9800n 0.554000 1.0000n 0.553875 1.9800n 0.553875 2.0000n 0.553750 2.9800n 0.553750 3.0000n 0.553625 3.9800n 0.553625 4.0000n 0.553500 4.9800n 0.553500 5.0000n 0.553375 5.9800n 0.553375 6.0000n 0.553250 6.9800n 0.553250 7.0000n 0.553125 7.9800n 0.553125 8.0000n 0.553000 8.9800n 0.553000 9.0000n 0.552875 9.9800n 0.552875 10.0000n 0.552750 10.9800n 0.552750 11.0000n 0.552625 11.9800n 0.552625 12.0000n 0.552500 12.9800n 0.552500 13.0000n 0.552375 13.9800n 0.552375 14.0000n 0.552250 14.9800n 0.552250 15.0000n 0.552125 15.9800n 0.552125 16.0000n 0.552000 16.9800n 0.552000 17.0000n 0.551875 17.9800n 0.551875 18.0000n 0.551750 18.9800n 0.551750 19.0000n 0.551625 19.9800n 0.551625 20.0000n 0.551500 20.9800n 0.551500 21.0000n 0.551375 21.9800n 0.551375 22.0000n 0.551250 22.9800n 0.551250 23.0000n 0.551125 23.9800n 0.551125 24.0000n 0.551000 24.9800n 0.551000 25.0000n 0.550875 25.9800n 0.550875 26.0000n 0.550750 26.9800n 0.550750 27.0000n 0.550625 27.9800n 0.550625 28.0000n 0.550500 28.9800n 0.550500 29.0000n 0.550375 29.9800n 0.550375 30.0000n 0.550250 30.9800n 0.550250 31.0000n 0.550125 31.9800n 0.550125 32.0000n 0.550000 32.9800n 0.550000 33.0000n 0.549875 33.9800n 0.549875 34.0000n 0.549750 34.9800n 0.549750 35.0000n 0.549625 35.9800n 0.549625 36.0000n 0.549500 36.9800n 0.549500 37.0000n 0.549375 37.9800n 0.549375 38.0000n 0.549250 38.9800n 0.549250 39.0000n 0.549125 39.9800n 0.549125 40.0000n 0.549000 40.9800n 0.549000 41.0000n 0.548875 41.9800n 0.548875 42.0000n 0.548750 42.9800n 0.548750 43.0000n 0.548625 43.9800n 0.548625 44.0000n 0.548500 44.9800n 0.548500 45.0000n 0.548375 45.9800n 0.548375 46.0000n 0.548250 46.9800n 0.548250 47.0000n 0.548125 47.9800n 0.548125 48.0000n 0.548000 48.9800n 0.548000 49.0000n 0.547875 49.9800n 0.547875 50.0000n 0.547750 50.9800n 0.547750 51.0000n 0.547625 51.9800n 0.547625 52.0000n 0.547500 52.9800n 0.547500 53.0000n 0.547375 53.9800n 0.547375 54.0000n 0.547250 54.9800n 0.547250 55.0000n 0.547125 55.9800n 0.547125 56.0000n 0.547000 56.9800n 0.547000 57.0000n 0.546875 57.9800n 0.546875 58.0000n 0.546750 58.9800n 0.546750 59.0000n 0.546625 59.9800n 0.546625 60.0000n 0.546500 60.9800n 0.546500 61.0000n 0.546375 61.9800n 0.546375 62.0000n 0.546250 62.9800n 0.546250 63.0000n 0.546125 63.9800n 0.546125 64.0000n 0.546000 64.9800n 0.546000 65.0000n 0.546000 65.9800n 0.546000 66.0000n 0.546125 66.9800n 0.546125 67.0000n 0.546250 67.9800n 0.546250 68.0000n 0.546375 68.9800n 0.546375 69.0000n 0.546500 69.9800n 0.546500 70.0000n 0.546625 70.9800n 0.546625 71.0000n 0.546750 71.9800n 0.546750 72.0000n 0.546875 72.9800n 0.546875 73.0000n 0.547000 73.9800n 0.547000 74.0000n 0.547125 74.9800n 0.547125 75.0000n 0.547250 75.9800n 0.547250 76.0000n 0.547375 76.9800n 0.547375 77.0000n 0.547500 77.9800n 0.547500 78.0000n 0.547625 78.9800n 0.547625 79.0000n 0.547750 79.9800n 0.547750 80.0000n 0.547875 80.9800n 0.547875 81.0000n 0.548000 81.9800n 0.548000 82.0000n 0.548125 82.9800n 0.548125 83.0000n 0.548250 83.9800n 0.548250 84.0000n 0.548375 84.9800n 0.548375 85.0000n 0.548500 85.9800n 0.548500 86.0000n 0.548625 86.9800n 0.548625 87.0000n 0.548750 87.9800n 0.548750 88.0000n 0.548875 88.9800n 0.548875 89.0000n 0.549000 89.9800n 0.549000 90.0000n 0.549125 90.9800n 0.549125 91.0000n 0.549250 91.9800n 0.549250 92.0000n 0.549375 92.9800n 0.549375 93.0000n 0.549500 93.9800n 0.549500 94.0000n 0.549625 94.9800n 0.549625 95.0000n 0.549750 95.9800n 0.549750 96.0000n 0.549875 96.9800n 0.549875 97.0000n 0.550000 97.9800n 0.550000 98.0000n 0.550125 98.9800n 0.550125 99.0000n 0.550250 99.9800n 0.550250 100.0000n 0.550375 100.9800n 0.550375 101.0000n 0.550500 101.9800n 0.550500 102.0000n 0.550625 102.9800n 0.550625 103.0000n 0.550750 103.9800n 0.550750 104.0000n 0.550875 104.9800n 0.550875 105.0000n 0.551000 105.9800n 0.551000 106.0000n 0.551125 106.9800n 0.551125 107.0000n 0.551250 107.9800n 0.551250 108.0000n 0.551375 108.9800n 0.551375 109.0000n 0.551500 109.9800n 0.551500 110.0000n 0.551625 110.9800n 0.551625 111.0000n 0.551750 111.9800n 0.551750 112.0000n 0.551875 112.9800n 0.551875 113.0000n 0.552000 113.9800n 0.552000 114.0000n 0.552125 114.9800n 0.552125 115.0000n 0.552250 115.9800n 0.552250 116.0000n 0.552375 116.9800n 0.552375 117.0000n 0.552500 117.9800n 0.552500 118.0000n 0.552625 118.9800n 0.552625 119.0000n 0.552750 119.9800n 0.552750 120.0000n 0.552875 120.9800n 0.552875 121.0000n 0.553000 121.9800n 0.553000 122.0000n 0.553125 122.9800n 0.553125 123.0000n 0.553250 123.9800n 0.553250 124.0000n 0.553375 124.9800n 0.553375 125.0000n 0.553500 125.9800n 0.553500 126.0000n 0.553625 126.9800n 0.553625 127.0000n 0.553750 127.9800n 0.553750 128.0000n 0.553875 128.9800n 0.553875 129.0000n 0.554000 129.9800n 0.554000 130.0000n 0.540000 130.9800n 0.540000 131.0000n 0.560000 131.9800n 0.560000 132.0000n 0.540000 132.9800n 0.540000 133.0000n 0.560000)
Rp ps inp {2k*rscale}
Rn ns inn {2k*rscale}
Cinp inp 0 {cwire}
Cinn inn 0 {cwire}
Xdut clk inp inn q vds vss sampler
Cq q 0 {cwire}
* next stage: a kit flip-flop input of the logic
Xnx vss vdd clk q qn DFFHQNx1_ASAP7_75t_R
Cqn qn 0 {cwire}
.nodeset v(clk)=0 v(q)=0
.control
set num_threads=1
tran 1p 134.05n
let vh = v(vdd)[0]/2
let nn = 65
let dec = 0*vector(134)
let k = 0
while k lt 134
  let tk = (k + 0.8) * 1e-9
  let qk = -1
  meas tran qk find v(q) at=$&tk
  if qk lt -0.5
    echo "ERROR: q not read in cycle $&k"
    quit 1
  end
  let dec[k] = 0
  if qk gt vh
    let dec[k] = 1
  end
  let k = k + 1
end
* up-ramp: first cycle with q = 1; down-ramp: first cycle with q = 0
let kup = -1
let k = 0
while k lt nn
  if dec[k] = 1 and kup lt 0
    let kup = k
  end
  let k = k + 1
end
let kdn = -1
let k = nn
while k lt 2*nn
  if dec[k] = 0 and kdn lt 0
    let kdn = k
  end
  let k = k + 1
end
if kup le 0 or kdn le nn
  echo "ERROR: the offset is outside the ramp (kup $&kup, kdn $&kdn)"
  quit 1
end
* thresholds: midpoint between the last step before and the step at the flip
let stp = 2*0.008/(nn - 1)
let vup = -0.008 + stp*(kup - 0.5)
let vdn = 0.008 - stp*(kdn - nn - 0.5)
let off_mv = (vup + vdn)/2*1000
let hyst_mv = (vup - vdn)*1000
let off_ps = off_mv/4.71
if dec[2*nn] = 0 or dec[2*nn+1] = 1 or dec[2*nn+2] = 0 or dec[2*nn+3] = 1
  echo "ERROR: wrong decisions at +-20 mV"
  quit 1
end
let r1 = 2*nn + 2
let r2 = 2*nn + 3
let ck1 = (2*nn + 0.5) * 1e-9
let ck2 = (2*nn + 1.5) * 1e-9
let tc1 = -1
let tq1 = -1
let tc2 = -1
let tq2 = -1
meas tran tc1 when v(clk)=$&vh rise=1 from=$&ck1
meas tran tq1 when v(q)=$&vh rise=1 from=$&ck1
meas tran tc2 when v(clk)=$&vh rise=1 from=$&ck2
meas tran tq2 when v(q)=$&vh fall=1 from=$&ck2
if tc1 lt 0 or tq1 lt 0 or tc2 lt 0 or tq2 lt 0
  echo "ERROR: clock-to-q not measured"
  quit 1
end
let cq1 = (tq1 - tc1)*1e12
let cq2 = (tq2 - tc2)*1e12
let cq = cq1
if cq2 gt cq1
  let cq = cq2
end
let esam = -1
meas tran esam integ i(vds) from=130e-9 to=134e-9
if esam eq -1
  echo "ERROR: the sampler's energy not measured"
  quit 1
end
let e_fj = -esam*v(vdd)[0]*1e15/4
let p_uw = e_fj*1e-15*250e6*1e6
echo "sampler_energy_fj = $&e_fj"
echo "sampler_power_uw = $&p_uw"
echo "sampler_offset_mv = $&off_mv"
echo "sampler_offset_ps = $&off_ps"
echo "sampler_hyst_mv = $&hyst_mv"
echo "sampler_clk_q_ps = $&cq"
.endc
.end
