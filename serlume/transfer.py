"""Figures of the FD-to-code transfer: table look-up, transition levels, INL, full scale, agreement."""

import dataclasses
import math
import pathlib

CODES = 1024
FIRST, LAST = 1, CODES - 1
SCALARS = ("temp_c", "c_fd_f", "k_rd", "vrd_nominal_v", "fd_reset_v", "read_noise_v", "cmp_delay_ns",
           "ramp_held_v", "ramp_start1_v", "ramp_start2_v", "ramp_code", "dac_base_a", "cmp_ramp_weight")
DAC_BITS = 5
GAIN_CODES = (1, 2, 3)


class TransferError(Exception):
    """A transfer, a table or a parameter file from which no figure can be taken."""


def lookup(xs, ys, x, what="table"):
    """Linear interpolation in a table whose xs rise; outside the table is an error, never an extrapolation."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise TransferError(f"{what}: needs at least two points of x and y alike")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise TransferError(f"{what}: x must rise through the table")
    if not xs[0] <= x <= xs[-1]:
        raise TransferError(f"{what}: {x:.6g} is outside the simulated {xs[0]:.6g}..{xs[-1]:.6g}")
    lo, hi = 0, len(xs) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if xs[mid] <= x:
            lo = mid
        else:
            hi = mid
    return ys[lo] + (ys[hi] - ys[lo]) * (x - xs[lo]) / (xs[hi] - xs[lo])


# The signal is the FD swing below the reset level, V_R - FD, so the code rises with it. T(k) is the
# swing at which the code first reaches k; full scale and INL use the end-point line through T(1)
# and T(1023):  LSB = (T(1023) - T(1)) / 1022,  FS = 1024 LSB,  INL(k) = (T(k) - T(1) - (k - 1) LSB) / FS.
def transition_levels(swings, codes, first=FIRST, last=LAST):
    """{k: T(k)} for k = first..last from a sweep: each level is the midpoint between the last swing
    below code k and the first at or above it. The sweep must rise, its codes must never fall, and
    it must reach below `first` and up to `last`."""
    if len(swings) != len(codes) or len(swings) < 2:
        raise TransferError("the sweep needs swings and codes alike, at least two")
    if any(b <= a for a, b in zip(swings, swings[1:])):
        raise TransferError("the sweep's swings must rise")
    for (s1, c1), (s2, c2) in zip(zip(swings, codes), zip(swings[1:], codes[1:])):
        if c2 < c1:
            raise TransferError(f"the code falls from {c1} to {c2} as the swing rises from {s1 * 1e3:.4f} to "
                                f"{s2 * 1e3:.4f} mV: a swapped sign or edge")
    if codes[0] >= first or codes[-1] < last:
        raise TransferError(f"the sweep gives codes {codes[0]}..{codes[-1]}; it must start below {first} and reach {last}")
    levels, index = {}, 0
    for k in range(first, last + 1):
        while codes[index] < k:
            index += 1
        levels[k] = 0.5 * (swings[index - 1] + swings[index])
    return levels


def endpoint_lsb(levels, first=FIRST, last=LAST):
    """The end-point line's LSB (V) through T(first) and T(last)."""
    if first not in levels or last not in levels:
        raise TransferError(f"the end-point line needs T({first}) and T({last})")
    lsb = (levels[last] - levels[first]) / (last - first)
    if not lsb > 0:
        raise TransferError(f"the end-point line falls ({lsb * 1e3:.4g} mV a code): a swapped sign or edge")
    return lsb


def full_scale(levels, first=FIRST, last=LAST):
    """The FD swing (V) that spans 1024 codes on the end-point line."""
    return CODES * endpoint_lsb(levels, first, last)


def inl(levels, first=FIRST, last=LAST):
    """(worst INL in % of full scale, signed, and its code): the largest |INL(k)| over the transitions."""
    lsb = endpoint_lsb(levels, first, last)
    worst, at = 0.0, first
    for k in sorted(levels):
        value = (levels[k] - levels[first] - (k - first) * lsb) / (CODES * lsb) * 100
        if abs(value) > abs(worst):
            worst, at = value, k
    return worst, at


def inl_curve(levels, first=FIRST, last=LAST):
    """[(k, T(k), INL(k) in % FS)] for every transition, for the datasheet's plot."""
    lsb = endpoint_lsb(levels, first, last)
    return [(k, levels[k], (levels[k] - levels[first] - (k - first) * lsb) / (CODES * lsb) * 100) for k in sorted(levels)]


def fs_error_pct(full_scale_v, target=0.500):
    return (full_scale_v / target - 1) * 100


def agreement_lsb(model_code, transistor_code):
    """|model - transistors| in codes (1 LSB each)."""
    for value in (model_code, transistor_code):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TransferError(f"agreement: {value!r} is not a code")
    return abs(model_code - transistor_code)


def gain_ratio(step_x1, dark_x1, step_x8, dark_x8):
    """FD-to-code gain at x8 over x1. Each argument is (counts, FD step in V) of one conversion, the
    counts real-valued (N_signal - N_reset from the CMP trips), each gain from a step and a dark
    conversion with the same photodiode history, so that their common pedestal cancels."""
    gains = []
    for label, (step, dark) in (("x1", (step_x1, dark_x1)), ("x8", (step_x8, dark_x8))):
        for name, (counts, dfd) in (("step", step), ("dark", dark)):
            if counts is None or not (math.isfinite(counts) and math.isfinite(dfd)):
                raise TransferError(f"gain ratio: the {label} {name} conversion has no count or FD step")
        swing = step[1] - dark[1]
        if swing <= 0:
            raise TransferError(f"gain ratio: the {label} step moves FD by {swing * 1e3:.4g} mV beyond the dark "
                                f"conversion; a step lowers FD")
        gain = (step[0] - dark[0]) / swing
        if gain <= 0:
            raise TransferError(f"gain ratio: {gain:.4g} counts a volt at {label}: a swapped sign")
        gains.append(gain)
    return gains[1] / gains[0]


