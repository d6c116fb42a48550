# wrdata reader tests: the check of the scale that sweeps and transients differ on
#
# Every table here is typed by the tests into a pytest temporary folder.

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import wrdata  # noqa: E402
from wrdata import MeasurementError  # noqa: E402


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))
    return path


def test_repeated_time_point_is_read_in_a_transient(tmp_path):
    rows = [(0.0, 0.1, 0.0, 1.0), (1e-9, 0.2, 1e-9, 2.0), (1e-9, 0.3, 1e-9, 3.0),
            (2e-9, 0.4, 2e-9, 4.0)]
    scale, vectors = wrdata.read(write(tmp_path / "tran.txt", rows), 2, strictly_rising=False)
    assert list(scale) == [0.0, 1e-9, 1e-9, 2e-9]
    assert list(vectors[0]) == [0.1, 0.2, 0.3, 0.4]
    assert list(vectors[1]) == [1.0, 2.0, 3.0, 4.0]


def test_repeated_point_fails_in_a_sweep(tmp_path):
    rows = [(0.1, 1.0), (0.2, 2.0), (0.2, 3.0)]
    with pytest.raises(MeasurementError, match="not increasing"):
        wrdata.read(write(tmp_path / "dc.txt", rows), 1, strictly_rising=True)


@pytest.mark.parametrize("strictly_rising", [True, False])
def test_falling_scale_fails_either_way(tmp_path, strictly_rising):
    rows = [(0.1, 1.0), (0.3, 2.0), (0.2, 3.0)]
    with pytest.raises(MeasurementError, match="not increasing"):
        wrdata.read(write(tmp_path / "back.txt", rows), 1, strictly_rising=strictly_rising)


def test_one_line_is_too_few(tmp_path):
    with pytest.raises(MeasurementError, match="too few"):
        wrdata.read(write(tmp_path / "one.txt", [(0.1, 1.0)]), 1, strictly_rising=False)


def test_garbled_field_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0.1 1.0\n0.2 x.0\n")
    with pytest.raises(MeasurementError, match="not a number"):
        wrdata.read(path, 1, strictly_rising=False)
