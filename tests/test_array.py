"""The array bench's other columns (benches/chip.py): n copies of the column in parallel."""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import chip  # noqa: E402


def copies(name="pair", n=3, case="parallel_cell.spice"):
    return chip.parallel_copies(chip.spice_lines(CASES / case), name, n).split("\n")


@pytest.mark.parametrize("text, value", [("2p", 2e-12), ("3.5e-17", 3.5e-17), ("1meg", 1e6), ("10k", 1e4),
                                         ("0.5pF", 0.5e-12), ("7", 7.0)])
def test_numbers(text, value):
    assert chip.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "", "1.2.3", "p2"])
def test_garbled_number_fails(text):
    with pytest.raises(chip.ChipError, match="not a number"):
        chip.spice_number(text)


def test_devices_multiplied_and_mims_repeated():
    lines = copies()
    assert lines[0] == ".subckt pair_x3 a b vdd vss"
    assert "xm1 a b vss vss sg13_hv_nmos w=1u l=1u ng=1 m=3" in lines
    # an m already there is multiplied, not replaced
    assert "xm2 b b vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=6" in lines
    assert [line for line in lines if "cap_cmim" in line] == [f"xc1_{k} a b cap_cmim w=10u l=10u" for k in range(3)]
    assert "cw1 a vss 6e-12" in lines


def test_child_cell_copied_under_its_own_name():
    lines = copies()
    assert "xin a n1 vdd vss inner_x3" in lines
    assert ".subckt inner_x3 x y vdd vss" in lines
    assert "xm3 x y vss vss sg13_lv_nmos w=1u l=0.13u m=3" in lines
    assert lines.count(".ends inner_x3") == 1 and lines.count(".ends pair_x3") == 1


def test_one_copy_is_the_cell():
    assert "xm1 a b vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1" in copies(n=1)


def test_other_elements_fail():
    with pytest.raises(chip.ChipError, match="r1 a vdd 10k is not a kit MOSFET"):
        copies(case="parallel_resistor.spice")


def test_missing_cell_fails():
    with pytest.raises(chip.ChipError, match="no subcircuit column"):
        copies(name="column")


def test_array_top_replaces_the_stand_in(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    out = chip.array_top(ROOT / "cells" / "serlume_top.spice", CASES / "column_extracted.spice")
    text = out.read_text()
    assert not re.search(r"(?m)^xoth\s", text)
    others = re.findall(r"(?m)^xother\s.*$", text)
    assert len(others) == 1
    words = others[0].split()
    assert words[-1] == "column_x39" and {"pd_other", "col_other", "cmp_other"} <= set(words)
    # the shared lines stay the column's own: RAMP, AZ, AZ_N, the bias and gain lines
    assert {"RAMP", "AZ", "AZ_N", "VBNCOL", "VBNCCOL", "VBPCOL", "VBNKCOL", "VRD_PIX", "AMP_RST"} <= set(words)
    assert "ccol_other col_other VSS 7.8e-11" in text and "ccmp_other cmp_other VSS 3.9e-13" in text
    # their photodiodes take the deck's charge for the other columns, qoth
    assert len(re.findall(r"(?m)^xpd_other\d+ pd_other TX VSS pd_model iph=\{qoth/1u\} ", text)) == 39
    assert re.search(r"(?m)^\.subckt column_x39 ", text) and "m=39" in text
    # includes point at the cells' folder
    assert f".include {ROOT / 'cells' / 'other_columns.spice'}" in text


def test_array_top_without_its_stand_in_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    top = tmp_path / "top.spice"
    top.write_text(re.sub(r"(?m)^xoth\s.*$", "", (ROOT / "cells" / "serlume_top.spice").read_text()))
    with pytest.raises(chip.ChipError, match="0 stand-ins xoth"):
        chip.array_top(top, CASES / "column_extracted.spice")


def test_array_top_separate_columns(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text = chip.array_top(ROOT / "cells" / "serlume_top.spice", CASES / "column_extracted.spice", separate=True).read_text()
    others = re.findall(r"(?m)^xother\d+\s.*$", text)
    assert len(others) == 39
    assert others[5].split()[1] == "pd_other5" and " col_other5 " in others[5] and " cmp_other5 " in others[5]
    assert others[5].split()[-1] == "column"
    assert "ccol_other5 col_other5 VSS 2p" in text and "ccmp_other5 cmp_other5 VSS 10f" in text
    assert "xpd_other5 pd_other5 TX VSS pd_model iph={qoth/1u} " in text
    assert "column_x39" not in text
