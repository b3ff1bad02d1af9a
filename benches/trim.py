"""trim bench: the production trim, then the 100 mV conversion."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import chip  # noqa: E402
from serlume import transfer, trim  # noqa: E402

X8 = 3


def main():
    try:
        result = trim.trim(chip.SpiceChip(), trim.VRD_T, pairs=1)
        for one in result.trials:
            print(f"* trial code {one.code}: {one.mean_delta_code:.1f} codes over {(trim.DELTA2 - trim.DELTA1) * 1e3:.0f} mV, "
                  f"gain {one.gain:.1f}/V against {result.target_gain:.1f}/V, {'kept' if one.kept else 'cleared'}")
        # the 100 mV step at x1, then 12.5 mV at x8 and a dark x8 conversion in the same transient; a
        # dark x1 conversion of its own, so that each gain's pair starts from the same photodiode state
        x1, x8, dark8 = chip.conversions("conversion_100mv", result.code,
                                         [(0, chip.Q_100MV), (X8, chip.Q_100MV / 8), (X8, 0.0)], last_counts_only=True)
        dark1, = chip.conversions("dark_x1", result.code, [(0, 0.0)], last_counts_only=True)
        code, dfd = x1["code"], x1["dfd"]
        ratio = transfer.gain_ratio(*((one["counts"], one["dfd"]) for one in (x1, dark1, x8, dark8)))
    except (trim.TrimError, chip.ChipError, transfer.TransferError) as error:
        print(f"trim bench: error: {error}", file=sys.stderr)
        return 1
    if not 0.090 <= dfd <= 0.110:
        print(f"trim bench: error: the FD step is {dfd * 1e3:.2f} mV, outside 100 +- 10 mV", file=sys.stderr)
        return 1
    print(f"trim_code = {result.code}")
    print(f"delta_fd_mv = {dfd * 1e3:.4g}")
    print(f"code_raw = {code}")
    print(f"code_100mv = {code * 0.100 / dfd:.4g}")
    if x1["landing"] is not None:
        print(f"landing_counts = {x1['landing']:.4g}")
    if x1["cleared"] is not None:
        print(f"cmp_cleared_counts = {x1['cleared']:.4g}")
    print(f"delta_fd_x8_mv = {x8['dfd'] * 1e3:.4g}")
    print(f"counts_x8 = {x8['counts']:.4g}")
    print(f"hg_gain_ratio = {ratio:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
