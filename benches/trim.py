"""trim bench: the production trim on the array, then the 100 mV conversion in three scenes and the x8/x1 ratio."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import chip  # noqa: E402
from serlume import transfer, trim  # noqa: E402

X8 = 3

# The 39 other columns themselves are on the ramp and on every shared line (chip.array_top) in the trim
# conversions, in which every pixel takes VRD_T through VRD_PIX so that all 40 columns convert the
# trim's steps together, and in the x1 conversions at the corner. Scenes at x1: this
# column at about 100 mV with the others dark (the conversion of the locked rows), the same charge in
# every column (a flat field), and every column dark (a dark frame). They stand as one copy of 39 in
# parallel, which is the same circuit as 39 separate copies while their devices and inputs are alike;
# SERLUME_ARRAY=separate puts 39 separate copies in its place (make array-separate, about ten times the
# CPU time).
ARRAYS = {"": True, "separate": "separate"}


def main():
    form = os.environ.get("SERLUME_ARRAY", "")
    if form not in ARRAYS:
        print(f"trim bench: error: SERLUME_ARRAY={form!r} is not 'separate'", file=sys.stderr)
        return 1
    array = ARRAYS[form]
    try:
        result = trim.trim(chip.SpiceChip(array=array), trim.VRD_T, pairs=1)
        for one in result.trials:
            print(f"* trial code {one.code}: {one.mean_delta_code:.1f} codes over {(trim.DELTA2 - trim.DELTA1) * 1e3:.0f} mV, "
                  f"gain {one.gain:.1f}/V against {result.target_gain:.1f}/V, {'kept' if one.kept else 'cleared'}")
        # on the array, each from the same photodiode state: the 100 mV step at x1 with the others dark,
        # the dark frame and the flat field
        x1, = chip.conversions("conversion_100mv", result.code, [(0, chip.Q_100MV)], array=array, others=[0.0])
        dark1, = chip.conversions("dark_frame", result.code, [(0, 0.0)], array=array, others=[0.0])
        flat, = chip.conversions("flat_field", result.code, [(0, chip.Q_100MV)], array=array, others=[chip.Q_100MV])
        # the x8/x1 gain ratio at the same code with the analog top's stand-in for the other columns: the
        # 100 mV step at x1, then 12.5 mV at x8 and a dark x8 conversion in one transient, and a dark x1
        # conversion of its own, so that each gain's pair starts from the same photodiode state. With the
        # columns themselves at x8 their gain stages move the shared lines (signoff/pending,
        # array-x8-settle).
        r1, x8, dark8 = chip.conversions("ratio_x1_x8", result.code, [(0, chip.Q_100MV), (X8, chip.Q_100MV / 8), (X8, 0.0)],
                                         last_counts_only=True)
        dark_r1, = chip.conversions("ratio_dark_x1", result.code, [(0, 0.0)], last_counts_only=True)
        figures = chip.scene_figures(x1, flat, dark1)
        ratio = transfer.gain_ratio(*((one["counts"], one["dfd"]) for one in (r1, dark_r1, x8, dark8)))
    except (trim.TrimError, chip.ChipError, transfer.TransferError) as error:
        print(f"trim bench: error: {error}", file=sys.stderr)
        return 1
    code, dfd = x1["code"], x1["dfd"]
    print(f"trim_code = {result.code}")
    print(f"delta_fd_mv = {dfd * 1e3:.4g}")
    print(f"code_raw = {code}")
    print(f"code_100mv = {figures['code_100mv']:.4g}")
    print(f"cmp_clear = {int(x1['clear'] and dark1['clear'] and flat['clear'])}")
    print(f"landing_counts = {x1['landing']:.4g}")
    if x1["cleared"] is not None:
        print(f"cmp_cleared_counts = {x1['cleared']:.4g}")
    print(f"code_less_crossings = {code - x1['counts']:.4g}")
    # the flat field: this column's code for 100 mV, and its crossings' change from the conversion alone
    print(f"flat_delta_fd_mv = {flat['dfd'] * 1e3:.4g}")
    print(f"flat_code_100mv = {figures['flat_code_100mv']:.4g}")
    print(f"flat_less_alone_counts = {figures['flat_less_alone_counts']:.4g}")
    print(f"flat_code_less_crossings = {flat['code'] - flat['counts']:.4g}")
    # the dark frame: the result from the crossings against the pixel's own FD step over TX
    print(f"dark_delta_fd_mv = {dark1['dfd'] * 1e3:.4g}")
    print(f"dark_counts = {dark1['counts']:.4g}")
    print(f"dark_code = {dark1['code']}")
    print(f"dark_neg = {figures['dark_neg']}")
    print(f"dark_own_step_lsb = {figures['dark_own_step_lsb']:.4g}")
    print(f"dark_less_own_lsb = {figures['dark_less_own_lsb']:.4g}")
    print(f"delta_fd_x8_mv = {x8['dfd'] * 1e3:.4g}")
    print(f"counts_x8 = {x8['counts']:.4g}")
    print(f"hg_gain_ratio = {ratio:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
