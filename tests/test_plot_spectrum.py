# Tests of the spectrum plot

import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plot_spectrum  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "plot_spectrum.py")


def test_peak_sits_in_the_input_bin():
    record = [15.5 + 15.5 * math.sin(2 * math.pi * 41 * n / 1024) for n in range(1024)]
    level = plot_spectrum.spectrum_db(record)
    assert level.argmax() == 41
    assert level[41] == 0.0
    assert level[82] < -100


def test_short_record_fails(tmp_path):
    codes = tmp_path / "codes.txt"
    codes.write_text("\n".join(["3"] * 100) + "\n")
    result = subprocess.run([sys.executable, SCRIPT, str(codes), "--png", str(tmp_path / "p.png")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "expected at least 1024" in result.stderr


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent"), "--png", str(tmp_path / "p.png")],
                            capture_output=True, text=True)
    assert result.returncode == 1
