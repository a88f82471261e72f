# ----------------------------------------------------------------------------
# test_calibrator_cases.py    Envelope model, case generator and testbench input
# ----------------------------------------------------------------------------
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import calibrator_cases  # noqa: E402
import envelope  # noqa: E402


# ----------------------------------------------------------------------------
# Envelope model
# ----------------------------------------------------------------------------

def test_transimpedance_of_known_capacitor():
    # 100 fF at 10 MHz is 159.15 kOhm
    zf = envelope.transimpedance([100e-15], 10e6)
    assert zf[0] == pytest.approx(159154.9, rel=1e-5)


def test_settled_amplitude_ratio_code0_to_code15():
    capacitance = envelope.feedback_capacitance(40e-15, 6.6e-15, 10e-15)
    zf = envelope.transimpedance(capacitance)
    settled = envelope.settled_amplitude(zf, 0.68, 300e3, 1.5)
    assert capacitance[15] == pytest.approx(196.6e-15)
    assert settled[0] / settled[15] == pytest.approx(196.6 / 46.6, rel=1e-9)
    assert settled[0] == pytest.approx(0.68 * 341534.2 / 300e3, rel=1e-6)
    assert np.all(np.diff(settled) < 0)


def test_settled_amplitude_follows_drive_over_rm():
    zf = envelope.transimpedance(envelope.feedback_capacitance(40e-15, 6.6e-15, 10e-15))
    base = envelope.settled_amplitude(zf, 0.68, 300e3, 10)
    assert envelope.settled_amplitude(zf, 0.68, 150e3, 10) == pytest.approx(2 * base)
    assert envelope.settled_amplitude(zf, 1.36, 300e3, 10) == pytest.approx(2 * base)


def test_clipping_limits_only_the_high_codes():
    settled = envelope.settled_amplitude([4e6, 2e6, 1e5], 0.6, 1e6, 1.5)
    assert list(settled) == pytest.approx([1.5, 1.2, 0.06])


def test_decay_reaches_one_over_e_in_q_over_pi_clocks():
    q = 200
    decay = envelope.decay_per_clock(q, 10e6, 10e6)
    clocks = q / math.pi
    assert decay ** clocks == pytest.approx(math.exp(-1), rel=1e-12)
    sequence = envelope.envelope(1.0, decay, 0.0, 200)
    assert sequence[0] == 0.0
    assert sequence[64] == pytest.approx(1 - math.exp(-64 / clocks), rel=1e-9)
    # a clock at twice the resonance halves the decay per clock
    assert math.log(envelope.decay_per_clock(q, 20e6, 10e6)) == pytest.approx(math.log(decay) / 2)


def test_envelope_falls_from_above():
    sequence = envelope.envelope(0.5, 0.5, 1.0, 3)
    assert list(sequence) == pytest.approx([1.0, 0.75, 0.625])


def test_first_clock_above_in_both_orders():
    assert envelope.first_clock_above([0.1, 0.3, 0.5, 0.7], 0.46) == 2
    assert envelope.first_clock_above([0.7, 0.5, 0.3, 0.1], 0.46) == 0
    assert envelope.first_clock_above([0.1, 0.2], 0.46) is None


@pytest.mark.parametrize("table", [[], [1e5, float("nan")], [1e5, -1e5], [[1e5, 2e5]], ["abc"]])
def test_garbled_transimpedance_table_fails(table):
    with pytest.raises(ValueError):
        envelope.settled_amplitude(table, 0.68, 300e3, 1.5)


@pytest.mark.parametrize("drive, rm, clip", [(0, 300e3, 1.5), (0.68, -300e3, 1.5),
                                             (0.68, float("nan"), 1.5), (0.68, 300e3, None)])
def test_garbled_drive_rm_or_clip_fails(drive, rm, clip):
    with pytest.raises((ValueError, TypeError)):
        envelope.settled_amplitude([3e5], drive, rm, clip)


def test_garbled_envelope_inputs_fail():
    with pytest.raises(ValueError):
        envelope.decay_per_clock(0)
    with pytest.raises(ValueError):
        envelope.envelope(0.65, 1.0, 0.0, 10)
    with pytest.raises(ValueError):
        envelope.envelope(0.65, 0.9, float("nan"), 10)


# ----------------------------------------------------------------------------
# Case generator
# ----------------------------------------------------------------------------

