#!/bin/bash
# Routed FSM netlist in place of the RTL

set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow=$root/build/flow/pawgap_cal
netlist=$flow/results/ihp-sg13g2/pawgap_cal/base/6_final.v
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
usage="usage: bash flow/gates.sh [logic | cosim FOLDER]"

mode=${1:-logic}
case "$mode" in
  logic) [ $# -le 1 ] || { echo "$usage" >&2; exit 1; }; work=$root/build/flow/gates ;;
  cosim) [ $# -eq 2 ] || { echo "$usage" >&2; exit 1; }; work=$2 ;;
  *) echo "$usage" >&2; exit 1 ;;
esac
mkdir -p "$work" || exit 1
work=$(cd "$work" && pwd)

# Copy the routed netlist under a shared lock, so that no new flow empties the folder meanwhile
mkdir -p "$root/build/flow"
exec 9> "$root/build/flow/pawgap_cal.lock"
flock -s 9 || { echo "error: no lock on build/flow/pawgap_cal.lock" >&2; exit 1; }
[ -f "$netlist" ] || { echo "error: no routed netlist $netlist, run make flow first" >&2; exit 1; }
stamp=$(bash "$root/flow/run.sh" --stamp) || { echo "error: the flow's inputs could not be read" >&2; exit 1; }
if [ ! -f "$flow/inputs.sha256" ] || [ "$(cat "$flow/inputs.sha256")" != "$stamp" ]; then
  echo "error: the routed netlist does not match the current RTL and flow files, run make flow" >&2
  exit 1
fi

# Rename the routed module, so that the wrapper can take the RTL name
sed 's/^module pawgap_cal /module pawgap_cal_routed /' "$netlist" > "$work/pawgap_cal_routed.v" || exit 1
exec 9>&-
if [ "$(grep -c '^module pawgap_cal_routed ' "$work/pawgap_cal_routed.v")" != 1 ]; then
  echo "error: $netlist holds no single module pawgap_cal" >&2
  exit 1
fi
echo "copied the routed netlist to $work/pawgap_cal_routed.v"

# Wrap the routed module under the RTL name and ports
# The wrapper delays the outputs by 1 ps, which filters the zero-width steps that a
# zero-delay netlist makes between delta cycles and that the RTL never shows.
cat > "$work/pawgap_cal_wrapper.sv" <<'VERILOG'
`timescale 1ns / 1ps

module pawgap_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ready,
  input  logic       hold,
  input  logic       comp,
  input  logic [5:0] fuse,
  output logic [4:0] trim,
  output logic [5:0] slope,
  output logic       en,
  output logic       az,
  output logic       strobe,
  output logic       done
);

  wire [14:0] routed;

  pawgap_cal_routed routed_fsm (
    .clk    (clk),
    .rst_n  (rst_n),
    .ready  (ready),
    .hold   (hold),
    .comp   (comp),
    .fuse   (fuse),
    .trim   (routed[4:0]),
    .en     (routed[5]),
    .az     (routed[6]),
    .strobe (routed[7]),
    .done   (routed[8]),
    .slope  (routed[14:9])
  );

  assign #0.001 {slope, done, strobe, az, en, trim} = routed;

endmodule
VERILOG

# Icarus cannot read the models' ifnone edge paths, so the specify blocks are left out
# and the netlist runs with zero delay.
design=("$work/pawgap_cal_wrapper.sv" "$work/pawgap_cal_routed.v"
  "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v")

case "$mode" in
  logic)
    # Run the logic bench on the routed netlist and the cell models
    LOGIC_DIR=$work bash "$root/tb/run_logic.sh" "${design[@]}"
    ;;
  cosim)
    # Build the routed netlist for d_cosim behind the RTL's own cosim wrapper
    echo "compiling $work/pawgap_cal_gates.vvp"
    rm -f "$work/pawgap_cal_gates.vvp"
    if ! iverilog -g2012 -o "$work/pawgap_cal_gates.vvp" -s pawgap_cal_cosim \
        "$root/rtl/pawgap_cal_cosim.sv" "${design[@]}" > "$work/compile.log" 2>&1; then
      cat "$work/compile.log" >&2
      echo "error: the routed netlist did not compile, see $work/compile.log" >&2
      exit 1
    fi
    ;;
esac
