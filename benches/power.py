"""power bench: column, ramp generator and counter."""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import chip  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def analog_power():
    """VDDA and VDDD power over a conversion at x1 and one at x8 after it (W, W): the 100 mV step at
    the untrimmed code, then 12.5 mV at x8."""
    x1, x8 = chip.conversions("power_conversion", 16, [(0, chip.Q_100MV), (3, chip.Q_100MV / 8)], power=True)
    return x1["power_w"], x8["power_w"]


def counter_power():
    """The counter's netlist deck, run through the corner's header; its own figure line counter_power_uw."""
    deck = (ROOT / "benches" / "logic_power.sp").read_text().split("\n")
    body = [line for line in deck[1:] if not re.match(r"(?i)^\.end\s*$", line)]
    body = [re.sub(r"(?i)^\.include\s+(\S+)", lambda m: f".include {(ROOT / 'benches' / m[1]).resolve()}", line) for line in body]
    text = "\n".join([f"* counter power at {chip.env('SIGNOFF_CORNER')}", f".include {chip.env('SIGNOFF_HEADER')}", *body, ".end"])
    stdout = chip.run_text("counter_power", text + "\n")
    match = re.search(r"(?m)^counter_power_uw\s*=\s*(\S+)", stdout)
    if not match:
        raise chip.ChipError("the counter deck printed no counter_power_uw")
    return float(match[1]) * 1e-6


def main():
    try:
        (analog, analog_x8), counter = analog_power(), counter_power()
    except chip.ChipError as error:
        print(f"power bench: error: {error}", file=sys.stderr)
        return 1
    print(f"analog_uw = {analog * 1e6:.4g}")
    print(f"counter_uw = {counter * 1e6:.4g}")
    print(f"power_mw = {(analog + counter) * 1e3:.4g}")
    print(f"analog_x8_uw = {analog_x8 * 1e6:.4g}")
    print(f"power_hg_mw = {(analog_x8 + counter) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
