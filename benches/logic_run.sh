#!/bin/sh
# logic_run.sh: the logic benches in Icarus
set -e
cd "$(dirname "$0")/.."
NETLIST=$1
if [ -z "$NETLIST" ]; then
    out=build/logic
    prefix=
    CORE="rtl/counter.sv rtl/sequencer.sv rtl/serlume_logic_core.sv"
    FLAGS="-Wall -Wno-timescale"
else
    out=build/logic/routed
    prefix=routed_
    MODELS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    [ -f "$NETLIST" ] || { echo "logic_run.sh: no netlist $NETLIST" >&2; exit 1; }
    [ -f "$MODELS/sg13g2_stdcell.v" ] || { echo "logic_run.sh: no cell models in $MODELS" >&2; exit 1; }
    # Physical-only cells (fill, decap, antenna) compile as the kit's empty models; a netlist with
    # power pins fails here, since the models have none. Zero-delay is race-free while every flop's
    # clock passes the same number of buffers (the flow's tree: a root and eight leaves); a branch
    # of another depth would show as failures, not hide them.
    CORE="$MODELS/sg13g2_stdcell.v $MODELS/sg13g2_udp.v $NETLIST"
    FLAGS="-Wno-timescale -Wno-implicit"
    echo "logic benches on $NETLIST (kit's cell models, zero-delay)"
fi
mkdir -p "$out"
SRC="$CORE rtl/serlume_logic.sv benches/logic_tb.sv"
for top in logic_tb logic_reset_tb; do
    iverilog -g2012 $FLAGS -s "$top" -o "$out/$top.vvp" $SRC 2> "$out/$top.compile.log" || {
        cat "$out/$top.compile.log" >&2; echo "logic_run.sh: $top does not compile" >&2; exit 1; }
    [ -n "$NETLIST" ] || cat "$out/$top.compile.log" >&2
    vvp -n "$out/$top.vvp" > "$out/$top.log"
done
cat "$out/logic_tb.log" "$out/logic_reset_tb.log" |
    sed "s/^failures = /${prefix}failures = /; s/^reset_unknowns = /${prefix}reset_unknowns = /"
grep -q '^failures = [0-9][0-9]*$' "$out/logic_tb.log" || { echo "logic_tb printed no figure" >&2; exit 1; }
grep -q '^reset_unknowns = [0-9][0-9]*$' "$out/logic_reset_tb.log" || { echo "logic_reset_tb printed no figure" >&2; exit 1; }
