# logic: cal_fail showed for 2 ns beside a pump still on

Seen: logic bench on the model (typed tt parameters), cases stuck_sampler_0 and _1: "cal_fail
with the pump or injection on". The check polls every 1 ns and found cal_fail high while cp_en
was still high; 2 ns later both were right. The recovery cases showed the same with locked high
and lim_en still low.

Cause: the codes and enables were registered on the falling edge of the reference clock (half a
period away from the edges they shape), but locked and cal_fail came straight from the
sequencer's rising-edge registers, half a period earlier. A system that reads cal_fail and then
the pump's state could see a failed calibration with the pump running.

Fix: locked and cal_fail pass the same falling-edge output register as the enables, so every
output of the logic changes at one instant. Rerun: both cases pass.
