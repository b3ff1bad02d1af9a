#!/bin/sh
# build.sh: the logic for d_cosim
# ivlng co-simulates the first top-level module, so -s names the bench adaptor
set -e
cd "$(dirname "$0")/.."
mkdir -p build/rtl
iverilog -g2012 -Wall -s serlume_cosim -o build/rtl/serlume_logic.vvp \
    rtl/counter.sv rtl/sequencer.sv rtl/serlume_logic_core.sv rtl/serlume_logic.sv benches/logic_cosim.sv
echo "built build/rtl/serlume_logic.vvp"
# The same logic with the settle after TX 60 counts longer, for the settle comparison only.
iverilog -g2012 -Wall -DSEQ_SETTLE_ADD=60 -s serlume_cosim -o build/rtl/serlume_logic_settle.vvp \
    rtl/counter.sv rtl/sequencer.sv rtl/serlume_logic_core.sv rtl/serlume_logic.sv benches/logic_cosim.sv
echo "built build/rtl/serlume_logic_settle.vvp"
