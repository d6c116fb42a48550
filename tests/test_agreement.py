# Agreement bench tests
#
# Every converter record here is synthesised by the tests into a pytest temporary folder.

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "agreement.py"
sys.path.insert(0, str(ROOT / "scripts"))

spec = importlib.util.spec_from_file_location("agreement", BENCH)
agreement = importlib.util.module_from_spec(spec)
spec.loader.exec_module(agreement)

import ramp_codes  # noqa: E402

VDD = 1.2
STEP_NS = 0.1
DATA_DELAY_NS = 0.3
EDGE_NS = 0.1


def ideal_codes(samples):
    """Ideal 5-bit converter, 10 mV a code from 0.10 V."""
    volts = np.asarray(samples)
    return [int(code) for code in np.clip(np.floor((volts - 0.10) / 0.010 + 1e-9), 0, 31)]


def level(time, start, low, high):
    ramp = np.clip((time - start) / EDGE_NS, 0.0, 1.0)
    return low + (high - low) * ramp


def synthesise(codes):
    """Clock and D as the deck writes them: clk rises at 2 + 4 j ns and falls at 4 (j + 1) ns,
    and D takes the code of sample j a short delay after rising edge j + 1."""
    count = len(codes)
    time_ns = np.arange(0.0, (count + 1) * 4.0 + 1.0 + STEP_NS / 2, STEP_NS)

    # Build the clock from its edges
    clk = np.zeros_like(time_ns)
    for j in range(count + 2):
        clk += level(time_ns, 4.0 * j + 1.95, 0, VDD)
        clk -= level(time_ns, 4.0 * j + 3.95, 0, VDD)

    # Build each D bit from the codes
    bits = []
    for weight in range(5):
        trace = np.zeros_like(time_ns)
        previous = 0
        for j, code in enumerate(codes):
            value = (code >> weight) & 1
            if value != previous:
                step = level(time_ns, 4.0 * (j + 1) + 2.0 + DATA_DELAY_NS, 0, VDD)
                trace += step if value else -step
            previous = value
        bits.append(trace)

    columns = []
    for trace in [clk] + bits:
        columns += [time_ns * 1e-9, trace]
    return np.column_stack(columns)


def write_record(path, table):
    with open(path, "w") as handle:
        for row in table:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_samples_follow_the_sine():
    samples = agreement.sine_samples()
    record = samples[agreement.WARMUP:]
    print(f"{len(samples)} samples, record starts {record[:3]}")
    assert len(samples) == 3 + 96
    assert record[0] == pytest.approx(0.26, abs=1e-9)
    assert record[1] == pytest.approx(0.311430, abs=2e-6)
    assert record[24] == pytest.approx(0.42, abs=1e-9)
    assert record[72] == pytest.approx(0.10, abs=1e-9)
    assert samples[:agreement.WARMUP] == record[-agreement.WARMUP:]


def test_each_sample_holds_at_its_rising_edge():
    samples = agreement.sine_samples()
    time_ns, volts = np.array(agreement.vin_points(samples)).T
    assert np.all(np.diff(time_ns) > 0)
    for j, value in enumerate(samples):
        assert np.interp(4.0 * j + 2.0, time_ns, volts) == pytest.approx(value, abs=1e-12)
        if j:
            assert np.interp(4.0 * j - 0.05, time_ns, volts) == pytest.approx(samples[j - 1], abs=1e-12)
            assert np.interp(4.0 * j + 0.1, time_ns, volts) == pytest.approx(
                (samples[j - 1] + value) / 2, abs=1e-9)


def test_deck_runs_past_the_last_reading():
    deck = agreement.transistor_deck("header.spice", "cells.spice", agreement.sine_samples())
    print(deck.splitlines()[0])
    last_reading_ns = 4.0 * (agreement.SKIP + agreement.SAMPLES)
    assert last_reading_ns < agreement.STOP_NS < last_reading_ns + 2.0
    assert f"tran 100p {agreement.STOP_NS:.0f}n" in deck
    assert "+ 12.200n 0.260000" in deck


def test_codes_read_with_the_latency(tmp_path):
    warmup = [29, 30, 31]
    record = [(7 * j) % 32 for j in range(agreement.SAMPLES)]
    path = write_record(tmp_path / "agreement_transistors.txt", synthesise(warmup + record))
    assert agreement.transistor_codes(path, VDD) == record


def test_figures_of_ideal_and_halved_records():
    record = ideal_codes(agreement.sine_samples()[agreement.WARMUP:])
    halved = [code & ~1 for code in record]
    figures = dict(agreement.agreement_figures(record, halved))
    print(figures)
    assert figures["enob_transistors_bits"] == pytest.approx(4.746, abs=0.005)
    assert figures["enob_model_bits"] == pytest.approx(3.871, abs=0.005)
    assert figures["enob_error_bits"] == pytest.approx(0.875, abs=0.005)

    swapped = dict(agreement.agreement_figures(halved, record))
    assert swapped["enob_transistors_bits"] == pytest.approx(3.871, abs=0.005)
    assert swapped["enob_error_bits"] == pytest.approx(0.875, abs=0.005)


def test_short_record_fails():
    record = ideal_codes(agreement.sine_samples()[agreement.WARMUP:])
    with pytest.raises(agreement.BenchError):
        agreement.agreement_figures(record, record[:-1])


def test_missing_record_fails(tmp_path):
    with pytest.raises(ramp_codes.MeasurementError):
        agreement.transistor_codes(tmp_path / "absent.txt", VDD)


def test_garbled_record_fails(tmp_path):
    warmup = [29, 30, 31]
    record = [(7 * j) % 32 for j in range(agreement.SAMPLES)]
    path = write_record(tmp_path / "agreement_transistors.txt", synthesise(warmup + record))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ramp_codes.MeasurementError):
        agreement.transistor_codes(path, VDD)


def test_cut_record_fails(tmp_path):
    warmup = [29, 30, 31]
    record = [(7 * j) % 32 for j in range(agreement.SAMPLES)]
    table = synthesise(warmup + record)
    path = write_record(tmp_path / "agreement_transistors.txt", table[: len(table) // 2])
    with pytest.raises(ramp_codes.MeasurementError):
        agreement.transistor_codes(path, VDD)


def test_header_with_mismatch_fails(tmp_path):
    nominal = tmp_path / "header.spice"
    nominal.write_text("* typical\n.lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n")
    agreement.check_nominal(nominal)

    seeded = tmp_path / "header_mismatch.spice"
    seeded.write_text("* typical\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.temp 27\n")
    with pytest.raises(agreement.BenchError):
        agreement.check_nominal(seeded)

    bare = tmp_path / "header_bare.spice"
    bare.write_text("* typical\n.temp 27\n")
    with pytest.raises(agreement.BenchError):
        agreement.check_nominal(bare)

    with pytest.raises(agreement.BenchError):
        agreement.check_nominal(tmp_path / "absent.spice")


def test_bench_outside_signoff_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, env=env)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "enob_error_bits" not in result.stdout
