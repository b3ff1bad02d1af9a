"""Tests of the substrate-tie reach (layout/ties.py) that layout/column.py applies to the column."""

import json
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def found():
    done = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "tests" / "ties_cases.py")], capture_output=True,
                          text=True, check=True)
    cases = {}
    for line in done.stdout.splitlines():
        if line.startswith("{"):
            case = json.loads(line)
            cases[case.pop("case")] = case
    assert len(cases) == 7, done.stdout + done.stderr
    return cases


def test_active_in_reach_passes(found):
    assert found["near"] == {"far": []}


def test_active_out_of_reach_is_found(found):
    assert found["far"] == {"far": [[25.0, 0.0, 26.0, 1.0]]}


def test_part_of_one_shape_out_of_reach(found):
    # the tie's right edge is at 0.78 um: every part past 20.78 um is out of reach, the rest in it
    [box] = found["long"]["far"]
    assert box[0] == pytest.approx(20.78, abs=0.01)
    assert box[1:] == [0.0, 32.0, 1.0]


def test_reach_is_not_square(found):
    assert found["diagonal"] == {"far": [[15.78, 15.78, 16.78, 16.78]]}


def test_n_active_in_nwell_is_not_judged(found):
    assert found["in_nwell"] == {"far": []}


def test_p_active_in_nwell_is_no_tie(found):
    assert found["tie_in_nwell"] == {"far": [[10.0, 0.0, 11.0, 1.0]]}


def test_no_n_active_fails(found):
    assert "no N+ Activ" in found["no_n_active"]["error"]
