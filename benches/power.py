"""power bench: column, ramp generator and counter."""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import chip  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def analog_power():
    vdd, vddd = chip.corner_number("vdd"), chip.corner_number("vddd")
    control = ["save v(done) i(va) i(vd) v(neg) v(ovf) " + " ".join(f"v(code{bit})" for bit in range(10)),
               "tran 2n 6.3u",
               f"meas tran t_begin when v(start)={vddd / 2} rise=1",
               f"meas tran t_end when v(done)={vddd / 2} rise=1",
               "meas tran i_a avg i(va) from=$&t_begin to=$&t_end",
               "meas tran i_d avg i(vd) from=$&t_begin to=$&t_end",
               f"let p_w = -({vdd})*i_a - ({vddd})*i_d",
               'echo "chip: power $&p_w"']
    control[0] += " v(start)"
    control += chip.measure_conversion(1, vddd)
    params = {"trim_mode": 0, "long": 0} | dict(word.split("=") for word in chip.bits(16).split())
    lines = chip.run_deck("power_conversion", params, "\n".join(control))
    chip.parse(lines, "the power conversion")
    found = [line.split() for line in lines if line.startswith("power")]
    if not found:
        raise chip.ChipError("the power conversion printed no power")
    return float(found[0][1])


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
        analog, counter = analog_power(), counter_power()
    except chip.ChipError as error:
        print(f"power bench: error: {error}", file=sys.stderr)
        return 1
    print(f"analog_uw = {analog * 1e6:.4g}")
    print(f"counter_uw = {counter * 1e6:.4g}")
    print(f"power_mw = {(analog + counter) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
