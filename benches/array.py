"""array bench: the 100 mV conversion with the other columns on the ramp."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import chip  # noqa: E402

# Trim codes that the shipped trim lands on at each process's test condition: the trim bench gives 18
# or 19 at tt, 27 at ss and 10 or 11 at ff between runs of this circuit (a trial near a half step). A
# code more or less moves the ramp's slope by 1.3%, and so a landing of about 30 counts by 0.4 count.
TRIM_CODES = {"tt": 19, "ss": 27, "ff": 10}

# SERLUME_ARRAY=separate puts 39 separate columns on the lines in place of the 39 in parallel, at ten
# times the CPU time (make array-separate), to show that the two agree.
ARRAY = {"": True, "separate": "separate"}


def main():
    process = chip.env("SIGNOFF_PROCESS")
    form = os.environ.get("SERLUME_ARRAY", "")
    if process not in TRIM_CODES or form not in ARRAY:
        print(f"array bench: error: no trim code for process {process!r}, or SERLUME_ARRAY={form!r} is not "
              f"'separate'", file=sys.stderr)
        return 1
    code = TRIM_CODES[process]
    print(f"* array: the 100 mV conversion with {chip.OTHER_COLUMNS} more columns on the ramp"
          f"{' (separate)' if form else ''}, trim code {code}", file=sys.stderr)
    try:
        result, = chip.conversions("array_conversion", code, [(0, chip.Q_100MV)], array=ARRAY[form])
    except chip.ChipError as error:
        print(f"array bench: error: {error}", file=sys.stderr)
        return 1
    print(f"array_cmp_clear = {int(result['clear'])}")
    # no reset crossing, or none in the signal ramp: the code stands without the crossings' count
    if result["landing"] is not None:
        print(f"array_landing_counts = {result['landing']:.4g}")
    if result["cleared"] is not None:
        print(f"array_cmp_cleared_counts = {result['cleared']:.4g}")
    if result["counts"] is not None:
        print(f"array_code_less_crossings = {result['code'] - result['counts']:.4g}")
    print(f"array_code = {result['code']}")
    print(f"array_code_100mv = {result['code'] * 0.100 / result['dfd']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
