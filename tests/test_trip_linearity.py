# Trip linearity tests
#
# Every trip file here is written by the tests into a pytest temporary folder.

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import trip_linearity  # noqa: E402
from measure import figures, run_script  # noqa: E402

SLICE_NUMBERS = np.arange(1, 32)
IDEAL = 0.11 + 0.01 * (SLICE_NUMBERS - 1)


def write_trips(path, trips, order=None):
    order = SLICE_NUMBERS if order is None else order
    with open(path, "w") as handle:
        for k in order:
            handle.write(f"{k} {trips[k - 1]:.12f}\n")
    return path




def assert_fails(path):
    with pytest.raises(trip_linearity.MeasurementError):
        trip_linearity.parse_trips(path)
    result = run_script("trip_linearity.py", path)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "error" in result.stderr


def test_ideal_trips(tmp_path):
    write_trips(tmp_path / "trips.txt", IDEAL, order=SLICE_NUMBERS[::-1])
    result = run_script("trip_linearity.py", env_extra={"SIGNOFF_DIR": str(tmp_path)})
    print(result.stdout)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert set(values) == {"dnl_lsb", "inl_lsb", "dnl_min_lsb", "dnl_max_lsb",
                           "inl_min_lsb", "inl_max_lsb", "lsb_mv", "offset_mv", "trip_shift_mv"}
    for name in ("dnl_lsb", "inl_lsb", "dnl_min_lsb", "dnl_max_lsb", "inl_min_lsb", "inl_max_lsb"):
        assert abs(values[name]) < 1e-9
    assert values["lsb_mv"] == pytest.approx(10.0, abs=1e-6)
    assert abs(values["offset_mv"]) < 1e-6
    assert abs(values["trip_shift_mv"]) < 1e-6


def test_one_trip_moved(tmp_path):
    trips = IDEAL.copy()
    trips[9] += 0.002
    parsed = trip_linearity.parse_trips(write_trips(tmp_path / "trips.txt", trips))
    lsb, dnl, inl = trip_linearity.linearity(parsed)

    # Expect the endpoints to be unchanged, so slice 10 sits 2 mV high
    assert lsb == pytest.approx(0.010, abs=1e-12)
    expected_dnl = np.zeros(30)
    expected_dnl[8] = 0.002 / lsb
    expected_dnl[9] = -0.002 / lsb
    expected_inl = np.zeros(31)
    expected_inl[9] = 0.002 / lsb
    print("dnl", dnl[7:11], "inl", inl[8:11])
    assert np.allclose(dnl, expected_dnl, atol=1e-9)
    assert np.allclose(inl, expected_inl, atol=1e-9)

    values = trip_linearity.figures(parsed)
    assert values["dnl_lsb"] == pytest.approx(0.2, abs=1e-9)
    assert values["dnl_min_lsb"] == pytest.approx(-0.2, abs=1e-9)
    assert values["dnl_max_lsb"] == pytest.approx(0.2, abs=1e-9)
    assert values["inl_lsb"] == pytest.approx(0.2, abs=1e-9)
    assert values["inl_min_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_end_trip_moved_changes_lsb():
    trips = IDEAL.copy()
    trips[30] += 0.003
    lsb, dnl, inl = trip_linearity.linearity(trips)
    expected_lsb = (trips[30] - trips[0]) / 30
    print("lsb", lsb)
    assert lsb == pytest.approx(expected_lsb, rel=1e-12)
    assert dnl[0] == pytest.approx(0.010 / expected_lsb - 1, abs=1e-9)
    assert dnl[29] == pytest.approx(0.013 / expected_lsb - 1, abs=1e-9)
    assert inl[0] == pytest.approx(0.0, abs=1e-12)
    assert inl[30] == pytest.approx(0.0, abs=1e-9)
    assert inl[15] == pytest.approx((0.15 - 15 * expected_lsb) / expected_lsb, abs=1e-9)


def test_bow_gives_known_inl(tmp_path):
    bow = 0.004 * np.sin(np.pi * (SLICE_NUMBERS - 1) / 30)
    write_trips(tmp_path / "trips.txt", IDEAL + bow)
    result = run_script("trip_linearity.py", tmp_path / "trips.txt")
    print(result.stdout)
    values = figures(result.stdout)
    assert values["inl_lsb"] == pytest.approx(0.4, abs=1e-5)
    assert values["inl_max_lsb"] == pytest.approx(0.4, abs=1e-5)
    assert values["inl_min_lsb"] == pytest.approx(0.0, abs=1e-5)
    assert values["lsb_mv"] == pytest.approx(10.0, abs=1e-5)


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3), (0.5, -0.3), (-0.3, 0.5)])
def test_peak_dnl_either_sign_and_order(first, second):
    # Place two interior width errors, slice 31 stays fixed so the LSB is unchanged
    widths = np.full(30, 0.010)
    widths[4] += first * 0.010
    widths[20] += second * 0.010
    widths[25] -= (first + second) * 0.010
    trips = 0.11 + np.concatenate(([0.0], np.cumsum(widths)))
    values = trip_linearity.figures(trips)
    compensation = -(first + second)
    magnitudes = [abs(first), abs(second), abs(compensation)]
    print(first, second, values["dnl_lsb"])
    assert values["dnl_lsb"] == pytest.approx(max(magnitudes), abs=1e-9)
    assert values["dnl_min_lsb"] == pytest.approx(min(first, second, compensation), abs=1e-9)
    assert values["dnl_max_lsb"] == pytest.approx(max(first, second, compensation), abs=1e-9)


