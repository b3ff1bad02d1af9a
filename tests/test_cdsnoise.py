"""Known answers for the CDS-weighted noise integrator (serlume/cdsnoise.py)."""

import math
import pathlib
import subprocess
import sys

import pytest

from serlume import cdsnoise

CASES = pathlib.Path(__file__).parent / "cases"
T = 3.7e-6


def fd_noise(spectrum, t_cds=T, limit=1e10):
    figures, gain, _ = cdsnoise.read_noise(CASES / spectrum, CASES / "gain_2.txt", t_cds, [limit], f_lo=1.0)
    assert gain == pytest.approx(2.0)
    return figures[limit]


def test_white_psd_known_answer():
    # integral_1^fhi S0 2(1 - cos 2 pi f T) df = 2 S0 [(fhi - 1) - (sin(w fhi) - sin(w))/w], w = 2 pi T
    s0, fhi, w = 1e-14, 1e9, 2 * math.pi * T
    exact = 2 * s0 * ((fhi - 1) - (math.sin(w * fhi) - math.sin(w)) / w)
    assert fd_noise("white_1e-7.txt", limit=fhi) == pytest.approx(math.sqrt(exact) / 2, rel=1e-4)
    # about 2.236 mV at FD: a lost factor of 2 in the weight or the gain moves it by 41% or 100%
    assert fd_noise("white_1e-7.txt", limit=fhi) * 1e3 == pytest.approx(2.2361, rel=1e-3)


@pytest.mark.parametrize("spectrum, pole", [("pole_1e-6_100k.txt", 1e5), ("pole_1e-6_10k.txt", 1e4)])
def test_one_pole_psd_known_answer(spectrum, pole):
    # design-review R2: pi S f_p (1 - exp(-2 pi f_p T)), S = (1e-6)^2 V^2/Hz
    exact = math.pi * 1e-12 * pole * (1 - math.exp(-2 * math.pi * pole * T))
    assert fd_noise(spectrum) == pytest.approx(math.sqrt(exact) / 2, rel=2e-3)


def test_time_between_samples_matters():
    # With f_p T = 0.037 the CDS weight cuts most of the pole's noise: doubling T raises the figure by 34%.
    short, long = fd_noise("pole_1e-6_10k.txt", T), fd_noise("pole_1e-6_10k.txt", 2 * T)
    exact = math.sqrt((1 - math.exp(-4 * math.pi * 1e4 * T)) / (1 - math.exp(-2 * math.pi * 1e4 * T)))
    assert long / short == pytest.approx(exact, rel=2e-3)
    assert long / short > 1.3


def test_upper_limit_beyond_the_data_fails():
    with pytest.raises(cdsnoise.NoiseInputError, match="covers"):
        fd_noise("white_1e-7.txt", limit=1e11)


def test_missing_file_fails():
    with pytest.raises(cdsnoise.NoiseInputError, match="no file"):
        cdsnoise.read_noise(CASES / "absent.txt", CASES / "gain_2.txt", T, [1e9])


def test_garbled_file_fails():
    with pytest.raises(cdsnoise.NoiseInputError, match="not a line of numbers"):
        cdsnoise.read_noise(CASES / "garbled.txt", CASES / "gain_2.txt", T, [1e9])


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "serlume.cdsnoise", *map(str, args)], capture_output=True, text=True,
                          cwd=pathlib.Path(__file__).parent.parent)


def test_command_line_prints_figure_at_two_limits():
    done = run_cli("--psd", CASES / "pole_1e-6_100k.txt", "--gain", CASES / "gain_2.txt", "--tcds", T,
                   "--flo", 1, "--fhi", 1e9, "--fhi", 1e10)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line and not line.startswith("*"))
    exact = math.sqrt(math.pi * 1e-12 * 1e5 * (1 - math.exp(-2 * math.pi * 1e5 * T))) / 2 * 1e3
    assert float(figures["read_noise_mv"]) == pytest.approx(exact, rel=2e-3)
    assert float(figures["read_noise_limit_change_pct"]) < 0.1


