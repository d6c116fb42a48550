# Logic bench runner tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


run_logic = load("run_logic", "tb/run_logic.py")


def trips(text, code):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "trip" and int(words[1]) == code:
            found[int(words[2])] = float(words[3])
    return found


def reading(code_trips, volts):
    return sum(1 for trip in code_trips.values() if trip < volts)


def test_params_on_taps_and_shifted():
    text = run_logic.params_text({5: 30.0})
    plain = trips(text, 0)
    shifted = trips(text, 5)
    assert sorted(plain) == list(range(1, 32))
    assert plain[1] == pytest.approx(0.110, abs=1e-6)
    assert plain[31] == pytest.approx(0.410, abs=1e-6)
    assert shifted[1] == pytest.approx(0.140, abs=1e-6)
    assert shifted[31] == pytest.approx(0.440, abs=1e-6)
    assert "noise_mv 0" in text.splitlines()


def test_levels_read_as_expected():
    text = run_logic.params_text({4: run_logic.FAIL_MV})
    assert reading(trips(text, 3), 0.185) == 8
    assert reading(trips(text, 3), 0.335) == 23
    assert reading(trips(text, 4), 0.185) == 5
    assert reading(trips(text, 4), 0.335) == 20


def test_every_case_has_its_own_params():
    names = [case[0] for case in run_logic.CASES]
    assert len(names) == len(set(names)) == 9
    for _, _, shifts, _ in run_logic.CASES:
        assert set(shifts) <= set(run_logic.CODES)


def test_result_lines():
    assert run_logic.case_passed("  margin: done\nresult margin pass\n", "margin") is True
    assert run_logic.case_passed("result margin fail\n", "margin") is False


@pytest.mark.parametrize("text", [
    "",
    "result margin pass\nresult margin pass\n",
    "result no_margin pass\n",
    "result margin maybe\n",
    "result margin\n",
])
def test_bad_result_lines(text):
    with pytest.raises(run_logic.BenchError):
        run_logic.case_passed(text, "margin")


def test_unknown_bits():
    assert run_logic.unknown_bits("  602 checks\nresult reset unknown_bits 0\n") == 0
    assert run_logic.unknown_bits("result reset unknown_bits 3\n") == 3


@pytest.mark.parametrize("text", ["", "result reset unknown_bits x\n",
                                  "result reset unknown_bits 1\nresult reset unknown_bits 0\n"])
def test_bad_unknown_bits(text):
    with pytest.raises(run_logic.BenchError):
        run_logic.unknown_bits(text)


def test_missing_model_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run_logic, "MODEL", ROOT / "model" / "absent_model.sv")
    assert run_logic.main() != 0
    captured = capsys.readouterr()
    print(captured.err)
    assert "=" not in captured.out
    assert "missing" in captured.err
