"""The gain-drift bench's deck and figures (benches/gaindrift.py)."""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import chip  # noqa: E402
import gaindrift  # noqa: E402


@pytest.fixture
def run_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# Deck
@pytest.mark.parametrize("netlist, fd", [(ROOT / "cells" / "column.spice", "xa.xcol.xpix.fd"),
                                         (CASES / "column_extracted.spice", "xa.xcol.xpix_fd")])
def test_deck_probes_fd_by_its_name_in_the_netlist(run_env, netlist, fd):
    name = chip.probe_name(gaindrift.FD, netlist)
    assert name == fd
    lines = gaindrift.deck_text(name).split("\n")
    assert lines[0].startswith("* gaindrift:")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert lines.count(f"set fd = {fd}") == 1
    assert [line for line in lines if "xpix" in line] == [f"set fd = {fd}"]
    assert sum("v($fd)" in line for line in lines) == 3
    assert lines[-2:] == [".end", ""]


def test_deck_includes_are_absolute_and_present(run_env):
    includes = re.findall(r"(?m)^\.include (\S+)$", gaindrift.deck_text("xa.xcol.xpix_fd"))
    assert includes[:2] == ["/run/header.spice", "/run/cells.spice"]
    assert len(includes) == 4
    for path in includes[2:]:
        assert pathlib.Path(path).is_absolute() and pathlib.Path(path).is_file()


def test_template_without_its_fd_line_fails(run_env, monkeypatch):
    monkeypatch.setattr(gaindrift, "DECK", CASES / "gaindrift_no_fd.sp")
    with pytest.raises(chip.ChipError, match="0 lines 'set fd = NODE'"):
        gaindrift.deck_text("xa.xcol.xpix_fd")


def test_deck_without_run_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(chip.ChipError, match="SIGNOFF_CORNER is not set"):
        gaindrift.deck_text("xa.xcol.xpix_fd")


# Figures
def test_figures_of_a_recorded_run():
    found = gaindrift.figures((CASES / "gaindrift_out.txt").read_text())
    assert list(found) == gaindrift.FIGURES
    assert found["gain_drift_pct"] == "0.251072"
    assert found["code_100mv_cold"] == "206.714"
    # the drift is the hot gain over the cold one, less 1
    drift = (float(found["code_100mv_hot"]) / float(found["code_100mv_cold"]) - 1) * 100
    assert float(found["gain_drift_pct"]) == pytest.approx(drift, abs=1e-4)


def test_blank_figure_fails_with_its_name():
    with pytest.raises(chip.ChipError, match="no number for gain_drift_pct"):
        gaindrift.figures((CASES / "gaindrift_failed_out.txt").read_text())


def test_missing_figure_fails_with_its_name():
    text = (CASES / "gaindrift_out.txt").read_text().replace("cmp_drift_pct", "cmp_drift")
    with pytest.raises(chip.ChipError, match="printed cmp_drift_pct 0 times"):
        gaindrift.figures(text)


def test_ngspice_error_is_named_by_its_line(run_env):
    with pytest.raises(chip.ChipError, match=r"\(Error: measure\s+t_late\s+when\(WHEN\) : out of interval\)"):
        chip.run_text("failing_measure", (CASES / "failing_measure.sp").read_text())
    assert (run_env / "failing_measure.log").is_file()
