"""colamp_ac bench: the column's read noise at x8 and the gain stage's loop stability."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import chip  # noqa: E402

X8, X2 = 3, 1

# Current injections into the loop's two nodes, one at a time (as benches/azac.sp does)
INJECTIONS = """Iinn 0 xcol.xamp.inn DC 0 AC 0
Iout 0 xcol.xamp.aout DC 0 AC 0"""

# Gain lines of x2 (BYP stays low): the units B and C on the output
TO_X2 = ["alter VSB dc = {vdd}", "alter VSBN dc = 0", "alter VSC dc = {vdd}", "alter VSCN dc = 0"]


def loop_gain(tag):
    """Control lines for one loop-gain measurement: T from the 2 x 2 admittances seen at inn and the
    output, with the amplifier's transconductance as the only non-reciprocal part."""
    return [f"* loop gain, {tag}",
            "alter Iinn acmag = 1n", "ac dec 40 100 1g", "set lga = $curplot", "alter Iinn acmag = 0",
            "alter Iout acmag = 1n", "ac dec 40 100 1g", "set lgb = $curplot", "alter Iout acmag = 0",
            "let det = {$lgb}.v(xcol.xamp.aout)*{$lga}.v(xcol.xamp.inn) - {$lga}.v(xcol.xamp.aout)*{$lgb}.v(xcol.xamp.inn)",
            "let yoo = {$lga}.v(xcol.xamp.inn)/det",
            "let yog = -{$lga}.v(xcol.xamp.aout)/det",
            "let ygo = -{$lgb}.v(xcol.xamp.inn)/det",
            "let ygg = {$lgb}.v(xcol.xamp.aout)/det",
            "let tl = (yog - ygo)*(-ygo)/(yoo*ygg - ygo*ygo)",
            "let tldb = db(tl)",
            "let tlph = cph(tl)*180/pi",
            "let dc_db = tldb[0]",
            f"meas ac f_ugf_{tag} when tldb=0 > /dev/null",
            f"meas ac ph_ugf_{tag} find tlph at=f_ugf_{tag} > /dev/null",
            f"let pm = 180 + ph_ugf_{tag}",
            f"let ugf = f_ugf_{tag}/1e6",
            f'echo "pm_{tag}_deg = $&pm"',
            f'echo "ugf_{tag}_mhz = $&ugf"',
            f'echo "loop_dc_{tag}_db = $&dc_db"']


def main():
    vdd = chip.corner_number("vdd")
    # after the deck's x8 noise run the amplifier's reset is held weakly on: amplifying. The deck's
    # own AC input (VVRD) is taken off first: only the injections may excite the loop
    control = ["alter VVRD acmag = 0"] + loop_gain("x8")
    control += [f"alter VAR dc = {vdd}"] + loop_gain("x8_reset")
    control += [line.format(vdd=vdd) for line in TO_X2] + loop_gain("x2_reset")
    control += ["alter VAR dc = $s_mm"] + loop_gain("x2")
    print(f"* colamp_ac: the noise deck at x8 with the loop gains at {chip.env('SIGNOFF_CORNER')}", file=sys.stderr)
    try:
        lines = chip.noise_run("colamp_ac", X8, extra_circuit=INJECTIONS, extra_control="\n".join(control))
        for key in ("pm_x8_deg", "pm_x8_reset_deg", "pm_x2_deg", "pm_x2_reset_deg", "read_noise_mv"):
            chip.figure(lines, key, "the colamp_ac run")
    except chip.ChipError as error:
        print(f"colamp_ac bench: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
