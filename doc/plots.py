"""Datasheet plots from a sign-off run."""

import argparse
import datetime
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from serlume import cdsnoise  # noqa: E402

# benches/ramp.sp: signal ramp released at 3.80 us, 10 ns counts, end-point line over counts 10..1088
RAMP_RELEASE_S = 3.8e-6
COUNT_S = 10e-9
LINE_FROM, LINE_TO = 10, 1088
RAMP_CODE = 16

DPI = 120
SIZE = (6.4, 4.8)


class PlotInputError(Exception):
    """A run's output that is missing or garbled: the plot can't be made."""


# run folders and labels

def find_output(runs, bench, corner, name):
    """BENCH/CORNER/NAME in the first run folder that holds it."""
    for run in runs:
        path = pathlib.Path(run) / bench / corner / name
        if path.is_file():
            return path
    folders = ", ".join(str(pathlib.Path(run) / bench / corner) for run in runs)
    raise PlotInputError(f"no {name} in {folders}: run `signoff sim signoff/serlume.toml {bench} "
                         f"--corner {corner}` first")


def run_label(path):
    """The run that wrote a bench's output: its folder under build/signoff/ and the date of the file."""
    parts = pathlib.Path(path).resolve().parts
    if "spec" not in parts:
        return f"file {path}"
    day = datetime.date.fromtimestamp(pathlib.Path(path).stat().st_mtime).isoformat()
    return f"run {parts[parts.index('spec') - 1]} of {day}"


def cell_view(cells, name):
    """'extracted NAME' or 'schematic NAME', from the cells that the run simulated."""
    cells = pathlib.Path(cells)
    if not cells.is_file():
        raise PlotInputError(f"no {cells}: the run's cells are unknown")
    text = cells.read_text(errors="replace")
    if re.search(rf"^\* {name}, extracted", text, re.M):
        return f"extracted {name}"
    if re.search(rf"^\.subckt {name}\b", text, re.M):
        return f"schematic {name}"
    raise PlotInputError(f"{cells} holds no {name}")


# readers

def read_columns(path, count, what):
    """Rows of numbers from a wrdata file, each with at least `count` columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotInputError(f"{what}: no file {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PlotInputError(f"{what}: {path}:{number}: not a line of numbers") from None
        if len(values) < count:
            raise PlotInputError(f"{what}: {path}:{number}: {len(values)} columns, {count} expected")
        rows.append(values[:count])
    if len(rows) < 10:
        raise PlotInputError(f"{what}: {path} holds {len(rows)} points")
    return np.array(rows)


def endpoint_deviation(counts, volts):
    """Deviation from the end-point line over counts 10..1088, in % of the drop between them."""
    inside = (counts >= LINE_FROM - 1e-6) & (counts <= LINE_TO + 1e-6)
    if counts[0] > LINE_FROM or counts[-1] < LINE_TO:
        raise PlotInputError(f"the ramp covers counts {counts[0]:.0f}..{counts[-1]:.0f}, "
                             f"not {LINE_FROM}..{LINE_TO}")
    start = np.interp(LINE_FROM, counts, volts)
    end = np.interp(LINE_TO, counts, volts)
    drop = start - end
    if not drop > 0:
        raise PlotInputError(f"the ramp does not fall between counts {LINE_FROM} and {LINE_TO}")
    line = start - drop * (counts[inside] - LINE_FROM) / (LINE_TO - LINE_FROM)
    return counts[inside], (volts[inside] - line) / drop * 100, drop


def read_transfer(path):
    """code, FD in mV and INL in % FS from the model bench's model_transfer.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotInputError(f"no {path}: the chain model's bench has not written its transfer "
                             f"(code,fd_mv,inl_pct); the transfer plot needs the model")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or [word.strip() for word in lines[0].split(",")] != ["code", "fd_mv", "inl_pct"]:
        raise PlotInputError(f"{path}: the header must be code,fd_mv,inl_pct")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            rows.append([float(word) for word in line.split(",")])
        except ValueError:
            raise PlotInputError(f"{path}:{number}: not three numbers") from None
        if len(rows[-1]) != 3 or not all(map(math.isfinite, rows[-1])):
            raise PlotInputError(f"{path}:{number}: not three finite numbers")
    if len(rows) < 2:
        raise PlotInputError(f"{path} holds {len(rows)} codes")
    table = np.array(rows)
    if np.any(np.diff(table[:, 1]) <= 0):
        raise PlotInputError(f"{path}: FD must rise from row to row")
    return table[:, 0], table[:, 1], table[:, 2]


