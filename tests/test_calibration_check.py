# Calibration check tests
#
# Every log here is synthesised by the tests into a pytest temporary folder.

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import calibration_check  # noqa: E402
from calibration_check import CheckError, Outcome  # noqa: E402

WORST = 3481


def write_log(path, samples, result="1 1200 3 0 0"):
    lines = [f"sample {code} {level} {busy}" for code, level, busy in samples]
    if result is not None:
        lines.append(f"result {result}")
    path.write_text("\n".join(lines) + "\n")
    return path


def outcome(code=3, finished=True, cycles=1200, failed=False):
    return Outcome(finished, cycles, code, False, failed, ())


def test_log_round_trip(tmp_path):
    samples = [(0, 0, 0), (5, 0, 1), (5, 1, 1), (4, 1, 1), (3, 0, 0)]
    read = calibration_check.read_log(write_log(tmp_path / "log.txt", samples))
    assert read == Outcome(True, 1200, 3, False, False, tuple(samples))


def test_log_needs_exactly_one_result(tmp_path):
    with pytest.raises(CheckError, match="found 0"):
        calibration_check.read_log(write_log(tmp_path / "log.txt", [(5, 0, 1)], result=None))
    path = write_log(tmp_path / "log.txt", [(5, 0, 1)])
    path.write_text(path.read_text() + "result 1 1200 3 0 0\n")
    with pytest.raises(CheckError, match="found 2"):
        calibration_check.read_log(path)


@pytest.mark.parametrize("line", ["sample 5 x 1", "sample 5 2 1", "sample 5 0", "level 5 0 1", ""])
def test_garbled_log_fails(tmp_path, line):
    path = write_log(tmp_path / "log.txt", [(5, 0, 1)])
    path.write_text(line + "\n" + path.read_text())
    with pytest.raises(CheckError):
        calibration_check.read_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        calibration_check.read_log(tmp_path / "absent.txt")


def test_dwells_follow_the_code_while_busy():
    samples = [(0, 0, 0), (5, 0, 1), (5, 1, 1), (4, 1, 1), (4, 0, 1), (4, 0, 1), (3, 0, 0)]
    assert calibration_check.dwells(samples) == {5: [0, 1], 4: [1, 0, 0]}


def test_dwell_twice_at_one_code_fails():
    with pytest.raises(CheckError, match="twice"):
        calibration_check.dwells([(5, 0, 1), (4, 0, 1), (5, 1, 1)])


def test_level_test_tolerance_both_ways():
    expected = [8, 23, 8, 23]
    assert calibration_check.level_test_passes([9, 22, 7, 24], expected)
    assert not calibration_check.level_test_passes([10, 23, 8, 23], expected)
    assert not calibration_check.level_test_passes([8, 21, 8, 23], expected)
    with pytest.raises(CheckError):
        calibration_check.level_test_passes([8, 23], expected)


def test_prediction_takes_one_step_of_margin():
    passes = {5: False, 4: False, 3: True, 2: True, 1: True, 0: True}
    assert calibration_check.predicted_lock(passes) == (2, False, False)
    passes[3] = False
    assert calibration_check.predicted_lock(passes) == (1, False, False)
    assert calibration_check.predicted_lock({code: True for code in range(6)}) == (4, False, False)


def test_prediction_at_code_000():
    passes = {code: code == 0 for code in range(6)}
    assert calibration_check.predicted_lock(passes) == (0, True, False)
    assert calibration_check.predicted_lock({code: False for code in range(6)}) == (0, False, True)


def test_prediction_needs_every_code():
    with pytest.raises(CheckError, match=r"\[0\]"):
        calibration_check.predicted_lock({code: False for code in range(1, 6)})


def test_clean_calibration_has_no_failures():
    assert calibration_check.failed_checks(outcome(), WORST, (3, False, False), 0) == []


def test_each_check_fails_alone():
    assert len(calibration_check.failed_checks(outcome(failed=True), WORST, (3, False, False), 0)) == 1
    assert len(calibration_check.failed_checks(outcome(cycles=WORST + 1), WORST, (3, False, False), 0)) == 1
    assert len(calibration_check.failed_checks(outcome(finished=False), WORST, (3, False, False), 0)) == 1
    assert len(calibration_check.failed_checks(outcome(code=2), WORST, (3, False, False), 0)) == 1
    assert len(calibration_check.failed_checks(outcome(), WORST, (3, False, False), 2)) == 1
    assert calibration_check.failed_checks(outcome(cycles=WORST), WORST, (3, False, False), 0) == []


def test_failed_calibration_counts_every_check():
    checks = calibration_check.failed_checks(outcome(code=0, failed=True, finished=False), WORST,
                                             (2, False, False), 5)
    print(checks)
    assert len(checks) == 4
