#!/bin/sh
# logic_run.sh: the logic benches in Icarus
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
