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


def step_job(code, step_v, long=1, repeats=1, gain=0):
    return f"0 {long} {gain} {code} 2.2 2.2 {step_v * C_FD * 1e15:.9g} {repeats}"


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
    jobs = ["1 0 0 16 2.025 2.005 0 200"]
    done, found = run(model, tmp_path, "model_straight.txt", jobs, noise=1)
    spread = statistics.stdev(r[3] for r in found)
    print(f"trim conversions: {spread:.2f} counts rms")
    assert 2.0 < spread < 2.9
    # the second reset 20 mV lower at the drain moves FD by k_RD x 20 mV = 19.8 mV: 42.1 counts
    assert statistics.mean(r[3] for r in found) == pytest.approx(19.8e-3 * 0.85 / 0.4e-3, abs=0.5)
    done, found = run(model, tmp_path, "model_straight.txt", [step_job(16, 0.1, long=0, repeats=50)], noise=1)
    assert statistics.stdev(r[3] for r in found) < 1e-6


# Gain stage
def test_straight_chain_at_x8_gives_eight_times_the_x1_counts(model, tmp_path):
    # 10 mV at FD: 21.25 counts at x1 through 0.85 onto 0.4 mV a count; the table's gain is 8
    done, found = run(model, tmp_path, "model_straight.txt", [step_job(16, 0.010), step_job(16, 0.010, gain=3),
                                                              step_job(16, 0.060, gain=3)])
    print(done.stdout.strip())
    assert done.returncode == 0 and len(found) == 3
    (_, _, _, x1), (code8, neg, ovf, x8), (_, _, _, x8_high) = found
    assert x1 == pytest.approx(21.25, abs=1e-3)
    assert x8 == pytest.approx(8 * x1, abs=1e-2)
    assert code8 in (169, 170) and not neg and not ovf
    # 60 mV, 96% of the x8 full scale of this chain
    assert x8_high == pytest.approx(8 * 0.060 * 0.85 / 0.4e-3, abs=1e-2)


def test_x8_read_noise_is_the_gain_stages_own(model, tmp_path):
    # 0.2 mV at FD through 0.85 and 8 onto 0.4 mV a count: 3.4 counts rms; x1's read noise is 0
    done, found = run(model, tmp_path, "model_straight.txt", [step_job(16, 0.01, long=0, repeats=200, gain=3),
                                                              step_job(16, 0.1, long=0, repeats=20)], noise=1)
    assert done.returncode == 0 and len(found) == 220
    spread = statistics.stdev(r[3] for r in found[:200])
    print(f"x8 conversions: {spread:.2f} counts rms")
    assert 2.9 < spread < 3.9
    assert statistics.stdev(r[3] for r in found[200:]) < 1e-6


def test_gain_stage_outside_its_table_fails(model, tmp_path):
    # the table ends at a 30 mV column fall: 20 mV at FD is 17 mV, 50 mV is 42.5 mV
    jobs = [step_job(16, 0.020, gain=3), step_job(16, 0.050, gain=3)]
    done, found = run(model, tmp_path, "model_amp_short.txt", jobs)
    print(done.stdout.strip())
    assert done.returncode != 0 and "outside the gain stage's simulated" in done.stdout
    assert len(found) == 1


def test_job_at_a_gain_without_a_table_fails(model, tmp_path):
    done, found = run(model, tmp_path, "model_straight.txt", [step_job(16, 0.1), step_job(16, 0.02, gain=2)])
    print(done.stdout.strip())
    assert done.returncode != 0 and "no gain stage table for gain code 2" in done.stdout
    assert len(found) == 1


def test_gain_stage_table_without_its_read_noise_fails(model, tmp_path):
    done, found = run(model, tmp_path, "model_amp_no_noise.txt", [step_job(16, 0.1)])
    assert done.returncode != 0 and "a table but no amp_read_noise_v" in done.stdout and not found


@pytest.mark.parametrize("job", ["0 1 16 2.2 2.2 0.65 1", "0 1 0 16 2.2 2.2 0.65 1 1", "0 1 0 16.5 2.2 2.2 0.65 1",
                                 "0 1 4 16 2.2 2.2 0.65 1"])
def test_job_of_another_layout_fails(model, tmp_path, job):
    # the seven-field layout without the gain, a ninth field, a fractional trim code, gain code 4
    done, found = run(model, tmp_path, "model_straight.txt", [job])
    print(done.stdout.strip())
    assert done.returncode != 0 and "model:" in done.stdout and not found
