#!/usr/bin/env bash
# Qualifier bench: RTL against its reference model, then the reset test of the kit-cell netlist
set -euo pipefail

work="${SIGNOFF_DIR:-build/qual}"
kit_verilog="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
gates=build/xo_qualifier_gates.v
mkdir -p "$work"

# The gate netlist comes from make qualifier, which this bench does not run.
for file in "$gates" "$kit_verilog/primitives.v" "$kit_verilog/sky130_fd_sc_hd.v"; do
    [[ -f $file ]] || { echo "qual: missing $file (run make qualifier)" >&2; exit 1; }
done

# exactly one "NAME = N" line in a log, or fail
require_figure() {
    local count
    count=$(grep -cE "^$1 = [0-9]+$" "$2" || true)
    [[ $count -eq 1 ]] || { echo "qual: $count lines of $1 in $2" >&2; exit 1; }
}

# RTL against the reference model
# With +figures a failing design still ends normally, so a non-zero exit is a broken run.
iverilog -g2012 -Wall -o "$work/tb_xo_qualifier.vvp" rtl/tb_xo_qualifier.sv rtl/xo_qualifier.sv
vvp -n "$work/tb_xo_qualifier.vvp" +figures >"$work/rtl.log" 2>&1 || { cat "$work/rtl.log"; exit 1; }
cat "$work/rtl.log"
require_figure failures "$work/rtl.log"

# reset test on the kit cells
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/tb_xo_qualifier_reset.vvp" \
    rtl/tb_xo_qualifier_reset.sv "$gates" "$kit_verilog/primitives.v" "$kit_verilog/sky130_fd_sc_hd.v"
vvp -n "$work/tb_xo_qualifier_reset.vvp" >"$work/reset.log" 2>&1 || { cat "$work/reset.log"; exit 1; }
cat "$work/reset.log"
require_figure reset_unknown "$work/reset.log"