def mean_weight(f1, f2, t_cds):
    """Mean of the CDS weight 2 (1 - cos 2 pi f T) over [f1, f2], without cancellation at f T << 1."""
    middle = math.pi * t_cds * (f1 + f2)
    half = math.pi * t_cds * (f2 - f1)
    # 1 - sin(h)/h, by its series where h is small
    sinc_gap = np.where(half < 1e-3, half**2 / 6, 1 - np.sin(half) / np.maximum(half, 1e-300))
    return 2 * (2 * np.sin(middle / 2) ** 2 + np.cos(middle) * sinc_gap)


def worst_inl(codes, inl):
    """The code and INL of the largest |INL|."""
    worst = int(np.argmax(np.abs(inl)))
    return codes[worst], inl[worst]


def weighted_density(freqs, density, t_cds):
    """CDS-weighted density on each interval of the grid, V/sqrt(Hz), and the running variance (V^2)."""
    psd = density**2
    parts = np.array([cdsnoise.cds_variance(freqs, psd, t_cds, f2, f1, split=8)
                      for f1, f2 in zip(freqs[:-1], freqs[1:])])
    centre = np.sqrt(psd[:-1] * psd[1:])
    return np.sqrt(centre * mean_weight(freqs[:-1], freqs[1:], t_cds)), np.cumsum(parts)


# plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    print(f"plots: wrote {path} ({pathlib.Path(path).stat().st_size / 1024:.0f} kB)")


def plot_ramp(runs, corner, out):
    wave_file = find_output(runs, "ramp", corner, "ramp_code16.txt")
    print(f"plots: ramp from {wave_file}")
    wave = read_columns(wave_file, 3, "ramp waveform")
    counts = (wave[:, 0] - RAMP_RELEASE_S) / COUNT_S
    signal = (counts >= -20) & (counts <= 1400)
    where = run_label(wave_file)
    views = [cell_view(wave_file.parent / "cells.spice", name) for name in ("rampgen", "rampbuf")]

    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(counts[signal], wave[signal, 1], label="RAMP (integrator)")
    top.plot(counts[signal], wave[signal, 2], label="BUF (to the columns)")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)
    for column, label in ((1, "RAMP"), (2, "BUF")):
        x, deviation, drop = endpoint_deviation(counts, wave[:, column])
        worst = np.max(np.abs(deviation))
        print(f"plots: {label} drop {drop * 1e3:.1f} mV over counts {LINE_FROM}..{LINE_TO}, "
              f"largest deviation {worst:.3f}% of it")
        bottom.plot(x, deviation, label=f"{label}: {drop * 1e3:.0f} mV swing, worst {worst:.3f}%")
    bottom.axhline(0, color="grey", lw=0.5)
    bottom.set_xlabel(f"count of the signal ramp ({COUNT_S * 1e9:.0f} ns)")
    bottom.set_ylabel("from end-point line, % of swing")
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(alpha=0.3)
    top.set_title(f"Ramp at trim code {RAMP_CODE}, {corner}: {views[0]} and {views[1]}\n"
                  f"ramp bench, {where}", fontsize=9)
    save(figure, out / "ramp.png")
    plt.close(figure)


