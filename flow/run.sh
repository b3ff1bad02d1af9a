#!/bin/sh
# run.sh: the logic through the stock OpenROAD flow
set -e
cd "$(dirname "$0")/.."
ROOT=$PWD
W=$ROOT/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
rm -rf "$W"
mkdir -p "$W"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$W" finish \
        > "$W/make.log" 2>&1; then
    tail -40 "$W/make.log" >&2
    echo "run.sh: the flow failed (build/flow/make.log)" >&2
    exit 1
fi
RES=$W/results/ihp-sg13g2/serlume_logic/base
LOGS=$W/logs/ihp-sg13g2/serlume_logic/base
RESULTS=$RES PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 \
    openroad -exit -no_init "$ROOT/flow/sta_final.tcl" > "$W/sta_final.log" 2>&1 || {
    tail -20 "$W/sta_final.log" >&2; echo "run.sh: sta_final.tcl failed" >&2; exit 1; }
python3 - "$LOGS" "$W/sta_final.log" <<'PY'
import json, os, re, sys
logs, sta = sys.argv[1:]
def load(name):
    p = os.path.join(logs, name)
    if not os.path.exists(p):
        sys.exit(f"run.sh: missing {p}")
    return json.load(open(p))
def get(d, key, where):
    if key not in d:
        sys.exit(f"run.sh: metric {key} missing from {where}")
    return d[key]
route = load("5_2_route.json")
final = load("6_report.json")
drc = get(route, "detailedroute__route__drc_errors", "5_2_route.json")
ant = get(route, "detailedroute__antenna__violating__nets", "5_2_route.json")
setup = get(final, "finish__timing__setup__ws", "6_report.json")
hold = get(final, "finish__timing__hold__ws", "6_report.json")
rep = open(os.path.join(logs, "6_report.log")).read()
unannotated = len(re.findall(r"STA-1650", rep))
if unannotated:
    sys.exit(f"run.sh: {unannotated} SPEF nets not annotated in the final report (STA-1650)")
per = {}
for line in open(sta):
    m = re.match(r"sta (\w+) setup (\S+) hold (\S+)", line)
    if m:
        per[m.group(1)] = (float(m.group(2)), float(m.group(3)))
if set(per) != {"slow", "fast"}:
    sys.exit(f"run.sh: sta_final.tcl gave corners {sorted(per)}")
for c, (s, h) in per.items():
    print(f"corner {c}: setup slack {s:.3f} ns, hold slack {h:.3f} ns (one corner loaded)")
ws = min(s for s, h in per.values()); wh = min(h for s, h in per.values())
if abs(ws - setup) > 0.025 or abs(wh - hold) > 0.025:
    sys.exit(f"run.sh: flow metrics (setup {setup}, hold {hold}) and per-corner STA "
             f"(setup {ws}, hold {wh}) disagree by more than 25 ps")
print(f"route_violations = {int(drc) + int(ant)}")
print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
PY

# the logic benches on the routed netlist
bash benches/logic_run.sh "$RES/6_final.v"
