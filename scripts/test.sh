#!/bin/bash
# Tests and sign-offs of the project, side by side

set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
logs=$root/build/logs
mkdir -p "$logs"
crossings_out=${TMPDIR:-/tmp}/pawgap-crossings-$(id -u)-$(basename "$root")

# Record the processor time of every ngspice run through a wrapper on PATH
shim=$root/build/cpu/bin
mkdir -p "$shim"
export PAWGAP_CPU_LOG=$root/build/cpu/ngspice.log
export PAWGAP_NGSPICE=$(command -v ngspice) || { echo "error: ngspice is not on PATH" >&2; exit 1; }
: > "$PAWGAP_CPU_LOG"
cp "$root/scripts/ngspice_timed" "$shim/ngspice"
chmod +x "$shim/ngspice"
export PATH=$shim:$PATH

# Start every part in the background, each with its own log
declare -A names starts
start_part() {
  local name=$1
  shift
  ( "$@" ) > "$logs/$name.log" 2>&1 &
  names[$!]=$name
  starts[$!]=$SECONDS
  echo "== started $name"
}

blocks=(npn mirror res trim slope)
start_part pawgap signoff run signoff/pawgap.toml
start_part pawgap_crossings signoff run signoff/pawgap_crossings.toml --out "$crossings_out"
for block in "${blocks[@]}"; do
  start_part "pawgap_$block" signoff run "signoff/pawgap_$block.toml"
done
start_part test-tcl make --no-print-directory test-tcl
start_part rules make --no-print-directory test-rules rules

# Report each part as it ends, with its verdict, time and log
failed=()
while [ ${#names[@]} -gt 0 ]; do
  wait -n -p pid
  status=$?
  name=${names[$pid]}
  verdict=$(grep -v '^\s*$' "$logs/$name.log" | tail -n 1)
  echo "== $name ended after $((SECONDS - starts[$pid])) s with exit $status: $verdict"
  cat "$logs/$name.log"
  [ "$status" -eq 0 ] || failed+=("$name")
  unset "names[$pid]"
done

# Write the datasheet from the sign-off tables
echo "== datasheet"
tclsh scripts/datasheet.tcl build/signoff/pawgap || failed+=(datasheet)

# Sum the processor time by configuration and bench
echo "== processor time of the ngspice runs"
tclsh scripts/cpu_times.tcl "$PAWGAP_CPU_LOG" | tee "$logs/cpu.txt" || failed+=(cpu_times)

if [ ${#failed[@]} -gt 0 ]; then
  echo "failed: ${failed[*]}"
  exit 1
fi
echo "every part passed"
