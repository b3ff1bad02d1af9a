"""The chain model (model/, in Icarus with the logic's RTL) on straight test chains of known answer."""

import pathlib
import re
import statistics
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCES = ["model/serlume_chain.sv", "model/serlume_model_tb.sv", "rtl/counter.sv", "rtl/sequencer.sv",
           "rtl/serlume_logic_core.sv"]
C_FD = 6.5e-15


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    out = tmp_path_factory.mktemp("model") / "serlume_model.vvp"
    print("compiling the chain model")
    subprocess.run(["iverilog", "-g2012", "-o", str(out)] + [str(ROOT / name) for name in SOURCES], check=True)
    return out


def run(model, tmp_path, params, jobs, noise=0):
    (tmp_path / "jobs.txt").write_text("\n".join(jobs) + "\n")
    done = subprocess.run(["vvp", "-n", str(model), f"+params={CASES / params}", "+jobs=jobs.txt", f"+noise={noise}",
                           "+seed=3"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = [tuple(float(x) for x in m.groups()) for m in
             re.finditer(r"^conversion \d+ code (\d+) neg (\d) ovf (\d) counts (\S+)$", done.stdout, re.M)]
    return done, found


def step_job(code, step_v, long=1, repeats=1):
    return f"0 {long} {code} 2.2 2.2 {step_v * C_FD * 1e15:.9g} {repeats}"


def test_known_code_of_a_straight_chain(model, tmp_path):
    # 100 mV at FD through a gain of 0.85 onto a ramp of 0.4 mV a count: 212.5 counts
    done, found = run(model, tmp_path, "model_straight.txt", [step_job(16, 0.100), step_job(31, 0.100)])
    print(done.stdout.strip())
    assert done.returncode == 0
    (code16, neg, ovf, counts16), (code31, _, _, counts31) = found
    assert counts16 == pytest.approx(212.5, abs=1e-3)
    assert code16 in (212, 213) and not neg and not ovf
    # code 31 has a ramp 93/78 as steep
    assert counts31 == pytest.approx(212.5 * 78 / 93, abs=1e-3)


def test_ramp_too_short_fails(model, tmp_path):
    # simulated over 1000 counts: code 16's 1088-count ramp needs 912 of them, code 31's all 1088
    done, found = run(model, tmp_path, "model_ramp_short.txt", [step_job(16, 0.1)])
    assert done.returncode == 0 and len(found) == 1
    done, found = run(model, tmp_path, "model_ramp_short.txt", [step_job(31, 0.1)])
    print(done.stdout.strip())
    assert done.returncode != 0 and "runs past its simulated 1000 counts" in done.stdout
    assert not found


def test_follower_outside_its_table_fails(model, tmp_path):
    done, found = run(model, tmp_path, "model_follower_short.txt", [step_job(16, 0.1), step_job(16, 0.3)])
    print(done.stdout.strip())
    assert done.returncode != 0 and "outside the follower's simulated" in done.stdout
    assert len(found) == 1


@pytest.mark.parametrize("params, message", [("model_no_kdr.txt", "holds no k_rd"),
                                             ("model_garbled.txt", "not a name and a number"),
                                             ("model_missing.txt", "no parameter file")])
def test_bad_parameter_file_fails(model, tmp_path, params, message):
    done, found = run(model, tmp_path, params, [step_job(16, 0.1)])
    assert done.returncode != 0 and message in done.stdout and not found


def test_reset_ktc_cancels_in_a_conversion_but_not_in_a_trim_conversion(model, tmp_path):
    # kT/C on 6.5 fF is 0.80 mV a reset: two resets in a trim conversion give 1.13 mV at FD, 2.4
    # counts rms through 0.85 / 0.4 mV; one reset in a normal conversion cancels (read noise 0)
    jobs = ["1 0 16 2.025 2.005 0 200"]
    done, found = run(model, tmp_path, "model_straight.txt", jobs, noise=1)
    spread = statistics.stdev(r[3] for r in found)
    print(f"trim conversions: {spread:.2f} counts rms")
    assert 2.0 < spread < 2.9
    # the second reset 20 mV lower at the drain moves FD by k_RD x 20 mV = 19.8 mV: 42.1 counts
    assert statistics.mean(r[3] for r in found) == pytest.approx(19.8e-3 * 0.85 / 0.4e-3, abs=0.5)
    done, found = run(model, tmp_path, "model_straight.txt", [step_job(16, 0.1, long=0, repeats=50)], noise=1)
    assert statistics.stdev(r[3] for r in found) < 1e-6
