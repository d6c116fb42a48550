# Real-number model tests in Icarus
#
# Every parameter file and stimulus here is synthesised by the tests into a pytest
# temporary folder.

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "cerise_flash.sv", ROOT / "benches" / "model_tb.sv"]
PERIOD_PS = 4000


def taps(shift=0.0):
    return [0.10 + 0.01 * k + shift for k in range(1, 32)]


def params_text(trips=None, delays=None, noise_mv=0.0, seed=1, extra=()):
    trips = trips or {}
    delays = delays or {}
    lines = ["# synthetic model parameters", ""]
    for code in range(6):
        for k, volts in enumerate(trips.get(code, taps()), start=1):
            lines.append(f"trip {code} {k} {volts:.6f}")
    for code in range(6):
        for overdrive, nanoseconds in delays.get(code, [(1, 0.5), (30, 0.3)]):
            lines.append(f"delay {code} {overdrive} {nanoseconds}  # ns")
    lines += [f"noise_mv {noise_mv}", f"seed {seed}", *extra]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    image = folder / "model_tb.vvp"
    print("compiling the model testbench in Icarus")
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(image),
                             *map(str, SOURCES)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return image


def simulate(bench, folder, params, samples, period_ps=PERIOD_PS):
    """Codes for (volts, code) samples, one per sample, or the failed run."""
    (folder / "model.params").write_text(params)
    (folder / "input.stim").write_text("".join(f"{volts:.9f} {code}\n" for volts, code in samples))
    out = folder / "codes.txt"
    out.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(bench), f"+model_params={folder / 'model.params'}",
                             f"+stimulus={folder / 'input.stim'}", f"+codes_out={out}",
                             f"+period_ps={period_ps}"], capture_output=True, text=True)
    if result.returncode != 0:
        return result
    return [int(line) for line in out.read_text().split()]


def test_ideal_quantiser_with_its_latency(bench, tmp_path):
    volts = [round(0.1013 + 0.00331 * i, 6) for i in range(96)] + [0.2613, 0.1052, 0.4157, 0.2613]
    assert min(abs(v - tap) for v in volts for tap in taps()) > 1e-5
    codes = simulate(bench, tmp_path, params_text(), [(v, 0) for v in volts])
    expected = [min(31, int((v - 0.10) / 0.01)) for v in volts]
    print("codes", codes)
    assert codes == expected


def test_bubbles_go_through_the_gating(bench, tmp_path):
    # T3 above T4 gives T = 1101: only H2 fires, D = 2
    # T2 above T4 gives T = 1011: H1 and H4 fire, D = 1 | 4 = 5
    swapped = taps()
    swapped[2], swapped[3] = 0.1405, 0.1395
    lifted = taps()
    lifted[1] = 0.1445
    trips = {0: swapped, 1: lifted}
    codes = simulate(bench, tmp_path, params_text(trips), [(0.1400, 0), (0.1420, 1), (0.1420, 1)])
    print("codes", codes)
    assert codes == [2, 5, 5]


def test_code_selects_its_trip_points(bench, tmp_path):
    trips = {5: taps(0.030)}
    samples = [(0.255, code) for code in range(8)]
    codes = simulate(bench, tmp_path, params_text(trips), samples)
    print("codes", codes)
    assert codes == [15, 15, 15, 15, 15, 12, 12, 12]


def test_slow_comparator_keeps_its_decision(bench, tmp_path):
    # 3 ns against the 2 ns low phase at 250 MS/s: no comparator decides, and
    # holding a level does not add up time, since the reset starts every cycle
    # afresh; the 4 ns low phase at 125 MS/s is long enough
    slow = {0: [(1, 3.0), (30, 3.0)]}
    samples = [(0.205, 0), (0.205, 0), (0.205, 0), (0.305, 0), (0.305, 0)]
    codes = simulate(bench, tmp_path, params_text(delays=slow), samples)
    print("codes at 250 MS/s", codes)
    assert codes == [0, 0, 0, 0, 0]
    codes = simulate(bench, tmp_path, params_text(delays=slow), samples, period_ps=8000)
    print("codes at 125 MS/s", codes)
    assert codes == [10, 10, 10, 20, 20]


