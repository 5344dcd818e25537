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

# Run the logic bench on the routed netlist and the cell models
# Icarus cannot read the models' ifnone edge paths, so the specify blocks are left out
# and the netlist runs with zero delay.
LOGIC_DIR=$work bash "$root/tb/run_logic.sh" "$work/pawgap_cal_wrapper.sv" "$work/pawgap_cal_routed.v" \
  "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v"
