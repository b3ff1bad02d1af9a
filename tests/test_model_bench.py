"""The model bench's own checks on its block runs (benches/model.py): runs too short fail."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import chip  # noqa: E402
import model  # noqa: E402


def ramp_run_until(counts):
    times = [model.T_REL2 + n * 5e-9 for n in range(-10, 2 * counts + 1)]
    return times, [1.2 - 0.4e-3 * max(0.0, (t - model.T_REL2) / 10e-9) for t in times]


def test_ramp_over_the_longest_signal_ramp_gives_its_table():
    table = model.ramp_table(*ramp_run_until(1102), "ramp")
    assert len(table) == model.RAMP_COUNTS + 1
    assert table[1000] == pytest.approx(1.2 - 0.4, abs=1e-9)


def test_ramp_run_too_short_fails():
    print("a ramp run of 1000 counts after its release")
    with pytest.raises(chip.ChipError, match="covers 1000 counts after its release; the model needs 1088"):
        model.ramp_table(*ramp_run_until(1000), "ramp")


def test_follower_sweep_must_reach_600_mv_below_the_reset_level():
    points = [(1.6 + 0.005 * n, 0.85 * (1.6 + 0.005 * n) - 0.7) for n in range(131)]
    assert len(model.follower_curve(points[::-1], 2.2, "sweep")) == 131
    # from 1.65 V only: 0.55 V below V_R
    with pytest.raises(chip.ChipError, match="down to V_R - 0.6 V"):
        model.follower_curve(points[10:], 2.2, "sweep")
    # up to 2.25 V only, below a reset level of 2.3 V
    with pytest.raises(chip.ChipError, match="down to V_R - 0.6 V"):
        model.follower_curve(points, 2.3, "sweep")


def straight_amp_table(low, high):
    """(column fall, output fall) rows of a gain of 8, every 0.1 mV from low to high (V)."""
    return [(n * 1e-4, 8 * n * 1e-4) for n in range(round(low * 1e4), round(high * 1e4) + 1)]


FOLLOWER = [(1.6 + 0.005 * n, 0.85 * (1.6 + 0.005 * n) - 0.7) for n in range(131)]


def test_gain_stage_table_over_the_x8_window_is_kept():
    # FD 70 mV below V_R is a column fall of 59.5 mV on a follower of 0.85
    table = straight_amp_table(-0.005, 0.064)
    assert model.amp_table(table, FOLLOWER, 2.2, "gain stage") == table


@pytest.mark.parametrize("low, high", [(-0.005, 0.055), (-0.0005, 0.064)])
def test_gain_stage_table_short_of_the_window_fails(low, high):
    print(f"a gain stage table from {low * 1e3:.1f} to {high * 1e3:.1f} mV of column fall")
    with pytest.raises(chip.ChipError, match=r"the model needs -1.00..59.50 mV"):
        model.amp_table(straight_amp_table(low, high), FOLLOWER, 2.2, "gain stage")


def test_gain_stage_table_whose_column_fall_does_not_rise_fails():
    table = straight_amp_table(-0.005, 0.064)
    table[100] = table[99]
    with pytest.raises(chip.ChipError, match="does not rise"):
        model.amp_table(table, FOLLOWER, 2.2, "gain stage")


def conversion(code, ovf=False, counts=0.0, neg=False):
    return {"code": code, "ovf": ovf, "counts": counts, "neg": neg}


def test_agreement_of_unequal_codes_in_both_orders():
    assert model.compared(conversion(205, counts=205.3), conversion(201), "x1") == (4, None)
    assert model.compared(conversion(201, counts=201.2), conversion(205), "x1") == (4, None)


@pytest.mark.parametrize("measured, found", [
    (conversion(1023, ovf=True, counts=1030.0), conversion(1023, ovf=True)),  # both overflowed: equal codes
    (conversion(1023, ovf=True, counts=1030.0), conversion(900)),
    (conversion(900, counts=900.1), conversion(1023, ovf=True)),
    (conversion(1023, counts=None), conversion(1023)),                        # no crossing in the transistors
])
def test_overflowed_agreement_conversion_gives_no_figure(measured, found):
    agree, why = model.compared(measured, found, "x8")
    assert agree is None
    assert "no x8 agreement figures" in why
