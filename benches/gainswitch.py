"""gainswitch bench: the change from x1 to x8, an overload at x8 and the recovery from it."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import chip  # noqa: E402

UNTRIMMED = 16
X1, X8 = 0, 3
Q_OVERLOAD = 3.25e-15  # about 0.5 V on the drawn FD, eight times the x8 full scale

# x1 (dark); the gain pins go to x8 after its DONE; x8 dark, the first after the change; x8 dark,
# settled; the overload; x8 dark after it
PLAN = [(X1, 0.0), (X8, 0.0), (X8, 0.0), (X8, Q_OVERLOAD), (X8, 0.0)]


def main():
    print(f"* gainswitch: five conversions at {chip.env('SIGNOFF_CORNER')}, trim code {UNTRIMMED}", file=sys.stderr)
    try:
        x1, first, settled, overload, after = chip.conversions("gainswitch", UNTRIMMED, PLAN)
        for name, result in (("first", first), ("settled", settled), ("after the overload", after)):
            if result["counts"] is None:
                raise chip.ChipError(f"the x8 dark conversion {name} gave no crossing")
    except chip.ChipError as error:
        print(f"gainswitch bench: error: {error}", file=sys.stderr)
        return 1
    print(f"dark_x1_counts = {x1['counts']:.4f}" if x1["counts"] is not None else "* the x1 dark conversion gave no crossing")
    print(f"dark_x8_first_counts = {first['counts']:.4f}")
    print(f"dark_x8_settled_counts = {settled['counts']:.4f}")
    print(f"dark_x8_after_overload_counts = {after['counts']:.4f}")
    print(f"switch_shift_lsb = {abs(first['counts'] - settled['counts']):.4f}")
    print(f"recovery_shift_lsb = {abs(after['counts'] - settled['counts']):.4f}")
    print(f"overload_fd_step_mv = {overload['dfd'] * 1e3:.4g}")
    print(f"overload_code = {overload['code']}")
    print(f"overload_ovf = {int(overload['ovf'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
