"""CDS-weighted read-noise estimate from an ngspice .noise run."""

import argparse
import math
import pathlib
import re
import sys

import numpy as np


class NoiseInputError(Exception):
    """A spectrum or gain file that is missing, empty or garbled: no figure can be given."""


def read_wrdata(path, what):
    """(freq, value) arrays from an ngspice wrdata file. Raises NoiseInputError on any defect."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseInputError(f"{what}: no file {path}")
    freqs, values = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise NoiseInputError(f"{what}: {path}:{number}: not a line of numbers: {line.strip()[:60]!r}") from None
        if len(numbers) == 2:
            value = numbers[1]
        elif len(numbers) == 3:
            value = math.hypot(numbers[1], numbers[2])
        else:
            raise NoiseInputError(f"{what}: {path}:{number}: expected 2 or 3 columns, found {len(numbers)}")
        if not all(map(math.isfinite, numbers)):
            raise NoiseInputError(f"{what}: {path}:{number}: a value is not finite")
        freqs.append(numbers[0])
        values.append(value)
    if len(freqs) < 10:
        raise NoiseInputError(f"{what}: {path} holds {len(freqs)} points; a spectrum needs at least 10")
    freqs, values = np.array(freqs), np.array(values)
    if freqs[0] <= 0 or np.any(np.diff(freqs) <= 0):
        raise NoiseInputError(f"{what}: {path}: frequencies must be positive and rising")
    if np.any(values < 0):
        raise NoiseInputError(f"{what}: {path}: a negative value (a noise density or a gain magnitude is never negative)")
    return freqs, values


def sample_interval_counts(sequencer_path, amplified=False):
    """T_R2 - T_R1 in counts, read from the sequencer's timing table, and T_HG more when the gain stage
    amplifies (its signal ramp waits T_HG counts longer). Raises NoiseInputError on any defect."""
    path = pathlib.Path(sequencer_path)
    if not path.is_file():
        raise NoiseInputError(f"timing table: no file {path}")
    text = path.read_text(errors="replace")
    counts = {}
    for name in ("T_R1", "T_R2") + (("T_HG",) if amplified else ()):
        found = re.findall(rf"\b(?:localparam|parameter)\b[^;=]*\b{name}\s*=\s*(\d+)\s*[;,)]", text)
        if len(found) != 1:
            raise NoiseInputError(f"timing table: {path}: {name} is defined {len(found)} times, not once")
        counts[name] = int(found[0])
    if counts["T_R2"] <= counts["T_R1"]:
        raise NoiseInputError(f"timing table: {path}: the signal ramp (T_R2 = {counts['T_R2']}) must follow "
                              f"the reset ramp (T_R1 = {counts['T_R1']})")
    return counts["T_R2"] - counts["T_R1"] + counts.get("T_HG", 0)


def _weighted_segment(f1, f2, s1, s2, omega):
    """Integral over [f1, f2] of (s1 + (s2 - s1)(f - f1)/(f2 - f1)) * 2 (1 - cos(omega f)) df, arrays."""
    slope = (s2 - s1) / (f2 - f1)
    plain = 0.5 * (s1 + s2) * (f2 - f1)

    # integral (a + b f) cos(w f) df = (a + b f) sin(w f)/w + b cos(w f)/w^2, with a + b f the line itself
    def primitive(f, s):
        return s * np.sin(omega * f) / omega + slope * np.cos(omega * f) / omega**2

    return 2.0 * (plain - (primitive(f2, s2) - primitive(f1, s1)))


def cds_variance(freqs, psd, t_cds, f_hi, f_lo=None, split=16):
    """Output variance (V^2) of the CDS difference: integral of psd * 2 (1 - cos 2 pi f T) from f_lo to f_hi.

    psd is one-sided in V^2/Hz at freqs (rising). f_hi must lie within the data: a spectrum that ends
    below the upper limit can't be integrated to it, and no figure is made up past its end.
    """
    if t_cds <= 0:
        raise NoiseInputError(f"the time between samples must be positive, not {t_cds}")
    f_lo = freqs[0] if f_lo is None else f_lo
    if f_hi > freqs[-1] * (1 + 1e-9) or f_lo < freqs[0] * (1 - 1e-9) or f_hi <= f_lo:
        raise NoiseInputError(f"the spectrum covers {freqs[0]:g}..{freqs[-1]:g} Hz, not {f_lo:g}..{f_hi:g} Hz")
    # Sub-grid: every interval split in log f, S interpolated log-log (S may be 0: then linear).
    inner = (freqs > f_lo) & (freqs < f_hi)
    nodes = np.concatenate(([f_lo], freqs[inner], [f_hi]))
    fine = np.concatenate([np.geomspace(a, b, split + 1)[:-1] for a, b in zip(nodes[:-1], nodes[1:])] + [[f_hi]])
    positive = np.all(psd > 0)
    if positive:
        values = np.exp(np.interp(np.log(fine), np.log(freqs), np.log(psd)))
    else:
        values = np.interp(fine, freqs, psd)
    omega = 2 * math.pi * t_cds
    return float(np.sum(_weighted_segment(fine[:-1], fine[1:], values[:-1], values[1:], omega)))


def midband_gain(freqs, gain, f_from=10e3, f_to=100e3):
    """|H(FD -> out1)| at the geometric centre of the band, and its spread across the band (ratio max/min)."""
    if freqs[0] > f_from or freqs[-1] < f_to:
        raise NoiseInputError(f"the gain data cover {freqs[0]:g}..{freqs[-1]:g} Hz, not the mid band {f_from:g}..{f_to:g} Hz")
    centre = math.sqrt(f_from * f_to)
    value = float(np.exp(np.interp(math.log(centre), np.log(freqs), np.log(np.maximum(gain, 1e-300)))))
    band = (freqs >= f_from) & (freqs <= f_to)
    spread = float(np.max(gain[band]) / np.min(gain[band])) if np.any(band) and np.min(gain[band]) > 0 else math.inf
    if not value > 0:
        raise NoiseInputError("the mid-band gain from FD to the first-stage output is zero")
    return value, spread


def read_noise(psd_file, gain_file, t_cds, limits, f_lo=None):
    """{upper limit: FD-referred rms noise in V} and the mid-band gain, for each upper limit."""
    freqs, density = read_wrdata(psd_file, "noise spectrum")
    gfreqs, gain = read_wrdata(gain_file, "gain FD -> out1")
    g, spread = midband_gain(gfreqs, gain)
    psd = density**2  # ngspice's onoise_spectrum is in V/sqrt(Hz)
    return {limit: math.sqrt(cds_variance(freqs, psd, t_cds, limit, f_lo)) / g for limit in limits}, g, spread


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--psd", required=True, help="wrdata file of onoise_spectrum (V/sqrt(Hz)) at the first-stage output")
    parser.add_argument("--gain", required=True, help="wrdata file of |H(FD -> first-stage output)|")
    timing = parser.add_mutually_exclusive_group(required=True)
    timing.add_argument("--tcds", type=float, help="time between the two samples, s (one fixed T)")
    timing.add_argument("--timing", help="the sequencer's source: T from its timing table over the codes of the FD window")
    parser.add_argument("--amplified", action="store_true",
                        help="the gain stage amplifies (x2..x8): the timing table's T_HG joins the interval")
    parser.add_argument("--clock", type=float, default=10e-9, help="count period, s (default 10 ns, 100 MHz)")
    parser.add_argument("--codes", type=int, default=1024, help="codes of the FD window (default 1024: full scale)")
    parser.add_argument("--flo", type=float, default=None, help="lower limit, Hz (default: the spectrum's first point)")
    parser.add_argument("--fhi", type=float, action="append", required=True,
                        help="upper limit, Hz; give two to show convergence: the figure is taken at the last")
    args = parser.parse_args(argv)
    try:
        if args.amplified and not args.timing:
            raise NoiseInputError("--amplified needs --timing: it adds the timing table's T_HG")
        if args.timing:
            if args.clock <= 0 or args.codes < 1:
                raise NoiseInputError(f"clock {args.clock:g} s and {args.codes} codes: both must be positive")
            apart = sample_interval_counts(args.timing, args.amplified)
            codes = sorted(set(range(0, args.codes, 16)) | {args.codes - 1})
        else:
            apart, codes = None, [None]
        runs = []
        for code in codes:
            t_cds = args.tcds if apart is None else (apart + code) * args.clock
            figures, gain, spread = read_noise(args.psd, args.gain, t_cds, args.fhi, args.flo)
            runs.append((list(figures.values())[-1], code, t_cds, figures))
    except NoiseInputError as error:
        print(f"cdsnoise: error: {error}", file=sys.stderr)
        return 2
    worst, code, t_cds, figures = max(runs, key=lambda run: run[0])
    if apart is None:
        print(f"* CDS-weighted .noise estimate, T = {t_cds:g} s, referred to FD by |H| = {gain:.5g} at 31.6 kHz")
    else:
        print(f"* CDS-weighted .noise estimate, T = ({apart} + code) x {args.clock:g} s from {args.timing}, "
              f"worst over codes 0..{args.codes - 1} at code {code} (T = {t_cds:g} s), referred to FD by "
              f"|H| = {gain:.5g} at 31.6 kHz")
        dark_value, _, dark_t, _ = runs[0]
        print(f"read_noise_dark_mv = {dark_value * 1e3:.6g}")
        print(f"tcds_dark_us = {dark_t * 1e6:.6g}")
        print(f"tcds_worst_us = {t_cds * 1e6:.6g}")
    print(f"gain_fd_out1 = {gain:.6g}")
    print(f"gain_band_spread = {spread:.6g}")
    for limit, value in figures.items():
        print(f"read_noise_upto_1e{round(math.log10(limit))}hz_mv = {value * 1e3:.6g}")
    values = list(figures.values())
    if len(values) > 1:
        print(f"read_noise_limit_change_pct = {abs(values[-1] / values[0] - 1) * 100:.4g}")
    print(f"read_noise_mv = {worst * 1e3:.6g}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