# The chain model's parameter file is one item a line: a name and a number, or a table row
# ("sf FD COL" for the follower's curve, "ramp COUNT V" for the ramp, "amp G COL_FALL OUT_FALL" for
# the gain stage at gain code G), or a number at a gain code ("amp_read_noise_v G V"); '#' starts a
# comment.
@dataclasses.dataclass
class ModelParams:
    """The chain model's parameters: scalars by name, the trim DAC's bit currents, the follower's
    curve (FD rising, column), the ramp at ramp_code (counts 0, 1, 2...) and, by gain code, the gain
    stage's transfer (column fall rising, output fall) with the read noise at that gain (V at FD)."""
    scalars: dict
    dac_bits: list
    follower: list
    ramp: list
    amp: dict = dataclasses.field(default_factory=dict)
    amp_noise: dict = dataclasses.field(default_factory=dict)

    def write(self, path, title):
        lines = [f"# {title}"]
        lines += [f"{name} {self.scalars[name]:.9g}" for name in SCALARS]
        lines += [f"dac_bit_a {bit} {value:.9g}" for bit, value in enumerate(self.dac_bits)]
        lines += [f"sf {fd:.9g} {col:.9g}" for fd, col in self.follower]
        lines += [f"ramp {count} {level:.9g}" for count, level in enumerate(self.ramp)]
        for gain in sorted(self.amp):
            lines.append(f"amp_read_noise_v {gain} {self.amp_noise[gain]:.9g}")
            lines += [f"amp {gain} {col:.9g} {out:.9g}" for col, out in self.amp[gain]]
        pathlib.Path(path).write_text("\n".join(lines) + "\n")
        return path

    def check(self, what="model parameters"):
        missing = [name for name in SCALARS if name not in self.scalars]
        if missing:
            raise TransferError(f"{what}: no {', '.join(missing)}")
        if len(self.dac_bits) != DAC_BITS:
            raise TransferError(f"{what}: {len(self.dac_bits)} trim DAC bits, not {DAC_BITS}")
        values = list(self.scalars.values()) + list(self.dac_bits)
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            raise TransferError(f"{what}: a value is not a finite number")
        if len(self.follower) < 2 or any(b[0] <= a[0] for a, b in zip(self.follower, self.follower[1:])):
            raise TransferError(f"{what}: the follower's curve needs two or more points with FD rising")
        if len(self.ramp) < 2:
            raise TransferError(f"{what}: no ramp table")
        for name in ("c_fd_f", "k_rd", "cmp_ramp_weight"):
            if not self.scalars[name] > 0:
                raise TransferError(f"{what}: {name} must be positive")
        if sorted(self.amp) != sorted(self.amp_noise) or not set(self.amp) <= set(GAIN_CODES):
            raise TransferError(f"{what}: gain stage tables at gain codes {sorted(self.amp)} and read noise at "
                                f"{sorted(self.amp_noise)}: each of 1..3 needs both or neither")
        for gain, table in self.amp.items():
            if len(table) < 2 or any(b[0] <= a[0] for a, b in zip(table, table[1:])):
                raise TransferError(f"{what}: the gain stage table at gain code {gain} needs two or more points "
                                    f"with the column's fall rising")
            if not all(math.isfinite(v) for row in table for v in row) or not self.amp_noise[gain] >= 0:
                raise TransferError(f"{what}: the gain stage at gain code {gain} has a value that is not a finite "
                                    f"number, or a negative read noise")
        return self

    def slope_ratio(self, code):
        """I(code) / I(ramp_code) from the trim DAC's bit currents: the ramp's slope ratio."""
        def current(value):
            return self.scalars["dac_base_a"] + sum(i for bit, i in enumerate(self.dac_bits) if value >> bit & 1)
        return current(code) / current(int(self.scalars["ramp_code"]))


def read_params(path):
    """ModelParams from a parameter file. A missing file, a garbled line or a missing item is a TransferError."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TransferError(f"model parameters: no file {path}")
    scalars, bits, follower, ramp, amp, amp_noise = {}, {}, [], [], {}, {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        try:
            if words[0] in ("sf", "ramp", "dac_bit_a") and len(words) == 3:
                a, b = float(words[1]), float(words[2])
                if words[0] == "sf":
                    follower.append((a, b))
                elif words[0] == "ramp":
                    if a != len(ramp):
                        raise TransferError(f"{where}: the ramp table must list counts 0, 1, 2 in order")
                    ramp.append(b)
                else:
                    bits[int(a)] = b
            elif words[0] == "amp" and len(words) == 4:
                amp.setdefault(int(words[1]), []).append((float(words[2]), float(words[3])))
            elif words[0] == "amp_read_noise_v" and len(words) == 3:
                amp_noise[int(words[1])] = float(words[2])
            elif words[0] in SCALARS and len(words) == 2:
                scalars[words[0]] = float(words[1])
            else:
                raise TransferError(f"{where}: not a parameter line: {line.strip()[:60]!r}")
        except ValueError:
            raise TransferError(f"{where}: not a number: {line.strip()[:60]!r}") from None
    if sorted(bits) != list(range(DAC_BITS)):
        raise TransferError(f"{path}: trim DAC bits {sorted(bits)}, not 0..{DAC_BITS - 1}")
    return ModelParams(scalars, [bits[bit] for bit in range(DAC_BITS)], follower, ramp, amp, amp_noise).check(str(path))
