"""The transfer figures (serlume/transfer.py): INL, full scale, transitions, look-up, parameter files."""

import math
import pathlib

import pytest

from serlume import transfer

CASES = pathlib.Path(__file__).parent / "cases"
LSB = 0.5 / 1024


def straight(lsb=LSB, offset=0.0):
    return {k: offset + k * lsb for k in range(1, 1024)}


def test_straight_transfer_has_no_inl():
    print("straight transfer: INL 0, full scale 500 mV")
    worst, _ = transfer.inl(straight(offset=0.3e-3))
    assert worst == pytest.approx(0, abs=1e-9)
    assert transfer.full_scale(straight()) == pytest.approx(0.500, rel=1e-12)


def test_bow_of_known_size():
    # a parabolic bow of 1 mV at mid-scale: 0.2% of a 500 mV full scale, at code 512
    bow = 1e-3
    levels = {k: k * LSB + 4 * bow * (k - 1) / 1022 * (1 - (k - 1) / 1022) for k in range(1, 1024)}
    worst, at = transfer.inl(levels)
    print(f"bow of 1 mV: INL {worst:.4f}% at code {at}")
    assert worst == pytest.approx(0.2, rel=1e-3)
    assert at in (511, 512)
    # the same bow downwards comes back with its sign
    levels = {k: 2 * k * LSB - v for k, v in levels.items()}
    assert transfer.inl(levels)[0] == pytest.approx(-0.2, rel=1e-3)


def test_slope_error_of_two_percent():
    fs = transfer.full_scale(straight(lsb=LSB * 1.02, offset=1e-3))
    assert transfer.fs_error_pct(fs) == pytest.approx(2.0, rel=1e-9)
    assert transfer.fs_error_pct(transfer.full_scale(straight(lsb=LSB * 0.98))) == pytest.approx(-2.0, rel=1e-9)


def test_worst_picked_in_both_orders():
    for first, second in ((100, 900), (900, 100)):
        levels = straight()
        levels[first] += 0.3 / 100 * 0.5   # +0.3% FS
        levels[second] -= 0.5 / 100 * 0.5  # -0.5% FS
        worst, at = transfer.inl(levels)
        assert (round(worst, 6), at) == (-0.5, second)


def ideal_sweep(lsb, step, top=1030):
    swings = [-2 * lsb + n * step for n in range(int((top * lsb) / step))]
    codes = [max(0, min(1023, math.floor(s / lsb + 0.5))) for s in swings]
    return swings, codes


def test_transitions_from_a_sweep():
    swings, codes = ideal_sweep(LSB, LSB / 4)
    levels = transfer.transition_levels(swings, codes)
    assert len(levels) == 1023
    # the ideal quantizer's transitions lie at (k - 1/2) LSB; the sweep finds each within an eighth
    assert max(abs(levels[k] - (k - 0.5) * LSB) for k in levels) <= LSB / 8 + 1e-15
    assert abs(transfer.inl(levels)[0]) < 0.02


def test_swapped_sign_is_caught():
    swings, codes = ideal_sweep(LSB, LSB / 2)
    with pytest.raises(transfer.TransferError, match="swapped"):
        transfer.transition_levels(swings, codes[::-1])
    with pytest.raises(transfer.TransferError, match="swapped"):
        transfer.endpoint_lsb({k: -v for k, v in straight().items()})


def test_swapped_edge_is_caught():
    # one transition placed on the wrong side: the code falls back by one
    swings, codes = ideal_sweep(LSB, LSB / 2)
    index = codes.index(300)
    codes[index + 1] = 299
    with pytest.raises(transfer.TransferError, match="falls from 300 to 299"):
        transfer.transition_levels(swings, codes)


def test_sweep_that_misses_the_ends_fails():
    swings, codes = ideal_sweep(LSB, LSB / 2, top=900)
    with pytest.raises(transfer.TransferError, match="reach 1023"):
        transfer.transition_levels(swings, codes)


