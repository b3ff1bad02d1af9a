#!/usr/bin/env python3
"""Yosys netlist as a SPICE subcircuit of kit cells. Usage: netlist_spice.py NETLIST.json CELLS.spice OUT.spice"""
import json
import re
import sys


def subckt_pins(path):
    pins = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.I)
            if m:
                pins[m.group(1)] = m.group(2).split()
    return pins


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    src, cells, out = sys.argv[1:]
    net = json.load(open(src))
    pins = subckt_pins(cells)
    if not pins:
        sys.exit(f"no .subckt in {cells}")
    tops = [n for n, m in net["modules"].items() if m.get("attributes", {}).get("top")]
    if len(tops) != 1:
        sys.exit(f"expected one top module, found {tops}")
    top = tops[0]
    mod = net["modules"][top]

    names = {}                  # bit number -> net name
    for pname, p in mod["ports"].items():
        bits = p["bits"]
        for i, b in enumerate(bits):
            names[b] = f"{pname}_{i}" if len(bits) > 1 else pname
    for nname, n in mod["netnames"].items():
        if n.get("hide_name"):
            continue
        bits = n["bits"]
        for i, b in enumerate(bits):
            if isinstance(b, int) and b not in names:
                clean = re.sub(r"[^A-Za-z0-9_]", "_", nname)
                names[b] = f"{clean}_{i}" if len(bits) > 1 else clean

    def name(b):
        if not isinstance(b, int):
            sys.exit(f"constant net {b!r} in the netlist")
        return names.get(b, f"n{b}")

    ports = []
    for pname, p in mod["ports"].items():
        for b in p["bits"]:
            ports.append(name(b))
    lines = [f"* {top}: synthesised from rtl/ by flow/synth_counter.tcl, kit cells (generated)",
             f".subckt {top} {' '.join(ports)} VDD VSS"]
    for k, (iname, c) in enumerate(mod["cells"].items()):
        t = c["type"]
        if t not in pins:
            sys.exit(f"cell {t} ({iname}) is not in {cells}")
        conn = []
        for pin in pins[t]:
            if pin in ("VDD", "VSS"):
                conn.append(pin)
            elif pin in c["connections"]:
                bits = c["connections"][pin]
                if len(bits) != 1:
                    sys.exit(f"{iname}.{pin} is {len(bits)} bits wide")
                conn.append(name(bits[0]))
            else:
                # an output the netlist leaves open (e.g. Q_N): a net of its own
                conn.append(f"nc{k}_{pin}")
        for pin in c["connections"]:
            if pin not in pins[t]:
                sys.exit(f"{iname}: pin {pin} is not a pin of {t}")
        inst = f"X{k}"
        lines.append(f"{inst} {' '.join(conn)} {t}")
    lines.append(f".ends {top}")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"{out}: {len(mod['cells'])} cells, ports {' '.join(ports)} VDD VSS")


if __name__ == "__main__":
    main()
