#!/bin/bash
# Bench `logic`: the logic's self-checking bench (tb/logic_tb.sv) around the model of the analog
# top (model/sucil_plant.sv, typical-corner parameters), built and run with Verilator.
# Prints what the bench prints (failures, cases, cal_fail_flagged, lock_us_nN; a line
# "FAIL case: ..." for each failed check) and cpu_s (this bench's CPU time: build and run).
# Exits non-zero when the build or the run fails or the bench prints no figure; failed checks
# are figures (logic.failures), not an error of the bench.
# Runs in $SIGNOFF_DIR when signoff starts it, else in build/logic. The plant's parameters:
# tb/params_tt.txt (typical corner, typed in from the block benches' runs of the design as
# merged by tb/params_tt.py, which names each run), or the file LOGIC_PARAMS names; the bench
# prints which.
# LOGIC_JOBS: compile jobs (default 2).
set -u
out="${SIGNOFF_DIR:-build/logic}"
params="${LOGIC_PARAMS:-tb/params_tt.txt}"
echo "logic: note: plant parameters $params"
jobs="${LOGIC_JOBS:-2}"
mkdir -p "$out"
RTL="rtl/sucil_sync.sv rtl/sucil_rstsync.sv rtl/sucil_snapdec.sv rtl/sucil_fcnt.sv
     rtl/sucil_loss.sv rtl/sucil_regs.sv rtl/sucil_ctrl.sv"
for f in model/sucil_plant.sv model/sucil_regport.svh "$params" tb/logic_tb.sv $RTL; do
  if [ ! -f "$f" ]; then echo "logic: FAILED: $f is missing"; echo "cpu_s = 0"; exit 1; fi
done
exec 3>&1
cpu=$( { TIMEFORMAT='%3U %3S'; time {
  if ! verilator --binary --timing -j "$jobs" -Wno-fatal -Wno-lint -Wno-style \
       --top-module logic_tb -Mdir "$out/obj" -o vlogic \
       tb/logic_tb.sv model/sucil_plant.sv $RTL >"$out/build.log" 2>&1; then
    tail -20 "$out/build.log" >&3; echo 2 >"$out/rc"
  else
    "$out/obj/vlogic" +params="$params" >"$out/logic.log" 2>&1; echo $? >"$out/rc"
    grep -v '^- ' "$out/logic.log" >&3
  fi; } ; } 2>&1 )
rc=$(cat "$out/rc")
echo "cpu_s = $(echo "$cpu" | awk '{printf "%.3g", $1 + $2}')"
if [ "$rc" != 0 ]; then echo "logic: FAILED: build or run exit $rc ($out)"; exit 1; fi
for fig in failures cases cal_fail_flagged; do
  if ! grep -q "^$fig = [0-9]" "$out/logic.log"; then
    echo "logic: FAILED: the bench printed no $fig"; exit 1
  fi
done
exit 0
