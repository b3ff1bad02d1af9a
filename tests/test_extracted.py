"""Tests of the merge of parallel fingers in the extracted column (layout/extracted.py)."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import extracted  # noqa: E402

CASES = ROOT / "tests" / "cases"


def merged_of(tmp_path, name):
    target = tmp_path / "merged.spice"
    assert extracted.main([str(CASES / name), str(target)]) == 0
    return target.read_text()


def devices(text):
    return [line.split() for line in text.split("\n") if line.startswith("XM")]


def test_parallel_fingers_merge_either_way_round(tmp_path):
    # X0, X1 (drain and source swapped) and X2 are one device of 4 um; X3 has another length
    found = devices(merged_of(tmp_path, "extracted_fingers.spice"))
    nmos = [words for words in found if words[5] == "sg13_hv_nmos"]
    assert len(nmos) == 2
    merged = next(words for words in nmos if "l=1u" in words)
    assert "w=4u" in merged and "ng=3" in merged
    # the swapped finger's junctions follow its terminals: drains on OUT 3 x 0.34 pF
    assert "ad=1.02p" in merged and "as=0.57p" in merged
    assert merged[1:5] == ["OUT", "IN", "TAIL", "VSS"]


def test_dummy_on_one_net_dropped_and_capacitors_kept(tmp_path):
    text = merged_of(tmp_path, "extracted_fingers.spice")
    assert not any(words[1:5] == ["VSS"] * 4 for words in devices(text))
    assert len(devices(text)) == 3
    for line in ("X6 IN TAIL cap_cmim l=8u w=8u", "C0 IN VSS 1.5f", "C1 OUT TAIL 0.25f"):
        assert line in text
    assert text.rstrip().endswith(".ends pair")


def test_missing_netlist_fails(tmp_path):
    assert extracted.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_device_without_its_junctions_fails(tmp_path):
    assert extracted.main([str(CASES / "extracted_garbled.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_scale_suffix():
    assert extracted.value("0.34p") == pytest.approx(0.34e-12)
    assert extracted.value("2.68u") == pytest.approx(2.68e-6)
    with pytest.raises(extracted.ExtractionError):
        extracted.value("3.1x")