@pytest.mark.parametrize("spectrum", ["absent.txt", "garbled.txt"])
def test_command_line_fails_on_bad_input(spectrum):
    done = run_cli("--psd", CASES / spectrum, "--gain", CASES / "gain_2.txt", "--tcds", T, "--fhi", 1e9)
    assert done.returncode != 0
    assert "read_noise_mv" not in done.stdout
    assert "error" in done.stderr


def figures_of(done):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in done.stdout.splitlines() if " = " in line and not line.startswith("*"))}


def test_interval_from_the_timing_table():
    assert cdsnoise.sample_interval_counts(CASES / "sequencer_timing.sv") == 172


def test_amplified_interval_adds_the_gain_stage_settle():
    assert cdsnoise.sample_interval_counts(CASES / "sequencer_timing_hg.sv") == 172
    assert cdsnoise.sample_interval_counts(CASES / "sequencer_timing_hg.sv", amplified=True) == 192


def test_amplified_interval_without_its_entry_fails():
    with pytest.raises(cdsnoise.NoiseInputError, match="T_HG is defined 0 times"):
        cdsnoise.sample_interval_counts(CASES / "sequencer_timing.sv", amplified=True)


@pytest.mark.parametrize("table, message", [("absent.sv", "no file"), ("sequencer_no_r2.sv", "T_R2 is defined 0 times"),
                                            ("sequencer_swapped.sv", "must follow")])
def test_bad_timing_table_fails(table, message):
    with pytest.raises(cdsnoise.NoiseInputError, match=message):
        cdsnoise.sample_interval_counts(CASES / table)
    done = run_cli("--psd", CASES / "pole_1e-6_10k.txt", "--gain", CASES / "gain_2.txt", "--timing", CASES / table,
                   "--flo", 1, "--fhi", 1e9)
    assert done.returncode != 0 and "read_noise_mv" not in done.stdout


def test_worst_at_full_scale_for_a_low_pole():
    # 1/f-like: the longest interval, (172 + 1023) x 10 ns at code 1023, is the worst; dark is 1.72 us
    done = run_cli("--psd", CASES / "pole_1e-6_10k.txt", "--gain", CASES / "gain_2.txt",
                   "--timing", CASES / "sequencer_timing.sv", "--flo", 1, "--fhi", 1e9, "--fhi", 1e10)
    assert done.returncode == 0, done.stderr
    figures = figures_of(done)
    assert figures["tcds_dark_us"] == pytest.approx(1.72)
    assert figures["tcds_worst_us"] == pytest.approx(11.95)
    assert figures["read_noise_mv"] == pytest.approx(fd_noise("pole_1e-6_10k.txt", 11.95e-6) * 1e3, rel=1e-6)
    assert figures["read_noise_dark_mv"] == pytest.approx(fd_noise("pole_1e-6_10k.txt", 1.72e-6) * 1e3, rel=1e-6)
    assert figures["read_noise_mv"] > 1.5 * figures["read_noise_dark_mv"]


def test_worst_at_dark_for_a_band_at_half_the_dark_rate():
    # the weight 2 (1 - cos 2 pi f T) peaks at T = 1/(2 f): code 0 is the worst, not the last code tried
    done = run_cli("--psd", CASES / "band_290k.txt", "--gain", CASES / "gain_2.txt",
                   "--timing", CASES / "sequencer_timing.sv", "--flo", 1, "--fhi", 1e9)
    assert done.returncode == 0, done.stderr
    figures = figures_of(done)
    assert figures["tcds_worst_us"] == pytest.approx(1.72)
    assert figures["read_noise_mv"] == pytest.approx(figures["read_noise_dark_mv"])
    assert figures["read_noise_mv"] > fd_noise("band_290k.txt", 11.95e-6, limit=1e9) * 1e3
