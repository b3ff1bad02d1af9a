"""Readers and figures of the datasheet's plot generator (doc/plots.py)."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402


def bowed_ramp(bow_volts):
    counts = np.arange(-20, 1401, dtype=float)
    volts = 2.0 - 0.5e-3 * counts + bow_volts * (counts - 10) * (counts - 1088) / 539.0**2
    return counts, volts


def test_endpoint_deviation_known_answer():
    # a drop of 0.539 V over counts 10..1088; a bow of -1 mV at the middle is -0.186% of it
    counts, volts = bowed_ramp(1e-3)
    x, deviation, drop = plots.endpoint_deviation(counts, volts)
    assert drop == pytest.approx(0.539, rel=1e-9)
    assert x[0] == 10 and x[-1] == 1088
    assert deviation[x == 549][0] == pytest.approx(-1e-3 / 0.539 * 100, rel=1e-6)
    assert abs(deviation[0]) < 1e-9 and abs(deviation[-1]) < 1e-9


def test_endpoint_deviation_sign_follows_the_bow():
    _, upward, _ = plots.endpoint_deviation(*bowed_ramp(-1e-3))
    _, downward, _ = plots.endpoint_deviation(*bowed_ramp(1e-3))
    assert upward.max() > 0.18 and downward.min() < -0.18


def test_endpoint_deviation_needs_the_whole_ramp():
    counts, volts = bowed_ramp(0.0)
    with pytest.raises(plots.PlotInputError, match="covers counts"):
        plots.endpoint_deviation(counts[counts < 1000], volts[counts < 1000])
    with pytest.raises(plots.PlotInputError, match="does not fall"):
        plots.endpoint_deviation(counts, -volts)


def test_transfer_case_file():
    codes, fd_mv, inl = plots.read_transfer(CASES / "model_transfer.csv")
    assert len(codes) == 11 and codes[-1] == 1023
    assert fd_mv[-1] == pytest.approx(500.0117)
    assert plots.worst_inl(codes, inl) == (512, pytest.approx(0.2))


@pytest.mark.parametrize("inl", [[0.1, -0.3, 0.2], [0.2, 0.3, -0.1]])
def test_worst_inl_in_both_orders(inl):
    code, value = plots.worst_inl(np.array([0, 512, 1023]), np.array(inl))
    assert code == 512 and abs(value) == pytest.approx(0.3) and value == inl[1]


def test_missing_transfer_names_the_model(tmp_path):
    with pytest.raises(plots.PlotInputError, match="needs the model"):
        plots.read_transfer(tmp_path / "model_transfer.csv")
    with pytest.raises(plots.PlotInputError, match="needs the model"):
        plots.plot_transfer([tmp_path], "tt", tmp_path, None)


def test_garbled_transfer_fails(tmp_path):
    with pytest.raises(plots.PlotInputError, match="header"):
        plots.read_transfer(CASES / "model_transfer_garbled.csv")
    bad = tmp_path / "model_transfer.csv"
    bad.write_text("code,fd_mv,inl_pct\n0,0.5,0\n512,x,0.2\n")
    with pytest.raises(plots.PlotInputError, match="not three numbers"):
        plots.read_transfer(bad)
    bad.write_text("code,fd_mv,inl_pct\n0,250.5,0\n512,0.5,0.2\n")
    with pytest.raises(plots.PlotInputError, match="FD must rise"):
        plots.read_transfer(bad)


def test_missing_bench_output_says_which_run(tmp_path):
    with pytest.raises(plots.PlotInputError, match="signoff sim signoff/serlume.toml ramp --corner tt"):
        plots.find_output([tmp_path], "ramp", "tt", "ramp_code16.txt")


def test_cell_view():
    assert plots.cell_view(CASES / "column_extracted.spice", "column") == "extracted column"
    assert plots.cell_view(ROOT / "cells" / "column.spice", "column") == "schematic column"
    with pytest.raises(plots.PlotInputError, match="holds no column"):
        plots.cell_view(ROOT / "cells" / "bias.spice", "column")


def test_mean_weight_known_answers():
    # far below 1/T the weight is (2 pi f T)^2; its mean over a wide band far above is 2
    t_cds = 1e-6
    low = plots.mean_weight(np.array([99.0]), np.array([101.0]), t_cds)[0]
    assert low == pytest.approx((2 * np.pi * 100 * t_cds) ** 2, rel=1e-3)
    assert plots.mean_weight(np.array([1e8]), np.array([2e8]), t_cds)[0] == pytest.approx(2.0, rel=1e-3)
