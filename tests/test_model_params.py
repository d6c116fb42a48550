# Model parameter measurement tests
#
# Every waveform here is synthesised by the tests, some into a pytest temporary folder.

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_params  # noqa: E402
from model_params import MeasurementError  # noqa: E402

VDD = 1.2
STEP = 10e-9
STROBE = 60e-9


def write_table(path, scale, vectors):
    with open(path, "w") as handle:
        for i, x in enumerate(scale):
            handle.write(" ".join(f"{x:.9e} {vector[i]:.9e}" for vector in vectors) + "\n")
    return path


def step_run(margin_points, decision_high=True):
    """Margin as a piecewise-linear trace of (time after the step's midpoint, volts), and T."""
    time = np.linspace(0, 80e-9, 8001)
    start = STEP + model_params.EDGE_MIDPOINT
    times = [start + offset for offset, _ in margin_points]
    values = [volts for _, volts in margin_points]
    margin = np.interp(time, times, values)
    level = VDD if decision_high else 0.0
    decision = np.where(time > STROBE + 0.5e-9, level, VDD - level)
    return time, margin, decision


def test_wrdata_round_trip(tmp_path):
    scale = np.linspace(0.09, 0.43, 69)
    path = write_table(tmp_path / "dc.txt", scale, [scale * 2, -scale])
    read_scale, vectors = model_params.read_wrdata(path, 2)
    assert np.allclose(read_scale, scale)
    assert vectors.shape == (2, 69)
    assert np.allclose(vectors[1], -scale)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        model_params.read_wrdata(tmp_path / "absent.txt", 1)


def test_wrdata_wrong_columns_fail(tmp_path):
    scale = np.linspace(0, 1, 10)
    path = write_table(tmp_path / "dc.txt", scale, [scale])
    with pytest.raises(MeasurementError, match="expected 4 numbers"):
        model_params.read_wrdata(path, 2)


def test_wrdata_nan_fails(tmp_path):
    scale = np.linspace(0, 1, 10)
    path = write_table(tmp_path / "dc.txt", scale, [scale])
    lines = path.read_text().splitlines()
    lines[4] = lines[4].split()[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="NaN"):
        model_params.read_wrdata(path, 1)


def test_wrdata_scales_must_agree(tmp_path):
    scale = np.linspace(0, 1, 10)
    path = write_table(tmp_path / "dc.txt", scale, [scale, scale])
    lines = path.read_text().splitlines()
    fields = lines[3].split()
    fields[2] = "0.5"
    lines[3] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="differs"):
        model_params.read_wrdata(path, 2)


def test_crossing_of_a_line_is_exact():
    x = np.arange(0.09, 0.4301, 0.005)
    assert model_params.rising_crossing(x, 12 * (x - 0.2573)) == pytest.approx(0.2573, abs=1e-9)


def test_crossing_of_a_curve_on_coarse_steps():
    x = np.arange(0.09, 0.4301, 0.005)
    y = 0.4 * np.tanh(30 * (x - 0.2618))
    assert model_params.rising_crossing(x, y) == pytest.approx(0.2618, abs=0.1e-3)


def test_crossing_must_exist_once_and_rise():
    x = np.linspace(0, 1, 101)
    with pytest.raises(MeasurementError, match="no crossing"):
        model_params.rising_crossing(x, x + 1)
    with pytest.raises(MeasurementError, match="2 crossings"):
        model_params.rising_crossing(x, (x - 0.3) * (x - 0.7))
    with pytest.raises(MeasurementError, match="falling"):
        model_params.rising_crossing(x, 0.5 - x)


def test_crossing_beyond_the_sweep_when_bounded():
    x = np.linspace(0.09, 0.43, 69)
    assert model_params.rising_crossing(x, x + 1, bounded=True) == pytest.approx(0.09)
    assert model_params.rising_crossing(x, x - 1, bounded=True) == pytest.approx(0.43)
    with pytest.raises(MeasurementError, match="2 crossings"):
        model_params.rising_crossing(x, (x - 0.2) * (x - 0.3), bounded=True)


def test_trip_points_name_the_comparator():
    x = np.linspace(0.09, 0.43, 69)
    margins = [x - (0.10 + 0.01 * k) for k in (1, 2, 3)]
    assert model_params.trip_points(x, margins) == pytest.approx([0.11, 0.12, 0.13], abs=1e-9)
    margins[2] = x - 1
    assert model_params.trip_points(x, margins)[2] == pytest.approx(0.43)
    margins[1] = 0.25 - x
    with pytest.raises(MeasurementError, match="comparator 2"):
        model_params.trip_points(x, margins)