def plot_noise(runs, corner, out, timing):
    psd_file = find_output(runs, "noise", corner, "noise_out.txt")
    gain_file = find_output(runs, "noise", corner, "gain.txt")
    print(f"plots: noise from {psd_file}")
    view = cell_view(psd_file.parent / "cells.spice", "column")
    freqs, density = cdsnoise.read_wrdata(psd_file, "noise spectrum")
    gain_freqs, gain = cdsnoise.read_wrdata(gain_file, "gain FD -> out1")
    gain_mid, _ = cdsnoise.midband_gain(gain_freqs, gain)
    apart = cdsnoise.sample_interval_counts(timing)
    where = run_label(psd_file)

    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.loglog(freqs, density, color="black", lw=1, label="out1, unweighted")
    for code, label in ((1023, "full scale"), (0, "dark")):
        t_cds = (apart + code) * COUNT_S
        weighted, running = weighted_density(freqs, density, t_cds)
        fd_mv = np.sqrt(np.maximum(running, 0.0)) / gain_mid * 1e3
        print(f"plots: {label}, T = {t_cds * 1e6:.2f} us: {fd_mv[-1]:.4f} mV rms at FD up to {freqs[-1]:.0e} Hz")
        top.loglog(freqs[1:], weighted, lw=1, label=f"CDS-weighted, {label} (T = {t_cds * 1e6:.2f} us)")
        bottom.semilogx(freqs[1:], fd_mv, label=f"{label}: {fd_mv[-1]:.3f} mV rms")
    top.set_ylabel("V/sqrt(Hz) at out1")
    top.legend(loc="lower left", fontsize=7)
    top.grid(alpha=0.3, which="both")
    bottom.set_xlabel("frequency, Hz")
    bottom.set_ylabel("at FD up to f, mV rms")
    bottom.legend(loc="upper left", fontsize=8)
    bottom.grid(alpha=0.3, which="both")
    top.set_title(f"Noise at the first stage's output, {corner}: {view}; FD gain {gain_mid:.1f}\n"
                  f"noise bench with serlume.cdsnoise, {where}", fontsize=9)
    save(figure, out / "noise_spectrum.png")
    plt.close(figure)


def plot_transfer(runs, corner, out, transfer):
    if transfer is None:
        found = [path for run in runs for path in sorted(pathlib.Path(run).glob(f"*/{corner}/model_transfer.csv"))]
        if not found:
            raise PlotInputError(f"no */{corner}/model_transfer.csv in {', '.join(map(str, runs))}: the chain "
                                 f"model's bench has not run; the transfer plot needs the model")
        transfer = found[0]
    print(f"plots: transfer from {transfer}")
    codes, fd_mv, inl = read_transfer(transfer)
    worst_code, worst = worst_inl(codes, inl)
    print(f"plots: {len(codes)} codes, FD {fd_mv[0]:.1f}..{fd_mv[-1]:.1f} mV, "
          f"largest INL {worst:+.3f}% FS at code {worst_code:.0f}")
    where = run_label(transfer)

    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(fd_mv, codes, lw=1)
    top.set_ylabel("code")
    top.grid(alpha=0.3)
    bottom.plot(fd_mv, inl, lw=1)
    bottom.axhline(0, color="grey", lw=0.5)
    bottom.set_xlabel("FD step, mV")
    bottom.set_ylabel("INL, % FS")
    bottom.grid(alpha=0.3)
    bottom.set_title(f"largest {worst:+.3f}% FS at code {worst_code:.0f}", fontsize=8)
    top.set_title(f"Code against FD, {corner}: chain model\nmodel bench, {where}", fontsize=9)
    save(figure, out / "transfer.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run.")
    parser.add_argument("--run", action="append", required=True,
                        help="a run's spec folder, e.g. build/signoff/serlume/spec (several: first that has the bench)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("--timing", default=str(ROOT / "rtl/sequencer.sv"), help="the sequencer's timing table")
    parser.add_argument("--transfer", help="model_transfer.csv in place of the one found in the run")
    parser.add_argument("--only", nargs="+", choices=["ramp", "noise", "transfer"],
                        default=["ramp", "noise", "transfer"])
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # make each plot that can be made, then fail for the others
    missing = []
    for name in args.only:
        try:
            if name == "ramp":
                plot_ramp(args.run, args.corner, out)
            elif name == "noise":
                plot_noise(args.run, args.corner, out, args.timing)
            else:
                plot_transfer(args.run, args.corner, out, args.transfer)
        except (PlotInputError, cdsnoise.NoiseInputError) as error:
            print(f"plots: error: {name}: {error}", file=sys.stderr)
            missing.append(name)
    if missing:
        print(f"plots: not made: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
