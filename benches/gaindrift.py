"""gaindrift bench: FD-to-code gain at -20 and 85 C."""

import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import chip  # noqa: E402

DECK = chip.BENCHES / "gaindrift.sp"
FD = "xa.xcol.xpix.fd"
PARTS = ["code_100mv", "a_sf", "slope_mv", "ramp_start", "cmp_edge_diff_mv", "held_diff_mv"]
FIGURES = ([f"{part}_{end}" for end in ("cold", "hot") for part in PARTS]
           + ["gain_drift_pct", "a_sf_drift_pct", "slope_drift_pct", "ramp_start_drift_pct", "cmp_drift_pct"])


def deck_text(fd):
    """gaindrift.sp after the run's header and netlist, its includes absolute and FD named as `fd`."""
    lines = DECK.read_text().split("\n")[1:]
    body = []
    for line in lines:
        if re.match(r"(?i)^\.end\s*$", line):
            continue
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if match:
            path = (DECK.parent / match[1]).resolve()
            if not path.is_file():
                raise chip.ChipError(f"{DECK.name} includes {match[1]}, which is missing")
            line = f".include {path}"
        body.append(line)
    text, count = re.subn(r"(?m)^set fd = \S+$", f"set fd = {fd}", "\n".join(body))
    if count != 1:
        raise chip.ChipError(f"{DECK.name} holds {count} lines 'set fd = NODE', not one")
    return "\n".join([f"* gaindrift: FD-to-code gain at -20 and 85 C, at {chip.env('SIGNOFF_CORNER')}",
                      f".include {chip.env('SIGNOFF_HEADER')}", f".include {chip.env('SIGNOFF_NETLIST')}",
                      text, ".end", ""])


def figures(stdout):
    """Every figure that the deck prints, as ngspice printed it; a missing, repeated or non-numeric one is a ChipError."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name} = (.*)$", stdout)
        if len(values) != 1:
            raise chip.ChipError(f"the deck printed {name} {len(values)} times, not once")
        text = values[0].strip()
        try:
            number = float(text)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise chip.ChipError(f"the deck printed no number for {name} ('{text}')")
        found[name] = text
    return found


def main():
    try:
        fd = chip.probe(FD)
        print(f"gaindrift: {chip.env('SIGNOFF_CORNER')}, FD probed as v({fd})", file=sys.stderr, flush=True)
        stdout = chip.run_text("gaindrift", deck_text(fd))
        for line in stdout.split("\n"):
            if line.startswith("gaindrift:"):
                print(line, file=sys.stderr)
        found = figures(stdout)
    except chip.ChipError as error:
        print(f"gaindrift bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