def test_delay_rising_step():
    # -10 mV at the step's midpoint to +100 mV 1 ns later passes 1 mV after 0.1 ns
    time, margin, decision = step_run([(0, -0.010), (1e-9, 0.100)])
    delay = model_params.step_delay(time, margin, decision, STEP, STROBE, True, VDD)
    assert delay == pytest.approx(0.1e-9, abs=1e-12)


def test_delay_falling_step():
    time, margin, decision = step_run([(0, 0.010), (2e-9, -0.100)], decision_high=False)
    delay = model_params.step_delay(time, margin, decision, STEP, STROBE, False, VDD)
    assert delay == pytest.approx(0.2e-9, abs=1e-12)


def test_delay_takes_the_last_crossing():
    points = [(0, -0.010), (1e-9, 0.020), (3e-9, -0.020), (7e-9, 0.020)]
    time, margin, decision = step_run(points)
    delay = model_params.step_delay(time, margin, decision, STEP, STROBE, True, VDD)
    assert delay == pytest.approx(5.1e-9, abs=1e-12)


def test_delay_zero_when_decided_from_the_start():
    time, margin, decision = step_run([(0, 0.050), (1e-9, 0.100)])
    assert model_params.step_delay(time, margin, decision, STEP, STROBE, True, VDD) == 0.0


def test_no_delay_when_short_at_strobe_or_wrong():
    time, margin, decision = step_run([(0, -0.010), (40e-9, 0.0005)])
    assert model_params.step_delay(time, margin, decision, STEP, STROBE, True, VDD) is None
    time, margin, decision = step_run([(0, -0.010), (1e-9, 0.100)], decision_high=False)
    assert model_params.step_delay(time, margin, decision, STEP, STROBE, True, VDD) is None


def test_undecided_latch_fails():
    time, margin, decision = step_run([(0, -0.010), (1e-9, 0.100)])
    decision[:] = VDD / 2
    with pytest.raises(MeasurementError, match="undecided"):
        model_params.step_delay(time, margin, decision, STEP, STROBE, True, VDD)


def test_step_outside_run_fails():
    time, margin, decision = step_run([(0, -0.010), (1e-9, 0.100)])
    with pytest.raises(MeasurementError, match="outside"):
        model_params.step_delay(time, margin, decision, STEP, 79.5e-9, True, VDD)


def test_worst_delay_in_both_orders():
    assert model_params.worst_delay(0.4e-9, 1.7e-9) == 1.7e-9
    assert model_params.worst_delay(1.7e-9, 0.4e-9) == 1.7e-9
    assert model_params.worst_delay(None, 0.4e-9) is None
    assert model_params.worst_delay(0.4e-9, None) is None


def test_white_noise_in_band():
    frequency = np.logspace(3, 10, 141)
    density = np.full_like(frequency, 20e-9)
    sigma = model_params.noise_sigma(frequency, density, 244e3, 312e6)
    assert sigma == pytest.approx(20e-9 * math.sqrt(312e6 - 244e3), rel=2e-3)


def test_flicker_noise_in_band():
    # density squared K / f integrates to K ln(high / low)
    frequency = np.logspace(3, 10, 71)
    density = np.sqrt(1e-12 / frequency)
    sigma = model_params.noise_sigma(frequency, density, 1e4, 1e8)
    assert sigma == pytest.approx(math.sqrt(1e-12 * math.log(1e4)), rel=1e-6)


def test_noise_band_must_lie_inside_run():
    frequency = np.logspace(3, 8, 51)
    density = np.full_like(frequency, 1e-8)
    with pytest.raises(MeasurementError, match="outside"):
        model_params.noise_sigma(frequency, density, 1e4, 1e9)
    density[10] = -1
    with pytest.raises(MeasurementError, match="negative"):
        model_params.noise_sigma(frequency, density, 1e4, 1e7)


def test_output_noise_referred_by_low_frequency_gain():
    # gain 12 falling to 3; the input-referred density rises where the gain falls
    gain = np.array([12.0, 12.0, 6.0, 3.0])
    output = np.array([240e-9, 240e-9, 120e-9, 30e-9])
    referred = model_params.output_noise_at_input(output, output / gain)
    assert referred == pytest.approx([20e-9, 20e-9, 10e-9, 2.5e-9])


def test_referring_needs_noise_at_the_start():
    with pytest.raises(MeasurementError, match="lowest frequency"):
        model_params.output_noise_at_input([0.0, 1e-9], [0.0, 1e-9])
    with pytest.raises(MeasurementError, match="match"):
        model_params.output_noise_at_input([1e-9, 1e-9], [1e-9])
