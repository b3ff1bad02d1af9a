#!/bin/sh
# logic_run.sh: compiles and runs Serlume's logic benches in Icarus (RTL, no corner bears on them).
#   logic_tb       -> failures = N        (mismatches against the reference model)
#   logic_reset_tb -> reset_unknowns = N  (output bits X or Z after RST_N)
# Exits non-zero when a compile or a simulation fails to run or prints no figure; a non-zero
# count is a figure, not a crash.
set -e
cd "$(dirname "$0")/.."
out=build/logic
mkdir -p "$out"
SRC="rtl/counter.sv rtl/sequencer.sv rtl/serlume_logic_core.sv rtl/serlume_logic.sv benches/logic_tb.sv"
for top in logic_tb logic_reset_tb; do
    iverilog -g2012 -Wall -Wno-timescale -s "$top" -o "$out/$top.vvp" $SRC
    vvp -n "$out/$top.vvp" > "$out/$top.log"
done
cat "$out/logic_tb.log" "$out/logic_reset_tb.log"
grep -q '^failures = [0-9][0-9]*$' "$out/logic_tb.log" || { echo "logic_tb printed no figure" >&2; exit 1; }
grep -q '^reset_unknowns = [0-9][0-9]*$' "$out/logic_reset_tb.log" || { echo "logic_reset_tb printed no figure" >&2; exit 1; }
