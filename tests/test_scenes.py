"""The trim bench's scene figures (benches/chip.py, scene_figures): flat field and dark frame."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import chip  # noqa: E402


def result(code, counts, dfd):
    return {"code": code, "counts": counts, "dfd": dfd}


# 2000 counts per volt: 100 mV gives 200, a 2 mV dark step 4 LSB
ALONE = result(200, 200.0, 0.100)


def test_known_answer():
    figures = chip.scene_figures(ALONE, result(206, 206.3, 0.100), result(3, 3.2, 0.002))
    assert figures["code_100mv"] == pytest.approx(200.0)
    assert figures["flat_code_100mv"] == pytest.approx(206.0)
    # from the crossings, not the rounded codes
    assert figures["flat_less_alone_counts"] == pytest.approx(6.3)
    assert figures["dark_own_step_lsb"] == pytest.approx(4.0)
    assert figures["dark_less_own_lsb"] == pytest.approx(-0.8)
    assert figures["dark_neg"] == 0


def test_codes_referred_to_their_own_steps():
    # the flat field's step is 5% smaller: the same count is 5% more per 100 mV
    figures = chip.scene_figures(ALONE, result(200, 200.0, 0.095), result(0, 0.0, 0.0))
    assert figures["flat_less_alone_counts"] == pytest.approx(200 / 0.95 - 200)
    assert figures["flat_code_100mv"] == pytest.approx(200 / 0.95 * 1.0)


def test_signs_both_ways():
    # a dark result below zero against a positive own step, and above it against a negative one
    below = chip.scene_figures(ALONE, ALONE, result(-1, -2.0, 0.001))
    above = chip.scene_figures(ALONE, ALONE, result(1, 1.0, -0.001))
    assert below["dark_less_own_lsb"] == pytest.approx(-4.0) and below["dark_neg"] == 1
    assert above["dark_less_own_lsb"] == pytest.approx(3.0) and above["dark_neg"] == 0
    # flat below and above the lone conversion
    assert chip.scene_figures(ALONE, result(198, 198.0, 0.1), ALONE)["flat_less_alone_counts"] == pytest.approx(-2.0)
    assert chip.scene_figures(ALONE, result(202, 202.0, 0.1), ALONE)["flat_less_alone_counts"] == pytest.approx(2.0)


@pytest.mark.parametrize("which", [0, 1, 2])
def test_missing_count_fails(which):
    scenes = [dict(ALONE), dict(ALONE), result(0, 0.5, 0.001)]
    scenes[which]["counts"] = None
    with pytest.raises(chip.ChipError, match="no crossing count"):
        chip.scene_figures(*scenes)


def test_lit_step_out_of_range_fails():
    with pytest.raises(chip.ChipError, match="flat field conversion is 50.00 mV"):
        chip.scene_figures(ALONE, result(100, 100.0, 0.050), result(0, 0.0, 0.0))


def test_other_columns_charges_need_the_array(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "3.3"), ("SIGNOFF_VDDD", "1.2"),
                        ("SIGNOFF_NETLIST", str(ROOT / "tests" / "cases" / "column_extracted.spice"))):
        monkeypatch.setenv(name, value)
    with pytest.raises(chip.ChipError, match="other columns' charges"):
        chip.conversions("x", 16, [(0, chip.Q_100MV)], others=[chip.Q_100MV])
    with pytest.raises(chip.ChipError, match="other columns' charges"):
        chip.conversions("x", 16, [(0, chip.Q_100MV)], array=True, others=[0.0, 0.0])


def fake_runs(monkeypatch, tmp_path, outcomes):
    """run_circuit replaced by one that writes each attempt's log from outcomes: 'ok', 'fallback' (the
    operating point by the transient fallback, no error), 'fallback-error' or 'error'."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(chip, "circuit_part", lambda array: "* circuit")
    tried = []

    def run_circuit(name, title, circuit, control, at_trim_condition=False):
        outcome = outcomes[len(tried)]
        tried.append(control.split("\n")[0])
        log = f"Warning: {chip.OP_FALLBACK}\n" if outcome.startswith("fallback") else "Note: Dynamic gmin stepping completed\n"
        (tmp_path / f"{name}.log").write_text(log)
        if outcome.endswith("error"):
            raise chip.ChipError(f"ngspice failed in {name}")
        return ["conversion 1 code 7 neg 0 ovf 0 done 1"]

    monkeypatch.setattr(chip, "run_circuit", run_circuit)
    return tried


def test_array_deck_runs_again_at_the_next_factor(monkeypatch, tmp_path):
    tried = fake_runs(monkeypatch, tmp_path, ["fallback", "fallback-error", "ok"])
    assert chip.run_deck("d", {"a": 1}, "tran 2n 1u", array=True) == ["conversion 1 code 7 neg 0 ovf 0 done 1"]
    assert tried == [f"option gminfactor={factor}" for factor in chip.ARRAY_GMIN_FACTORS]


def test_array_deck_without_an_operating_point_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, ["fallback"] * 3)
    with pytest.raises(chip.ChipError, match="no operating point by gmin stepping"):
        chip.run_deck("d", {"a": 1}, "tran 2n 1u", array=True)


def test_array_deck_error_with_its_operating_point_is_not_retried(monkeypatch, tmp_path):
    tried = fake_runs(monkeypatch, tmp_path, ["error", "ok", "ok"])
    with pytest.raises(chip.ChipError, match="ngspice failed in d"):
        chip.run_deck("d", {"a": 1}, "tran 2n 1u", array=True)
    assert len(tried) == 1


def test_single_column_deck_runs_once_as_written(monkeypatch, tmp_path):
    tried = fake_runs(monkeypatch, tmp_path, ["fallback", "ok", "ok"])
    chip.run_deck("d", {"a": 1}, "tran 2n 1u")
    assert tried == ["tran 2n 1u"]
