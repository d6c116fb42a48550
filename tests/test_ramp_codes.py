# Ramp code tests
#
# Every ramp file here is synthesised by the tests into a pytest temporary folder.

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ramp_codes  # noqa: E402
from measure import figures, run_script  # noqa: E402

VDD = 1.2
PERIOD = 4e-9
POINTS_PER_PERIOD = 40
DATA_DELAY = 0.3e-9
EDGE_TIME = 0.1e-9
LATENCY = [31, 31]
ASCENDING = [code for code in range(32) for _ in range(3)]


def level(time, start, stop, low, high):
    """Piecewise-linear step from low to high between start and stop."""
    ramp = np.clip((time - start) / (stop - start), 0.0, 1.0)
    return low + (high - low) * ramp


def synthesise(sequence, bit_order=range(5), initial=0):
    """Return the 12 columns of a ramp with clk rising at (j + 0.5) T and falling at (j + 1) T.

    D takes sequence[j] a short delay after rising edge j, so falling edge j reads sequence[j]
    and rising edge j still sees sequence[j - 1].
    """
    count = len(sequence)
    points = (count + 1) * POINTS_PER_PERIOD + POINTS_PER_PERIOD // 4
    time = np.arange(points + 1) * (PERIOD / POINTS_PER_PERIOD)

    # Build the clock from its edges
    clk = np.zeros_like(time)
    for j in range(count + 1):
        rise = (j + 0.5) * PERIOD
        fall = (j + 1) * PERIOD
        clk += level(time, rise - EDGE_TIME / 2, rise + EDGE_TIME / 2, 0, VDD)
        clk -= level(time, fall - EDGE_TIME / 2, fall + EDGE_TIME / 2, 0, VDD)

    # Build each D bit from the code sequence
    bits = []
    for weight in bit_order:
        trace = np.full_like(time, VDD * ((initial >> weight) & 1))
        previous = (initial >> weight) & 1
        for j, code in enumerate(sequence):
            value = (code >> weight) & 1
            if value != previous:
                start = (j + 0.5) * PERIOD + DATA_DELAY
                step = level(time, start, start + EDGE_TIME, 0, VDD)
                trace += step if value else -step
            previous = value
        bits.append(trace)

    columns = []
    for trace in [clk] + bits:
        columns += [time, trace]
    return np.column_stack(columns)


def write_ramp(path, table):
    with open(path, "w") as handle:
        for row in table:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path




def assert_fails(result):
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "error" in result.stderr


def test_clean_ramp_by_command(tmp_path):
    ramp = write_ramp(tmp_path / "ramp.txt", synthesise(LATENCY + ASCENDING))
    result = run_script("ramp_codes.py", env_extra={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)})
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert figures(result.stdout) == {"missing_codes": 0, "reversals": 0}
    written = [int(line) for line in (tmp_path / "codes.txt").read_text().split()]
    assert written == ASCENDING
    assert ramp.exists()


def test_falling_edges_are_found(tmp_path):
    time, clk, bits = ramp_codes.parse_ramp(write_ramp(tmp_path / "ramp.txt", synthesise([0] * 6)))
    edges = ramp_codes.falling_edges(time, clk, VDD)
    print("falling edges", edges)
    assert np.allclose(edges, (np.arange(7) + 1) * PERIOD, atol=1e-12)


def test_codes_follow_bit_weights(tmp_path):
    sequence = [1, 2, 4, 8, 16, 3, 30, 17, 0, 31]
    path = write_ramp(tmp_path / "ramp.txt", synthesise(LATENCY + sequence))
    codes = ramp_codes.measure(path, VDD, skip=2, samples=len(sequence))
    print("codes", codes)
    assert codes == sequence


def test_two_missing_codes(tmp_path):
    sequence = [code for code in range(32) if code not in (7, 20) for _ in range(3)]
    sequence += [31] * (96 - len(sequence))
    path = write_ramp(tmp_path / "ramp.txt", synthesise(LATENCY + sequence))
    codes = ramp_codes.measure(path, VDD, skip=2, samples=96)
    print("missing", ramp_codes.missing_codes(codes), "reversals", ramp_codes.reversals(codes))
    assert ramp_codes.missing_codes(codes) == 2
    assert ramp_codes.reversals(codes) == 0


def test_one_reversal(tmp_path):
    sequence = list(ASCENDING)
    sequence[41] = sequence[40] - 1
    path = write_ramp(tmp_path / "ramp.txt", synthesise(LATENCY + sequence))
    result = run_script("ramp_codes.py", path, "--vdd", VDD, "--codes-out", tmp_path / "codes.txt")
    print(result.stdout)
    assert result.returncode == 0
    assert figures(result.stdout) == {"missing_codes": 0, "reversals": 1}


