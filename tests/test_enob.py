# ENOB and missing code tests
#
# Every record here is synthesised by the tests into a pytest temporary folder.

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import enob  # noqa: E402
from measure import figures, run_script  # noqa: E402

SAMPLES = 1024
CYCLES = 41


def quantise(amplitude, samples=SAMPLES, cycles=CYCLES):
    """Ideal 5-bit converter, 10 mV a code from 0.10 V, of a coherent sine about 0.26 V."""
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    volts = 0.26 + amplitude * np.sin(phase)
    return np.clip(np.floor((volts - 0.10) / 0.010), 0, 31).astype(int)


def swap_bits(codes, first, second):
    codes = np.asarray(codes)
    a = (codes >> first) & 1
    b = (codes >> second) & 1
    cleared = codes & ~((1 << first) | (1 << second))
    return cleared | (a << second) | (b << first)


def write_codes(path, codes):
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


def assert_fails(result):
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "error" in result.stderr


def test_tone_and_spur_known_sinad():
    # 10 and 0.1 in amplitude give exactly 40 dB
    n = np.arange(SAMPLES)
    record = 10 * np.sin(2 * np.pi * CYCLES * n / SAMPLES) + 0.1 * np.cos(2 * np.pi * 100 * n / SAMPLES)
    sinad = enob.sinad_db(record, CYCLES)
    print("sinad", sinad, "enob", enob.enob_bits(sinad))
    assert sinad == pytest.approx(40.0, abs=1e-6)
    assert enob.enob_bits(sinad) == pytest.approx((40.0 - 1.76) / 6.02, abs=1e-6)


def test_spur_at_nyquist_counts_once():
    n = np.arange(SAMPLES)
    record = 10 * np.sin(2 * np.pi * CYCLES * n / SAMPLES) + 0.1 * np.cos(np.pi * n)
    # a Nyquist tone of amplitude 0.1 carries 0.01 of power, against 50 for the sine
    assert enob.sinad_db(record, CYCLES) == pytest.approx(10 * np.log10(50 / 0.01), abs=1e-6)


def test_ideal_quantiser_full_scale():
    bits = enob.enob_bits(enob.sinad_db(quantise(0.16), CYCLES))
    print("ideal full scale", bits)
    assert bits == pytest.approx(4.97, abs=0.05)


def test_half_amplitude_loses_one_bit():
    full = enob.enob_bits(enob.sinad_db(quantise(0.16), CYCLES))
    half = enob.enob_bits(enob.sinad_db(quantise(0.08), CYCLES))
    print("full", full, "half", half)
    assert half == pytest.approx(3.96, abs=0.05)
    assert full - half == pytest.approx(1.0, abs=0.1)


def test_swapped_bits_are_seen():
    codes = quantise(0.16)
    low = enob.enob_bits(enob.sinad_db(swap_bits(codes, 0, 1), CYCLES))
    far = enob.enob_bits(enob.sinad_db(swap_bits(codes, 0, 4), CYCLES))
    print("swapped D0/D1", low, "swapped D0/D4", far)
    assert low < 4.0
    assert far < 1.0


def test_wrong_bin_is_seen():
    codes = quantise(0.16)
    assert enob.enob_bits(enob.sinad_db(codes, CYCLES + 2)) < 0


def test_bin_must_be_coherent():
    with pytest.raises(enob.MeasurementError, match="phases"):
        enob.sinad_db(quantise(0.16, cycles=32), 32)
    with pytest.raises(enob.MeasurementError, match="outside"):
        enob.sinad_db(quantise(0.16), SAMPLES // 2)


def test_constant_record_fails():
    with pytest.raises(enob.MeasurementError, match="input bin"):
        enob.sinad_db([7] * SAMPLES, CYCLES)


def test_missing_codes():
    ramp = [code for code in range(32) for _ in range(3)]
    assert enob.missing_codes(ramp) == 0
    assert enob.missing_codes([code for code in ramp if code not in (7, 20)]) == 2
    assert enob.missing_codes([0] * 96) == 31


def test_sine_by_command(tmp_path):
    path = write_codes(tmp_path / "sine.txt", quantise(0.16))
    result = run_script("enob.py", "sine", path, "--samples", SAMPLES, "--cycles", CYCLES)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert figures(result.stdout)["enob_bits"] == pytest.approx(4.97, abs=0.05)


def test_ramp_by_command(tmp_path):
    ramp = [code for code in range(32) if code != 9 for _ in range(3)]
    path = write_codes(tmp_path / "ramp.txt", ramp + [31] * (96 - len(ramp)))
    result = run_script("enob.py", "ramp", path, "--samples", 96)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert figures(result.stdout) == {"missing_codes": 1}


def test_missing_record_fails(tmp_path):
    with pytest.raises(enob.MeasurementError, match="cannot read"):
        enob.read_codes(tmp_path / "absent.txt", SAMPLES)
    assert_fails(run_script("enob.py", "sine", tmp_path / "absent.txt", "--samples", SAMPLES,
                            "--cycles", CYCLES))


def test_short_record_fails(tmp_path):
    path = write_codes(tmp_path / "sine.txt", quantise(0.16)[:-1])
    with pytest.raises(enob.MeasurementError, match="1023 codes"):
        enob.read_codes(path, SAMPLES)
    assert_fails(run_script("enob.py", "sine", path, "--samples", SAMPLES, "--cycles", CYCLES))


def test_empty_record_fails(tmp_path):
    path = write_codes(tmp_path / "ramp.txt", [])
    assert_fails(run_script("enob.py", "ramp", path, "--samples", 96))


@pytest.mark.parametrize("garbage", ["x", "3.5", "", "32", "-1", "nan"])
def test_garbled_record_fails(tmp_path, garbage):
    lines = [str(code) for code in quantise(0.16)]
    lines[500] = garbage
    path = tmp_path / "sine.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(enob.MeasurementError):
        enob.read_codes(path, SAMPLES)
    assert_fails(run_script("enob.py", "sine", path, "--samples", SAMPLES, "--cycles", CYCLES))


def test_sine_needs_cycles(tmp_path):
    path = write_codes(tmp_path / "sine.txt", quantise(0.16))
    assert_fails(run_script("enob.py", "sine", path, "--samples", SAMPLES))
