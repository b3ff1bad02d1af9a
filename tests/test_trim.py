"""The trim procedure (serlume/trim.py) on stand-in chips with a known slope."""

import pytest

from serlume import trim


def fs_error_pct(chip, code):
    """Full-scale error at a code: FS = 1024 / gain, target 0.500 V."""
    return (1024 / chip.gain(code) / 0.5 - 1) * 100


@pytest.mark.parametrize("centre, expected", [(12.25, 12), (12.75, 13), (3.2, 3), (3.8, 4), (27.85, 28), (27.15, 27),
                                              (0.2, 0), (30.8, 31)])
def test_rounds_to_the_nearest_code_from_both_sides(centre, expected):
    chip = trim.StandInChip(centre)
    result = trim.trim(chip, vrd_t=2.0)
    assert result.code == expected
    # Codes are integers: one code of quantization on the difference (0.44%) is up to 0.4 of a step
    # near code 28, so the centres stand 0.15 or more from a half code.
    # Within half a step (0.65% at the low end) plus the code quantization of one pair:
    assert abs(fs_error_pct(chip, result.code)) < 0.85


def test_plain_truncation_would_miss():
    # A keep/clear bisection without the half-step offset lands on 12 here, a whole 1% away.
    chip = trim.StandInChip(12.8)
    assert trim.trim(chip, vrd_t=2.0).code == 13
    assert abs(fs_error_pct(chip, 13)) < 0.3 < abs(fs_error_pct(chip, 12))


def test_gain_direction():
    # More current, steeper ramp, fewer codes a volt: a sign error in the decision would walk to 0 or 31.
    chip = trim.StandInChip(16.4)
    result = trim.trim(chip, vrd_t=2.0)
    assert result.code == 16
    assert [t.code for t in result.trials] == [16, 24, 20, 18, 17]
    assert [t.kept for t in result.trials] == [True, False, False, False, False]


def test_noisy_codes_averaged():
    # reset kTC: ~4.8 codes rms on the difference of two trim conversions (about 3.4 codes on each)
    assert trim.trim(trim.StandInChip(12.3, sigma=3.4, seed=7), vrd_t=2.0, pairs=1024).code == 12
    assert trim.trim(trim.StandInChip(12.7, sigma=3.4, seed=8), vrd_t=2.0, pairs=1024).code == 13


def test_noise_without_averaging_can_miss():
    # The same noise, one pair a trial: over 20 seeds some land a code away; that is why pairs >= 1024.
    codes = {trim.trim(trim.StandInChip(12.45, sigma=3.4, seed=seed), vrd_t=2.0, pairs=1).code for seed in range(20)}
    assert codes != {12}


def test_failed_conversion_chooses_no_code():
    with pytest.raises(trim.TrimError, match="trial code 24"):
        trim.trim(trim.StandInChip(20.0, fail_at=24), vrd_t=2.0, pairs=1)


def test_garbled_code_chooses_no_code():
    class Garbled(trim.StandInChip):
        def trial(self, code, vrd_t, delta1, delta2):
            return (10, float("nan"))
    with pytest.raises(trim.TrimError, match="not a code"):
        trim.trim(Garbled(10.0), vrd_t=2.0)


def test_bad_steps_rejected():
    with pytest.raises(trim.TrimError):
        trim.trim(trim.StandInChip(10.0), vrd_t=2.0, delta1=0.13, delta2=0.02)


def test_endpoint_correction_moves_the_code_its_way():
    # an end-point gain 1% above the segment's needs 1% more current: code 12.25 -> 13.0
    assert trim.trim(trim.StandInChip(12.25), vrd_t=2.0, endpoint_per_segment=1.01).code == 13
    # 2% below: 10.8 -> 11
    assert trim.trim(trim.StandInChip(12.25), vrd_t=2.0, endpoint_per_segment=0.98).code == 11
    assert trim.trim(trim.StandInChip(12.25), vrd_t=2.0).code == 12
