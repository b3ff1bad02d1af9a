"""Ramp trim procedure."""

import argparse
import dataclasses
import json
import math
import sys

BITS = 5
DAC_BASE, DAC_STEP = 0.8, 0.0129  # I_INT = I0 * (DAC_BASE + code * DAC_STEP): the trim DAC's law

# Trim levels: a reset at VRD_T, then a second reset lower by DELTA1 or DELTA2, the segment centred
# mid-window (V_R - 0.25 V, V_R = VRD_NOMINAL = 2.20 V). DELTA2 is 0.110 V, not 0.130 V: with 0.130 V
# the larger step's code reached the end of the 320-count short signal ramp at code 16 at ss_hot
# (chain model), and the trim decided its first bit on a code that the ramp's end had cut short.
VRD_NOMINAL, DELTA1, DELTA2 = 2.20, 0.020, 0.110
VRD_T = VRD_NOMINAL - 0.25 + (DELTA1 + DELTA2) / 2
# k_RD, FD per VRD in a trim conversion: the pixel bench at typical on the drawn column's
# extraction (benches/pixel.sp, figure k_rd) gives 0.990; the crossing corners lie within 0.990-0.991.
K_RD = 0.990
# The trim's segment sees the follower's gain mid-window and the ramp's first quarter; full scale
# is the end-point line over 1024 codes. Their ratio, end-point gain over the segment's, is
# 1.0039-1.0048 at the test condition on the tt, ss and ff processes (chain model bench, term
# t13_term_pct): the trim scales the segment's gain by the middle of that range.
ENDPOINT_PER_SEGMENT = 1.0043


class ChipError(Exception):
    """A trim conversion that did not give a code: no trim code is chosen."""


class TrimError(Exception):
    """The procedure could not choose a code."""


@dataclasses.dataclass
class Trial:
    code: int
    mean_delta_code: float
    gain: float  # codes per volt at FD
    kept: bool


@dataclasses.dataclass
class Result:
    code: int
    trials: list
    target_gain: float

    def as_dict(self):
        return {"code": self.code, "target_gain": self.target_gain, "trials": [dataclasses.asdict(t) for t in self.trials]}


def dac_current(code):
    return DAC_BASE + DAC_STEP * code


def trim(chip, vrd_t, delta1=DELTA1, delta2=DELTA2, k_rd=K_RD, full_scale=0.500, pairs=1024,
         endpoint_per_segment=ENDPOINT_PER_SEGMENT):
    """Bisect the trim code, MSB first. chip.trial(code, vrd_t, delta1, delta2) -> (code1, code2).

    endpoint_per_segment is the end-point gain over 1024 codes divided by the gain that the trim's
    segment measures (the first quarter of the ramp, the middle of the FD window); the segment's
    gain is scaled by it before each decision.

    pairs defaults to the silicon's 1024: each trim conversion holds two separate resets, so four
    resets' kTC (about 2.4 mV rms at FD) stand in each difference; 1024 pairs bring its 3-sigma
    share of the gain to about 0.2%. A noiseless chip (a transistor bench) passes pairs=1.
    """
    if not 0 < delta1 < delta2:
        raise TrimError(f"the two reset steps must satisfy 0 < delta1 < delta2, not {delta1}, {delta2}")
    if pairs < 1 or k_rd <= 0 or full_scale <= 0 or endpoint_per_segment <= 0:
        raise TrimError("pairs, k_rd, full_scale and endpoint_per_segment must be positive")
    target = 1024 / full_scale
    code, trials = 0, []
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        deltas = []
        for _ in range(pairs):
            try:
                first, second = chip.trial(trial, vrd_t, delta1, delta2)
            except ChipError as error:
                raise TrimError(f"trial code {trial}: {error}") from None
            for value in (first, second):
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise TrimError(f"trial code {trial}: the chip gave {value!r}, not a code")
            deltas.append(second - first)
        mean = sum(deltas) / len(deltas)
        gain = mean / ((delta2 - delta1) * k_rd)
        if gain <= 0:
            raise TrimError(f"trial code {trial}: the larger reset step gave no larger code ({mean:+.3g} codes)")
        kept = gain * endpoint_per_segment * dac_current(trial) / dac_current(trial - 0.5) > target
        code = trial if kept else code
        trials.append(Trial(trial, mean, gain, kept))
    return Result(code, trials, target)


class StandInChip:
    """A stand-in chip whose end-point gain follows the DAC's law exactly: gain(code) = g_ideal / I(code).

    centre is the real-valued code at which the gain is on target. A trim conversion moves FD by
    k_rd per volt of VRD and sees the gain over endpoint_per_segment (both 1.0 unless given). Codes
    are rounded to integers, and sigma adds Gaussian noise (codes rms) to each conversion, from a
    fixed seed.
    """

    def __init__(self, centre, sigma=0.0, seed=1, offset=3.0, full_scale=0.5, fail_at=None, k_rd=1.0,
                 endpoint_per_segment=1.0):
        import random
        self.g_ideal = 1024 / full_scale * dac_current(centre)
        self.sigma, self.offset, self.fail_at = sigma, offset, fail_at
        self.k_rd, self.endpoint_per_segment = k_rd, endpoint_per_segment
        self.random = random.Random(seed)

    def gain(self, code):
        return self.g_ideal / dac_current(code)

    def trial(self, code, vrd_t, delta1, delta2):
        if self.fail_at is not None and code == self.fail_at:
            raise ChipError("the conversion gave no DONE")
        segment = self.gain(code) / self.endpoint_per_segment
        return tuple(round(self.offset + segment * self.k_rd * d + self.random.gauss(0, self.sigma))
                     for d in (delta1, delta2))


def main(argv=None):
    parser = argparse.ArgumentParser(description="The trim procedure against a stand-in chip with the procedure's k_RD and "
                                                 "end-point factor (the transistor chip is benches/trim.py).")
    parser.add_argument("--centre", type=float, required=True, help="code at which the stand-in chip is on target")
    parser.add_argument("--sigma", type=float, default=0.0)
    parser.add_argument("--pairs", type=int, default=1024)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        chip = StandInChip(args.centre, args.sigma, args.seed, k_rd=K_RD, endpoint_per_segment=ENDPOINT_PER_SEGMENT)
        result = trim(chip, VRD_T, pairs=args.pairs)
    except TrimError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 2
    print(json.dumps(result.as_dict(), indent=1))
    print(f"trim_code = {result.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