def test_corner_tables_match_the_code0_figures():
    for corner, (drive, code0, unit) in calibrator_cases.CORNERS.items():
        table = calibrator_cases.amplitudes(corner, 300e3)
        assert table[0] == pytest.approx(code0, rel=1e-9)
        zf0 = code0 * 300e3 / drive
        step = 1 / (1 + 2 * math.pi * 10e6 * zf0 * unit)
        assert table[1] / table[0] == pytest.approx(step, rel=1e-9)


def test_lock_code_in_both_orders():
    assert calibrator_cases.lock_code([0.80, 0.68, 0.60, 0.50]) == 2
    assert calibrator_cases.lock_code([0.50, 0.60, 0.68, 0.80]) == 0
    assert calibrator_cases.lock_code([0.9, 0.8]) is None


def test_arm_clock_from_the_envelope():
    # Q 20 crosses the threshold inside the idle count
    decay = envelope.decay_per_clock(20)
    assert calibrator_cases.arm_clock(0.65, decay, 50e-6) == calibrator_cases.FIRST_ARM
    # Q 10,000 crosses near Q / pi ln(0.80 / 0.34) clocks
    decay = envelope.decay_per_clock(10000)
    expected = 10000 / math.pi * math.log(0.80 / (0.80 - 0.46))
    assert calibrator_cases.arm_clock(0.80, decay, 0.0) == pytest.approx(expected, abs=5)
    with pytest.raises(ValueError):
        calibrator_cases.arm_clock(0.40, decay, 0.0)


def test_generated_files_match_the_committed_ones(tmp_path):
    names = calibrator_cases.write(tmp_path)
    assert len(names) >= 20
    for name in names + ["calibrator_cases.list"]:
        committed = ROOT / "tests" / "cases" / name
        assert committed.read_text() == (tmp_path / name).read_text(), name
    first = (tmp_path / names[0]).read_text().splitlines()[0]
    assert "model/calibrator_cases.py" in first and calibrator_cases.COMMAND in first


def test_case_with_wrong_table_is_refused():
    case = calibrator_cases.Case("short", [0.6] * 15)
    case.expect_lock(code=0)
    with pytest.raises(ValueError):
        case.lines()
    case = calibrator_cases.Case("nan", [0.6] * 15 + [float("nan")])
    case.expect("fail", 0, 100)
    with pytest.raises(ValueError):
        case.lines()
    with pytest.raises(ValueError):
        calibrator_cases.Case("unexpected", [0.6] * 16).lines()


# ----------------------------------------------------------------------------
# Testbench input
# ----------------------------------------------------------------------------

def run_bench(tmp_path, listing):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    image = tmp_path / "calibrator_sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "calibrator_sim", "-o", str(image),
                    "benches/calibrator_sim.sv", "logic/calibrator.sv"], cwd=ROOT, check=True)
    return subprocess.run(["vvp", "-n", str(image), f"+cases={listing}"], cwd=ROOT,
                          capture_output=True, text=True)


def one_case_list(tmp_path, text):
    case = tmp_path / "one.case"
    case.write_text(text)
    listing = tmp_path / "one.list"
    listing.write_text(f"{case}\n")
    return listing


def test_bench_passes_one_good_case(tmp_path):
    text = (ROOT / "tests/cases/calibrator_rm300k_q20_tt.case").read_text()
    result = run_bench(tmp_path, one_case_list(tmp_path, text))
    assert result.returncode == 0, result.stdout
    assert "failures = 0" in result.stdout
    assert "cases = 1" in result.stdout


def test_bench_counts_a_wrong_expectation(tmp_path):
    text = (ROOT / "tests/cases/calibrator_rm300k_q20_tt.case").read_text()
    text = text.replace("\ncode      1\n", "\ncode      2\n")
    result = run_bench(tmp_path, one_case_list(tmp_path, text))
    assert "failures = 1" in result.stdout


@pytest.mark.parametrize("old, new", [("\nsettled   0.65000 ", "\nsettled   zero "),
                                      ("\nclocks    282\n", "\n"),
                                      ("\nexpect    lock\n", "\nexpect    maybe\n")])
def test_bench_refuses_a_garbled_case(tmp_path, old, new):
    text = (ROOT / "tests/cases/calibrator_rm300k_q20_tt.case").read_text()
    assert old in text
    result = run_bench(tmp_path, one_case_list(tmp_path, text.replace(old, new)))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_bench_refuses_a_missing_case(tmp_path):
    listing = tmp_path / "missing.list"
    listing.write_text(f"{tmp_path / 'absent.case'}\n")
    result = run_bench(tmp_path, listing)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
