"""Parallel fingers of the extracted column merged into one device each."""

import argparse
import collections
import re
import sys

MOS = re.compile(r"^(sg13_(?:hv|lv)_(?:n|p)mos)$")
GEOMETRY = ("w", "l", "ad", "pd", "as", "ps")


class ExtractionError(Exception):
    """An extracted netlist that is missing, garbled or not of the form expected."""


def value(text):
    """A SPICE number with an optional scale suffix (as Magic writes them: 1.5u, 0.34p)."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise ExtractionError(f"not a number: {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    suffix = match[2].lower()
    if suffix not in scale:
        raise ExtractionError(f"unknown scale {match[2]!r} in {text!r}")
    return float(match[1]) * scale[suffix]


def read(lines):
    """The subcircuit of an extracted netlist: (header line, MOS devices, other lines)."""
    header, devices, others, inside = None, [], [], False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if header is not None:
                raise ExtractionError(f"line {number}: a second subcircuit")
            header, inside = line, True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if words[0][0] in "Xx" and len(words) > 5 and MOS.match(words[5]):
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            missing = [key for key in GEOMETRY if key not in params]
            if missing:
                raise ExtractionError(f"line {number}: {words[0]} lacks {', '.join(missing)}")
            devices.append({"nets": words[1:5], "model": words[5],
                            "geometry": {key: value(params[key]) for key in GEOMETRY},
                            "rest": {key: text for key, text in params.items() if key not in GEOMETRY}})
        else:
            others.append(line)
    if header is None or inside:
        raise ExtractionError("no complete .subckt ... .ends")
    return header, devices, others


def merge(devices):
    """Devices on the same four nets (drain and source either way round) with the same model and
    length become one device of their summed width, junctions and fingers. A device whose four
    terminals are one net carries nothing and is dropped."""
    groups = collections.OrderedDict()
    dropped = 0
    for device in devices:
        drain, gate, source, body = device["nets"]
        if drain == gate == source == body:
            dropped += 1
            continue
        geometry = dict(device["geometry"])
        if source < drain:
            drain, source = source, drain
            geometry["ad"], geometry["as"] = geometry["as"], geometry["ad"]
            geometry["pd"], geometry["ps"] = geometry["ps"], geometry["pd"]
        key = (device["model"], drain, gate, source, body, round(geometry["l"] * 1e9), tuple(sorted(device["rest"].items())))
        if key in groups:
            merged = groups[key]
            for name in ("w", "ad", "pd", "as", "ps"):
                merged["geometry"][name] += geometry[name]
            merged["fingers"] += 1
        else:
            groups[key] = {"nets": [drain, gate, source, body], "model": device["model"], "geometry": geometry,
                           "fingers": 1, "rest": device["rest"]}
    return list(groups.values()), dropped


def write(header, merged, others):
    lines = [header]
    for index, device in enumerate(merged):
        geometry = device["geometry"]
        sizes = (f"w={geometry['w'] * 1e6:.6g}u l={geometry['l'] * 1e6:.6g}u ng={device['fingers']} "
                 f"ad={geometry['ad'] * 1e12:.6g}p pd={geometry['pd'] * 1e6:.6g}u "
                 f"as={geometry['as'] * 1e12:.6g}p ps={geometry['ps'] * 1e6:.6g}u")
        rest = " ".join(f"{key}={text}" for key, text in device["rest"].items())
        lines.append(f"XM{index} {' '.join(device['nets'])} {device['model']} {sizes} {rest}".rstrip())
    lines += others + [f".ends {header.split()[1]}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="Magic's extracted netlist of the cell (signoff extract)")
    parser.add_argument("target", help="the netlist with parallel fingers merged")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            header, devices, others = read(handle.read().split("\n"))
        if not devices:
            raise ExtractionError("no MOS device in the netlist")
        merged, dropped = merge(devices)
    except (OSError, ExtractionError) as error:
        print(f"extracted: error: {args.source}: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write("* " + header.split()[1] + ", extracted by Magic, parallel fingers merged (layout/extracted.py)\n")
        handle.write(write(header, merged, others))
    print(f"extracted: {len(devices)} MOS devices -> {len(merged)} ({dropped} with all terminals on one net "
          f"dropped), {sum(1 for line in others if line.split()[0][0] in 'Cc')} capacitors kept: {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
