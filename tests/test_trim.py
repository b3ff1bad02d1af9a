"""The trim procedure (serlume/trim.py) on stand-in chips with a known slope."""

import pytest

from serlume import trim


# The stand-in chip's own law: FD moves by 1.0 per volt of VRD, and its segment's gain is its end-point gain.
OWN = {"k_rd": 1.0, "endpoint_per_segment": 1.0}


def fs_error_pct(chip, code):
    """Full-scale error at a code: FS = 1024 / gain, target 0.500 V."""
    return (1024 / chip.gain(code) / 0.5 - 1) * 100


# Noiseless codes are integers: one code of quantization on the difference of the 20 and 110 mV
# conversions (about 184 codes, 0.54%) is 0.35 of a step near code 3 and 0.49 near code 28.
# Centre 3.2 is 0.3 from a half code, and the noiseless chip lands on 4 there; on silicon, reset
# kTC dithers the codes and 1024 pairs round it (test_noise_rounds_where_quantization_missed).
MISSED_NOISELESS = pytest.mark.xfail(strict=True, reason="noiseless codes quantized: 3.2 lands on code 4 (FS +1.23%)")


@pytest.mark.parametrize("centre, expected", [(12.25, 12), (12.75, 13), pytest.param(3.2, 3, marks=MISSED_NOISELESS),
                                              (3.8, 4), (27.85, 28), (27.15, 27), (0.2, 0), (30.8, 31)])
def test_rounds_to_the_nearest_code_from_both_sides(centre, expected):
    chip = trim.StandInChip(centre)
    result = trim.trim(chip, vrd_t=2.0, **OWN)
    assert result.code == expected
    # Within half a step (0.65% at the low end) plus the code quantization of one pair:
    assert abs(fs_error_pct(chip, result.code)) < 0.85


def test_noise_rounds_where_quantization_missed():
    # reset kTC of about 3.4 codes rms on each conversion, 1024 pairs a trial, as on silicon
    assert trim.trim(trim.StandInChip(3.2, sigma=3.4, seed=3), vrd_t=2.0, **OWN).code == 3


def test_plain_truncation_would_miss():
    # A keep/clear bisection without the half-step offset lands on 12 here, a whole 1% away.
    chip = trim.StandInChip(12.8)
    assert trim.trim(chip, vrd_t=2.0, **OWN).code == 13
    assert abs(fs_error_pct(chip, 13)) < 0.3 < abs(fs_error_pct(chip, 12))


def test_gain_direction():
    # More current, steeper ramp, fewer codes a volt: a sign error in the decision would walk to 0 or 31.
    chip = trim.StandInChip(16.4)
    result = trim.trim(chip, vrd_t=2.0, **OWN)
    assert result.code == 16
    assert [t.code for t in result.trials] == [16, 24, 20, 18, 17]
    assert [t.kept for t in result.trials] == [True, False, False, False, False]


def test_noisy_codes_averaged():
    # reset kTC: ~4.8 codes rms on the difference of two trim conversions (about 3.4 codes on each)
    assert trim.trim(trim.StandInChip(12.3, sigma=3.4, seed=7), vrd_t=2.0, pairs=1024, **OWN).code == 12
    assert trim.trim(trim.StandInChip(12.7, sigma=3.4, seed=8), vrd_t=2.0, pairs=1024, **OWN).code == 13


def test_noise_without_averaging_can_miss():
    # The same noise, one pair a trial: over 20 seeds some land a code away; that is why pairs >= 1024.
    codes = {trim.trim(trim.StandInChip(12.45, sigma=3.4, seed=seed), vrd_t=2.0, pairs=1, **OWN).code for seed in range(20)}
    assert codes != {12}


def test_failed_conversion_chooses_no_code():
    with pytest.raises(trim.TrimError, match="trial code 24"):
        trim.trim(trim.StandInChip(20.0, fail_at=24), vrd_t=2.0, pairs=1, **OWN)


def test_garbled_code_chooses_no_code():
    class Garbled(trim.StandInChip):
        def trial(self, code, vrd_t, delta1, delta2):
            return (10, float("nan"))
    with pytest.raises(trim.TrimError, match="not a code"):
        trim.trim(Garbled(10.0), vrd_t=2.0, **OWN)


def test_bad_steps_rejected():
    with pytest.raises(trim.TrimError):
        trim.trim(trim.StandInChip(10.0), vrd_t=2.0, delta1=0.13, delta2=0.02, **OWN)


def test_endpoint_correction_moves_the_code_its_way():
    # an end-point gain 1% above the segment's needs 1% more current: code 12.25 -> 13.0
    assert trim.trim(trim.StandInChip(12.25), vrd_t=2.0, k_rd=1.0, endpoint_per_segment=1.01).code == 13
    # 2% below: 10.8 -> 11
    assert trim.trim(trim.StandInChip(12.25), vrd_t=2.0, k_rd=1.0, endpoint_per_segment=0.98).code == 11
    assert trim.trim(trim.StandInChip(12.25), vrd_t=2.0, **OWN).code == 12


def test_defaults_are_the_documented_procedure():
    # The datasheet's procedure: resets 20 and 110 mV below VRD_T, k_RD 0.990, end-point factor 1.0043.
    assert (trim.DELTA1, trim.DELTA2, trim.K_RD, trim.ENDPOINT_PER_SEGMENT) == (0.020, 0.110, 0.990, 1.0043)

    class Documented(trim.StandInChip):
        """FD moves by 0.990 per volt of VRD, and the segment's gain is the end-point gain / 1.0043."""

        steps = set()

        def trial(self, code, vrd_t, delta1, delta2):
            self.steps.add((vrd_t, delta1, delta2))
            segment = self.gain(code) / 1.0043
            return tuple(round(self.offset + segment * 0.990 * d) for d in (delta1, delta2))

    # Called with a chip and VRD_T alone, the trim lands on the chip's own code; the old defaults
    # (k_RD 1.0, factor 1.0) land a code low.
    chip = Documented(12.0)
    assert trim.trim(chip, trim.VRD_T).code == 12
    assert chip.steps == {(trim.VRD_T, 0.020, 0.110)}