def test_delay_follows_the_overdrive(bench, tmp_path):
    # 2 ns after the falling edge only comparators 16.7 mV or more from VIN decide,
    # in every cycle: at 0.205 V comparators 1 to 8 go high and 9 to 11 keep their
    # low, at 0.255 V 9 to 13 go high and 14 and 15 keep their low
    table = {0: [(10, 3.0), (20, 1.5)]}
    samples = [(0.205, 0), (0.205, 0), (0.255, 0), (0.255, 0)]
    codes = simulate(bench, tmp_path, params_text(delays=table), samples)
    print("codes", codes)
    assert codes == [8, 8, 13, 13]


def test_noise_has_the_given_sigma(bench, tmp_path):
    # 2.5 mV above trip point 10 with 2.5 mV of noise is high 84 % of the time
    samples = [(0.2025, 0)] * 1000
    codes = simulate(bench, tmp_path, params_text(noise_mv=2.5), samples)
    high = sum(code >= 10 for code in codes) / len(codes)
    print("fraction high", high)
    assert set(codes) <= {8, 9, 10, 11}
    assert high == pytest.approx(0.84, abs=0.04)


def test_noise_repeats_with_its_seed(bench, tmp_path):
    samples = [(0.200, 0)] * 200
    first = simulate(bench, tmp_path, params_text(noise_mv=2.0, seed=7), samples)
    again = simulate(bench, tmp_path, params_text(noise_mv=2.0, seed=7), samples)
    other = simulate(bench, tmp_path, params_text(noise_mv=2.0, seed=8), samples)
    assert first == again
    assert first != other
    assert simulate(bench, tmp_path, params_text(), samples) == [9] * 200


def assert_fatal(result, text):
    print(result.stdout, result.stderr)
    assert not isinstance(result, list), "the model ran on a bad parameter file"
    assert result.returncode != 0
    assert text in result.stdout + result.stderr


def test_missing_parameter_file_fails(bench, tmp_path):
    result = subprocess.run(["vvp", "-n", str(bench), f"+model_params={tmp_path / 'absent'}",
                             f"+stimulus={tmp_path / 'absent.stim'}", f"+codes_out={tmp_path / 'out'}",
                             f"+period_ps={PERIOD_PS}"], capture_output=True, text=True)
    assert_fatal(result, "cannot open parameter file")


@pytest.mark.parametrize("line, text", [
    ("trip 0 1 abc", "cannot read trip line"),
    ("trip 0 1 0.11 0.12", "cannot read trip line"),
    ("trip 6 1 0.11", "cannot read trip line"),
    ("trip x 1 0.11", "cannot read trip line"),
    ("trip 0 32 0.11", "cannot read trip line"),
    ("delay 0 2", "cannot read delay line"),
    ("delay 0 0.5 1.0", "overdrives must rise"),
    ("noise_mv -1", "cannot read noise line"),
    ("seed x", "cannot read seed line"),
    ("offset 0 1 0.002", "unknown line"),
])
def test_garbled_line_fails(bench, tmp_path, line, text):
    result = simulate(bench, tmp_path, params_text(extra=[line]), [(0.2, 0)])
    assert_fatal(result, text)


def test_incomplete_parameters_fail(bench, tmp_path):
    full = params_text()
    no_trip = "\n".join(line for line in full.splitlines() if line != "trip 3 17 0.270000")
    assert_fatal(simulate(bench, tmp_path, no_trip + "\n", [(0.2, 0)]), "code 3, comparator 17")
    one_row = "\n".join(line for line in full.splitlines() if not line.startswith("delay 2 30"))
    assert_fatal(simulate(bench, tmp_path, one_row + "\n", [(0.2, 0)]), "two or more delay rows")
    no_noise = "\n".join(line for line in full.splitlines() if not line.startswith("noise_mv"))
    assert_fatal(simulate(bench, tmp_path, no_noise + "\n", [(0.2, 0)]), "no noise_mv line")
    no_seed = "\n".join(line for line in full.splitlines() if not line.startswith("seed"))
    assert_fatal(simulate(bench, tmp_path, no_seed + "\n", [(0.2, 0)]), "no seed line")
