# Tests of the power table

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import power_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
SWEEP = {"001": 2.78, "010": 2.15, "011": 1.82, "100": 1.67}


def write(path, text):
    path.write_text(text)
    return str(path)


def corner_files(tmp_path, corner, code000, code101):
    power = write(tmp_path / f"power_{corner}.csv", HEADER
                  + f"power_code000,{corner},{code000},mW,schematic\n"
                  + f"power_ratio,{corner},{code000 / code101},x,schematic\n"
                  + f"power_code101,{corner},{code101},mW,schematic\n")
    sweep = write(tmp_path / f"sweep_{corner}.csv", HEADER + "".join(
        f"power_code{code},{corner} code={int(code, 2)},{value},mW,schematic\n" for code, value in SWEEP.items()))
    return [power, sweep]


def test_reads_each_code_at_its_corner(tmp_path):
    power = power_table.read_values(corner_files(tmp_path, "typical", 4.83, 1.57)
                                    + corner_files(tmp_path, "slow", 4.01, 1.22))
    assert power["typical"]["000"] == 4.83
    assert power["slow"]["101"] == 1.22
    assert power["typical"]["011"] == 1.82
    assert "fast" not in power


def test_order_of_files_does_not_matter(tmp_path):
    files = corner_files(tmp_path, "typical", 4.83, 1.57) + corner_files(tmp_path, "fast", 6.0, 2.15)
    assert power_table.read_values(files) == power_table.read_values(files[::-1])


def test_table_puts_codes_in_rows_and_corners_in_columns(tmp_path):
    power = power_table.read_values(corner_files(tmp_path, "slow", 4.01, 1.22)
                                    + corner_files(tmp_path, "typical", 4.83, 1.57))
    table = power_table.rst_table(power)
    lines = table.splitlines()
    assert lines[4:6] == ["     - Typical (mW)", "     - Slow (mW)"]
    row = lines.index("   * - 101")
    assert lines[row + 1:row + 3] == ["     - 1.57", "     - 1.22"]


def test_missing_code_fails(tmp_path):
    files = corner_files(tmp_path, "typical", 4.83, 1.57)
    with pytest.raises(power_table.MeasurementError, match="no power for code 001"):
        power_table.read_values(files[:1])


def test_missing_file_fails(tmp_path):
    with pytest.raises(power_table.MeasurementError, match="cannot read"):
        power_table.read_values([str(tmp_path / "absent.csv")])


@pytest.mark.parametrize("line", ["power_code000,typical,abc,mW,schematic",
                                  "power_code000,typical,4.8,W,schematic",
                                  "power_code000,typical,-4.8,mW,schematic",
                                  "power_code000,typical",
                                  "power_code111,typical,4.8,mW,schematic"])
def test_garbled_line_fails(tmp_path, line):
    files = corner_files(tmp_path, "typical", 4.83, 1.57)
    bad = write(tmp_path / "bad.csv", HEADER + line + "\n")
    with pytest.raises(power_table.MeasurementError):
        power_table.read_values(files + [bad])


def test_wrong_header_fails(tmp_path):
    bad = write(tmp_path / "bad.csv", "name,value\npower_code000,4.8\n")
    with pytest.raises(power_table.MeasurementError, match="not a values.csv"):
        power_table.read_values([bad])
