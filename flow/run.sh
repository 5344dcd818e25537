#!/bin/bash
# Calibration FSM through OpenROAD-flow-scripts

set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow/pawgap_cal
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
corners=(slow_1p08V_125C fast_1p32V_m40C)

# Fingerprint the inputs by content: sources, scripts, tools and Liberty files
stamp() {
  (
    cd "$root" && sha256sum rtl/pawgap_cal.sv flow/config.mk flow/constraint.sdc \
      flow/make_tracks.tcl flow/fastroute.tcl flow/sta.tcl flow/run.sh
    for corner in "${corners[@]}"; do sha256sum "$lib/sg13g2_stdcell_$corner.lib"; done
    echo "FLOW_HOME=$FLOW_HOME"
    openroad -version 2>&1 | head -n 1
    yosys -V 2>&1 | head -n 1
    klayout -v 2>&1 | head -n 1
    sta -version 2>&1 | head -n 1
  ) | sha256sum | cut -d ' ' -f 1
}

case "${1:-}" in
  --stamp) stamp; exit 0 ;;
  --reuse | "") ;;
  *) echo "usage: bash flow/run.sh [--stamp | --reuse]" >&2; exit 1 ;;
esac

# Hold the lock for the whole run, so that a second caller waits and then reuses this run
mkdir -p "$root/build/flow"
exec 9> "$root/build/flow/pawgap_cal.lock"
if ! flock -n 9; then
  echo "waiting for the flow that holds build/flow/pawgap_cal.lock"
  flock 9 || { echo "error: no lock on build/flow/pawgap_cal.lock" >&2; exit 1; }
fi

# Reuse a finished run only when every input has the same content
current=$(stamp) || { echo "error: the inputs could not be read" >&2; exit 1; }
if [ "${1:-}" = "--reuse" ]; then
  if [ -f "$work/inputs.sha256" ] && [ "$(cat "$work/inputs.sha256")" = "$current" ]; then
    echo "inputs unchanged, reusing the run in $work"
    exit 0
  fi
fi

# Start from an empty folder, since the flow's make rules miss changes of the settings
rm -rf "$work"
mkdir -p "$work"

# Keep every tool to two threads, since the machine is shared
flow=(make -f "$FLOW_HOME/Makefile" -C "$work"
  FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" DESIGN_CONFIG="$root/flow/config.mk"
  PAWGAP_ROOT="$root" NUM_CORES=2)

# Synthesise, place, build the clock tree and route
echo "running the flow in $work"
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# Run the full KLayout deck of the platform on the GDS
# The global density rules are left out, because the chip's own fill meets them and
# the FSM alone, with no Activ or top-metal fill, cannot.
echo "running the full KLayout deck without the density rules"
results=$work/results/ihp-sg13g2/pawgap_cal/base
if ! klayout -b -zz -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc.lyrdb" \
    -rd densityRules=false -rd threads=2 \
    -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_maximal.lydrc" > "$work/drc.log" 2>&1; then
  tail -n 30 "$work/drc.log"
  echo "error: the KLayout deck failed, see $work/drc.log" >&2
  exit 1
fi

# Time the routed netlist at the slow and fast corners, one corner to a session
for corner in "${corners[@]}"; do
  echo "timing the routed netlist at $corner"
  mkdir -p "$work/timing/$corner"
  if ! LIB=$lib/sg13g2_stdcell_$corner.lib NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
      SDC=$root/flow/constraint.sdc REPORTS=$work/timing/$corner \
      sta -no_init -exit "$root/flow/sta.tcl" > "$work/timing/$corner/sta.log" 2>&1; then
    tail -n 30 "$work/timing/$corner/sta.log"
    echo "error: the timing run failed at $corner" >&2
    exit 1
  fi
  grep '^worst slack' "$work/timing/$corner/sta.log"
done

# Record the inputs that this run started from
echo "$current" > "$work/inputs.sha256"
echo "flow finished in $work"
