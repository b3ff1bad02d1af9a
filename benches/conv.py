"""conv bench: one transistor conversion of the chain."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import chip  # noqa: E402

UNTRIMMED = 16


def main():
    print(f"* conv: one conversion at {chip.env('SIGNOFF_CORNER')}, trim code {UNTRIMMED}", file=sys.stderr)
    try:
        code, dfd = chip.step_conversion("conversion", UNTRIMMED)
    except chip.ChipError as error:
        print(f"conv bench: error: {error}", file=sys.stderr)
        return 1
    print(f"conv_code = {code}")
    print(f"conv_delta_fd_mv = {dfd * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
