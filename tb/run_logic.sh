#!/bin/bash
# Logic bench of the calibration FSM

set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${LOGIC_DIR:-${SIGNOFF_DIR:-$root/build/logic}}
mkdir -p "$work"

# Take the design from the arguments, the RTL by default
design=("$@")
if [ ${#design[@]} -eq 0 ]; then
  design=("$root/rtl/pawgap_cal.sv")
fi

# Compile the bench
echo "compiling tb/pawgap_cal_tb.sv with ${design[*]}"
if ! iverilog -g2012 -Wall -o "$work/pawgap_cal_tb.vvp" -s pawgap_cal_tb \
    "$root/tb/pawgap_cal_tb.sv" "${design[@]}" > "$work/compile.log" 2>&1; then
  cat "$work/compile.log"
  echo "error: the bench did not compile" >&2
  exit 1
fi

# Run it
echo "running pawgap_cal_tb"
if ! vvp -n "$work/pawgap_cal_tb.vvp" | tee "$work/pawgap_cal_tb.log"; then
  echo "error: the simulation did not finish" >&2
  exit 1
fi

# Fail when either count is missing, because a bench that stopped early must not pass
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/pawgap_cal_tb.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/pawgap_cal_tb.log")
if [ -z "$failures" ] || [ -z "$unknown" ]; then
  echo "error: the bench printed no result" >&2
  exit 1
fi