def test_peak_picks_signed_extreme():
    assert trip_linearity.peak(np.array([0.3, -0.5, 0.1])) == -0.5
    assert trip_linearity.peak(np.array([-0.5, 0.3])) == -0.5
    assert trip_linearity.peak(np.array([0.1, -0.3, 0.5])) == 0.5


def test_non_monotonic_allowed():
    trips = IDEAL.copy()
    trips[5], trips[6] = trips[6], trips[5]
    values = trip_linearity.figures(trips)
    print(values)
    assert values["dnl_min_lsb"] == pytest.approx(-2.0, abs=1e-9)
    assert values["dnl_lsb"] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("shift", [0.0035, -0.0021])
def test_offset_sign(tmp_path, shift):
    write_trips(tmp_path / "trips.txt", IDEAL + shift)
    result = run_script("trip_linearity.py", tmp_path / "trips.txt")
    values = figures(result.stdout)
    print(shift, values["offset_mv"])
    assert values["offset_mv"] == pytest.approx(shift * 1e3, abs=1e-6)
    assert values["dnl_lsb"] < 1e-9


def test_offset_uses_references(tmp_path):
    write_trips(tmp_path / "trips.txt", IDEAL)
    result = run_script("trip_linearity.py", tmp_path / "trips.txt", "--vrefn", "0.095", "--lsb-ideal", "0.012")
    values = figures(result.stdout)
    assert values["offset_mv"] == pytest.approx((0.11 - 0.107) * 1e3, abs=1e-6)


def test_missing_slice_fails(tmp_path):
    assert_fails(write_trips(tmp_path / "trips.txt", IDEAL, order=SLICE_NUMBERS[:-1]))


def test_duplicate_slice_fails(tmp_path):
    order = list(SLICE_NUMBERS) + [12]
    assert_fails(write_trips(tmp_path / "trips.txt", IDEAL, order=order))


def test_out_of_range_slice_fails(tmp_path):
    path = write_trips(tmp_path / "trips.txt", IDEAL)
    with open(path, "a") as handle:
        handle.write("32 0.42\n")
    assert_fails(path)


def test_non_numeric_fails(tmp_path):
    path = write_trips(tmp_path / "trips.txt", IDEAL)
    path.write_text(path.read_text().replace("7 0.170000000000", "7 0.17V"))
    assert_fails(path)


def test_nan_fails(tmp_path):
    path = write_trips(tmp_path / "trips.txt", IDEAL)
    path.write_text(path.read_text().replace("7 0.170000000000", "7 nan"))
    assert_fails(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "trips.txt"
    path.write_text("")
    assert_fails(path)


def test_missing_file_fails(tmp_path):
    assert_fails(tmp_path / "absent.txt")


@pytest.mark.parametrize("shift", [0.003, -0.003])
def test_trip_shift_sign(tmp_path, shift):
    trips = IDEAL + shift
    values = trip_linearity.figures(trip_linearity.parse_trips(write_trips(tmp_path / "trips.txt", trips)))
    print(f"shift {shift * 1e3:+.1f} mV gives trip_shift_mv = {values['trip_shift_mv']:.4f}")
    assert values["trip_shift_mv"] == pytest.approx(shift * 1e3, abs=1e-6)


def test_trip_shift_is_the_mean(tmp_path):
    # one slice 31 mV high moves the mean of 31 trips by exactly 1 mV, and leaves the first trip alone
    trips = IDEAL.copy()
    trips[20] += 0.031
    values = trip_linearity.figures(trip_linearity.parse_trips(write_trips(tmp_path / "trips.txt", trips)))
    print(f"trip_shift_mv = {values['trip_shift_mv']:.4f}, offset_mv = {values['offset_mv']:.4f}")
    assert values["trip_shift_mv"] == pytest.approx(1.0, abs=1e-6)
    assert abs(values["offset_mv"]) < 1e-6