def test_rising_edge_reading_differs(tmp_path):
    # A script that read D at the rising edges would see the latency code 31 ahead of 0
    path = write_ramp(tmp_path / "ramp.txt", synthesise(LATENCY + ASCENDING, initial=31))
    time, clk, bits = ramp_codes.parse_ramp(path)

    falling = ramp_codes.falling_edges(time, clk, VDD)
    right = ramp_codes.select_samples(ramp_codes.read_codes(time, bits, falling, VDD), 2, 96)
    rising = ramp_codes.falling_edges(time, VDD - clk, VDD)
    wrong = ramp_codes.select_samples(ramp_codes.read_codes(time, bits, rising, VDD), 2, 96)
    print("falling", ramp_codes.reversals(right), "rising", ramp_codes.reversals(wrong))

    assert ramp_codes.reversals(right) == 0
    assert ramp_codes.reversals(wrong) == 1
    assert wrong[0] == 31


def test_swapped_bit_order_changes_answer(tmp_path):
    straight = write_ramp(tmp_path / "straight.txt", synthesise(LATENCY + ASCENDING))
    swapped = write_ramp(tmp_path / "swapped.txt",
                         synthesise(LATENCY + ASCENDING, bit_order=range(4, -1, -1)))
    right = ramp_codes.measure(straight, VDD, skip=2, samples=96)
    wrong = ramp_codes.measure(swapped, VDD, skip=2, samples=96)
    print("straight", ramp_codes.reversals(right), "swapped", ramp_codes.reversals(wrong))
    assert ramp_codes.reversals(right) == 0
    assert ramp_codes.reversals(wrong) > 0
    assert wrong[3:6] == [16] * 3


def test_skip_drops_latency(tmp_path):
    path = write_ramp(tmp_path / "ramp.txt", synthesise([5, 9, 1, 2, 3]))
    assert ramp_codes.measure(path, VDD, skip=2, samples=3) == [1, 2, 3]
    assert ramp_codes.measure(path, VDD, skip=0, samples=3) == [5, 9, 1]


def test_missing_file_fails(tmp_path):
    with pytest.raises(ramp_codes.MeasurementError):
        ramp_codes.parse_ramp(tmp_path / "absent.txt")
    assert_fails(run_script("ramp_codes.py", tmp_path / "absent.txt", "--vdd", VDD))


def test_short_line_fails(tmp_path):
    path = write_ramp(tmp_path / "ramp.txt", synthesise(LATENCY + ASCENDING))
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:11])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ramp_codes.MeasurementError, match="12"):
        ramp_codes.parse_ramp(path)
    assert_fails(run_script("ramp_codes.py", path, "--vdd", VDD))


def test_nan_fails(tmp_path):
    path = write_ramp(tmp_path / "ramp.txt", synthesise(LATENCY + ASCENDING))
    lines = path.read_text().splitlines()
    fields = lines[200].split()
    fields[5] = "nan"
    lines[200] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ramp_codes.MeasurementError, match="NaN"):
        ramp_codes.parse_ramp(path)
    assert_fails(run_script("ramp_codes.py", path, "--vdd", VDD))


def test_undecided_bit_fails(tmp_path):
    table = synthesise(LATENCY + ASCENDING)
    # Hold D2 near mid-rail across the falling edge of kept sample 10
    time = table[:, 0]
    window = (time > 12.7 * PERIOD) & (time < 13.3 * PERIOD)
    table[window, 7] = VDD / 2 + 0.05 * VDD
    path = write_ramp(tmp_path / "ramp.txt", table)
    with pytest.raises(ramp_codes.MeasurementError, match="D bit undecided"):
        ramp_codes.measure(path, VDD, skip=2, samples=96)
    result = run_script("ramp_codes.py", path, "--vdd", VDD)
    assert_fails(result)
    assert "D bit undecided" in result.stderr


def test_too_few_samples_fails(tmp_path):
    path = write_ramp(tmp_path / "ramp.txt", synthesise(LATENCY + ASCENDING[:90]))
    with pytest.raises(ramp_codes.MeasurementError, match="too few"):
        ramp_codes.measure(path, VDD, skip=2, samples=96)
    assert_fails(run_script("ramp_codes.py", path, "--vdd", VDD, "--codes-out", tmp_path / "codes.txt"))


def test_supply_required(tmp_path):
    path = write_ramp(tmp_path / "ramp.txt", synthesise(LATENCY + ASCENDING))
    assert_fails(run_script("ramp_codes.py", path, "--codes-out", tmp_path / "codes.txt"))
