#!/usr/bin/env bash
# Synthesise xo_qualifier to sky130_fd_sc_hd and write its kit-cell SPICE netlist
set -euo pipefail

cd "$(dirname "$0")/.."
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
mkdir -p build

# Low-power, probe and power-switch cells have extra supply pins or are not logic, so mapping avoids them.
dont_use="-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe* -dont_use sky130_fd_sc_hd__macro_*"

yosys -q -l build/xo_qualifier_synth.log -p "
read_liberty -lib $liberty
read_verilog -sv rtl/xo_qualifier.sv
hierarchy -check -top xo_qualifier

# clock gate onto dlclkp
techmap -map scripts/clock_gate_map.v
hierarchy -top xo_qualifier

synth -top xo_qualifier -flatten
dfflibmap $dont_use -liberty $liberty
abc $dont_use -liberty $liberty
opt_clean -purge

# ties and output buffers
# RELEASE and RDYQ come from one flop, so each port gets its own buffer and a net of its own.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

check -assert
tee -o build/xo_qualifier_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr build/xo_qualifier_gates.v
"

python3 scripts/netlist_to_spice.py build/xo_qualifier_gates.v circuits/xo_qualifier_cells.spice