def test_lookup_never_extrapolates():
    xs, ys = [1.0, 2.0, 3.0], [10.0, 30.0, 20.0]
    assert transfer.lookup(xs, ys, 1.5) == pytest.approx(20.0)
    assert transfer.lookup(xs, ys, 2.75) == pytest.approx(22.5)
    assert transfer.lookup(xs, ys, 3.0) == pytest.approx(20.0)
    for x in (0.999, 3.001):
        with pytest.raises(transfer.TransferError, match="outside the simulated"):
            transfer.lookup(xs, ys, x)
    with pytest.raises(transfer.TransferError, match="rise"):
        transfer.lookup([1.0, 1.0, 2.0], ys, 1.5)


def test_agreement():
    assert transfer.agreement_lsb(201, 204) == 3
    assert transfer.agreement_lsb(204, 201) == 3
    with pytest.raises(transfer.TransferError):
        transfer.agreement_lsb(201, float("nan"))


def test_parameter_file_read_back():
    params = transfer.read_params(CASES / "model_straight.txt")
    assert params.scalars["c_fd_f"] == pytest.approx(6.5e-15)
    assert len(params.ramp) == 1101 and len(params.follower) == 181
    # I = (62 + code) units: code 16 against code 31
    assert params.slope_ratio(16) == pytest.approx(78 / 93)


def test_parameter_file_written_and_read(tmp_path):
    params = transfer.read_params(CASES / "model_straight.txt")
    again = transfer.read_params(params.write(tmp_path / "again.txt", "copy"))
    assert again.scalars == params.scalars and again.ramp == pytest.approx(params.ramp)
    assert again.amp == params.amp and again.amp_noise == params.amp_noise == {3: pytest.approx(0.2e-3)}
    assert len(params.amp[3]) == 111 and params.amp[3][-1] == pytest.approx((0.1, 0.8))


def test_gain_stage_table_without_its_read_noise_fails():
    with pytest.raises(transfer.TransferError, match="each of 1..3 needs both or neither"):
        transfer.read_params(CASES / "model_amp_no_noise.txt")


def test_gain_stage_table_must_rise():
    params = transfer.read_params(CASES / "model_straight.txt")
    params.amp[3] = params.amp[3][::-1]
    with pytest.raises(transfer.TransferError, match="column's fall rising"):
        params.check()


@pytest.mark.parametrize("name, message", [("model_no_kdr.txt", "no k_rd"), ("model_garbled.txt", "not a number"),
                                           ("model_missing.txt", "no file")])
def test_bad_parameter_file_fails(name, message):
    with pytest.raises(transfer.TransferError, match=message):
        transfer.read_params(CASES / name)


# Gain ratio of x8 over x1 from step and dark conversions
def test_gain_ratio_known_answer():
    # x1: 200 counts for 0.1 V over a dark of 5 counts at a 2 mV pedestal; x8: 8 times the gain
    step1, dark1 = (5 + 2000 * 0.098, 0.100), (5.0, 0.002)
    step8, dark8 = (40 + 16000 * 0.0125, 0.0145), (40.0, 0.002)
    assert transfer.gain_ratio(step1, dark1, step8, dark8) == pytest.approx(8.0, rel=1e-9)


def test_gain_ratio_order_of_the_gains():
    step1, dark1 = (201.0, 0.1), (1.0, 0.0)
    step8, dark8 = (101.0, 0.0125), (1.0, 0.0)
    assert transfer.gain_ratio(step1, dark1, step8, dark8) == pytest.approx(4.0)
    assert transfer.gain_ratio(step8, dark8, step1, dark1) == pytest.approx(0.25)


def test_gain_ratio_swapped_step_and_dark_fails():
    with pytest.raises(transfer.TransferError, match="a step lowers FD"):
        transfer.gain_ratio((1.0, 0.0), (201.0, 0.1), (101.0, 0.0125), (1.0, 0.0))


def test_gain_ratio_falling_count_fails():
    with pytest.raises(transfer.TransferError, match="swapped sign"):
        transfer.gain_ratio((1.0, 0.1), (201.0, 0.0), (101.0, 0.0125), (1.0, 0.0))


@pytest.mark.parametrize("bad", [(None, 0.1), (float("nan"), 0.1), (100.0, float("inf"))])
def test_gain_ratio_missing_count_fails(bad):
    with pytest.raises(transfer.TransferError, match="no count"):
        transfer.gain_ratio((201.0, 0.1), (1.0, 0.0), bad, (1.0, 0.0))
