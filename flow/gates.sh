#!/bin/bash
# Logic bench on the routed FSM netlist

set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
netlist=$root/build/flow/pawgap_cal/results/ihp-sg13g2/pawgap_cal/base/6_final.v
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
work=$root/build/flow/gates
mkdir -p "$work"
[ -f "$netlist" ] || { echo "error: no routed netlist, run make flow first" >&2; exit 1; }

# Rename the routed module and wrap it under the RTL name
# The wrapper delays the outputs by 1 ps, which filters the zero-width steps that a
# zero-delay netlist makes between delta cycles and that the RTL never shows.
sed 's/^module pawgap_cal /module pawgap_cal_routed /' "$netlist" > "$work/pawgap_cal_routed.v"
cat > "$work/pawgap_cal_wrapper.sv" <<'VERILOG'
`timescale 1ns / 1ps

module pawgap_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ready,
  input  logic       hold,
  input  logic       comp,
  output logic [4:0] trim,
  output logic       en,
  output logic       az,
  output logic       strobe,
  output logic       done
);

  wire [8:0] routed;

  pawgap_cal_routed routed_fsm (
    .clk    (clk),
    .rst_n  (rst_n),
    .ready  (ready),
    .hold   (hold),
    .comp   (comp),
    .trim   (routed[4:0]),
    .en     (routed[5]),
    .az     (routed[6]),
    .strobe (routed[7]),
    .done   (routed[8])
  );

  assign #0.001 {done, strobe, az, en, trim} = routed;

endmodule
VERILOG

# Compile the bench with the routed netlist and the cell models
# Icarus cannot read the models' ifnone edge paths, so the specify blocks are left out
# and the netlist runs with zero delay.
echo "compiling tb/pawgap_cal_tb.sv with the routed netlist"
if ! iverilog -g2012 -o "$work/pawgap_cal_tb.vvp" -s pawgap_cal_tb "$root/tb/pawgap_cal_tb.sv" \
    "$work/pawgap_cal_wrapper.sv" "$work/pawgap_cal_routed.v" \
    "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" > "$work/compile.log" 2>&1; then
  cat "$work/compile.log"
  echo "error: the bench did not compile" >&2
  exit 1
fi

# Run it
echo "running pawgap_cal_tb on the routed netlist"
if ! vvp -n "$work/pawgap_cal_tb.vvp" | tee "$work/pawgap_cal_tb.log"; then
  echo "error: the simulation did not finish" >&2
  exit 1
fi

# Fail on any failed check or unknown output
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/pawgap_cal_tb.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/pawgap_cal_tb.log")
if [ -z "$failures" ] || [ -z "$unknown" ]; then
  echo "error: the bench printed no result" >&2
  exit 1
fi
[ "$failures" -eq 0 ] && [ "$unknown" -eq 0 ]
