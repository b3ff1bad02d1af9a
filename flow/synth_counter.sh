#!/bin/sh
# synth_counter.sh: the counter's netlist for the power bench
set -e
cd "$(dirname "$0")/.."
mkdir -p build/rtl
yosys -q -l build/rtl/synth_counter.log -c flow/synth_counter.tcl
python3 flow/netlist_spice.py build/rtl/counter_syn.json \
    "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
    build/rtl/counter_syn.spice
