#!/bin/bash
# Bench `reset`: the reset test of the logic (tb/reset_tb.sv) in Icarus.
# Prints unknown_bits and checks (from the test) and cpu_s (this bench's CPU time). Exits
# non-zero when the compile or the run fails, or when the test prints no figure.
# Runs in $SIGNOFF_DIR when signoff starts it, else in build/reset.
set -u
out="${SIGNOFF_DIR:-build/reset}"
mkdir -p "$out"
SRC="rtl/sucil_sync.sv rtl/sucil_rstsync.sv rtl/sucil_snapdec.sv rtl/sucil_fcnt.sv
     rtl/sucil_loss.sv rtl/sucil_regs.sv rtl/sucil_ctrl.sv"
exec 3>&1
cpu=$( { TIMEFORMAT='%3U %3S'; time {
  if ! iverilog -g2012 -Wall -o "$out/reset.vvp" tb/reset_tb.sv $SRC >"$out/iverilog.log" 2>&1; then
    cat "$out/iverilog.log" >&3; echo 2 >"$out/rc"
  else
    vvp -n "$out/reset.vvp" >"$out/reset.log" 2>&1; echo $? >"$out/rc"
    cat "$out/reset.log" >&3
  fi; } ; } 2>&1 )
rc=$(cat "$out/rc")
echo "cpu_s = $(echo "$cpu" | awk '{printf "%.3g", $1 + $2}')"
if ! grep -q '^unknown_bits = [0-9]' "$out/reset.log" 2>/dev/null; then
  echo "reset: FAILED: the test printed no unknown_bits"; exit 1
fi
if [ "$rc" != 0 ]; then echo "reset: FAILED (exit $rc)"; exit 1; fi
exit 0
