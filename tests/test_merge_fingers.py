# Finger merge tests

import random
import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402
from measure import run_script  # noqa: E402

TITLE = "* cell, extracted by Magic"
SUBCKT = ".subckt cell VDD VSS A B G"
SIZE_KEYS = ("w", "l", "ng", "as", "ad", "ps", "pd")


def write_cell(folder, body, name="cell.spice", ends=True):
    lines = [TITLE, SUBCKT, *body]
    if ends:
        lines.append(".ends cell")
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def merge_file(folder, source):
    target = folder / "merged.spice"
    result = run_script("merge_fingers.py", source, target)
    print(result.stdout.strip(), result.stderr.strip())
    assert result.returncode == 0
    return target, result


def merged_devices(path):
    netlist = merge_fingers.read_netlist(path)
    return [line for line in netlist.body if isinstance(line, merge_fingers.Transistor)]


def sizes_by_net(device):
    """Return w, ng and the junction area and perimeter on each of the two ends."""
    ends = defaultdict(lambda: [0.0, 0.0])
    ends[device.drain][0] += device.values["ad"]
    ends[device.drain][1] += device.values["pd"]
    ends[device.source][0] += device.values["as"]
    ends[device.source][1] += device.values["ps"]
    return device.values["w"], device.values["ng"], dict(ends)


def assert_fails(result, target):
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stderr.startswith("error:")
    assert not target.exists()


def test_parse_value_suffixes():
    cases = {"2u": 2e-6, "0.38p": 0.38e-12, "0.10432m": 0.10432e-3, "1.5F": 1.5e-15,
             "3n": 3e-9, "2k": 2e3, "1MEG": 1e6, "1e15": 1e15, "-4.5E-3": -4.5e-3,
             ".5u": 0.5e-6, "20": 20.0}
    for text, expected in cases.items():
        value = merge_fingers.parse_value(text)
        print(f"{text} = {value:g}")
        assert value == pytest.approx(expected, rel=1e-12)

    # Check garbled numbers
    for text in ("2x", "u", "1.2.3u", "", "2 u", "1e"):
        with pytest.raises(merge_fingers.MergeError):
            merge_fingers.parse_value(text)


def test_three_fingers_known_answer(tmp_path):
    source = write_cell(tmp_path, [
        "X0 A G B VSS sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=2u l=0.5u pre_layout=0",
        "X1 B G A VSS sg13_lv_nmos ad=4p pd=7u as=8p ps=11u w=2u l=0.5u pre_layout=0",
        "X2 A G B VSS sg13_lv_nmos ad=16p pd=13u as=32p ps=17u w=2u l=0.5u pre_layout=0",
    ])
    target, result = merge_file(tmp_path, source)
    assert result.stdout.strip() == "merge_fingers: cell: 3 devices merged into 1"

    # Sum X1 with its ends swapped: its as lies on A, its ad on B
    lines = target.read_text().splitlines()
    print(lines[3])
    assert lines[3] == ("XM1 A G B VSS sg13_lv_nmos w=6e-06 l=5e-07 ng=3 "
                        "as=3.8e-11 ad=2.5e-11 ps=2.9e-05 pd=2.7e-05 pre_layout=0")

    (device,) = merged_devices(target)
    assert device.values["w"] == pytest.approx(6e-6, rel=1e-6)
    assert device.values["ng"] == 3
    assert device.values["ad"] == pytest.approx(25e-12, rel=1e-6)
    assert device.values["as"] == pytest.approx(38e-12, rel=1e-6)
    assert device.values["pd"] == pytest.approx(27e-6, rel=1e-6)
    assert device.values["ps"] == pytest.approx(29e-6, rel=1e-6)


def test_different_gate_length_or_bulk_stay_separate(tmp_path):
    source = write_cell(tmp_path, [
        "X0 A G B VSS sg13_lv_nmos w=2u l=0.5u",
        "X1 A VDD B VSS sg13_lv_nmos w=2u l=0.5u",
        "X2 A G B VSS sg13_lv_nmos w=2u l=1u",
        "X3 A G B B sg13_lv_nmos w=2u l=0.5u",
        "X4 A G B VSS sg13_lv_pmos w=2u l=0.5u",
        "X5 A G VDD VSS sg13_lv_nmos w=2u l=0.5u",
        "X6 B G A VSS sg13_lv_nmos w=2u l=500n",
    ])
    target, result = merge_file(tmp_path, source)
    devices = merged_devices(target)
    for device in devices:
        print(device.name, device.drain, device.gate, device.source, device.bulk,
              device.model, device.values["w"], device.values["l"])
    assert "7 devices merged into 6" in result.stdout
    assert [device.values["w"] for device in devices] == pytest.approx([4e-6] + [2e-6] * 5)


def test_order_does_not_change_sizes(tmp_path):
    body = [
        "X0 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u",
        "X1 B G A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u",
        "X2 B G A VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u",
        "X3 VDD A VDD VDD sg13_lv_pmos ad=0.2p pd=1u as=0.3p ps=2u w=1u l=0.13u",
        "X4 VDD A VDD VDD sg13_lv_pmos ad=0.4p pd=3u as=0.5p ps=4u w=1u l=0.13u",
    ]
    forward = tmp_path / "forward"
    backward = tmp_path / "backward"
    forward.mkdir()
    backward.mkdir()
    first, _ = merge_file(forward, write_cell(forward, body))
    second, _ = merge_file(backward, write_cell(backward, body[::-1]))

    # Compare by gate, since the orientation follows whichever finger comes first
    forward_sizes = {device.gate: sizes_by_net(device) for device in merged_devices(first)}
    backward_sizes = {device.gate: sizes_by_net(device) for device in merged_devices(second)}
    print("forward", forward_sizes)
    print("backward", backward_sizes)
    assert forward_sizes.keys() == backward_sizes.keys() == {"G", "A"}
    for gate, (width, fingers, ends) in forward_sizes.items():
        other_width, other_fingers, other_ends = backward_sizes[gate]
        assert width == pytest.approx(other_width, rel=1e-9)
        assert fingers == other_fingers
        assert ends.keys() == other_ends.keys()
        for net in ends:
            assert ends[net] == pytest.approx(other_ends[net], rel=1e-9)
    assert forward_sizes["G"][2]["A"] == pytest.approx([1.14e-12, 7.14e-6], rel=1e-6)
    assert forward_sizes["G"][2]["B"] == pytest.approx([1.74e-12, 11.74e-6], rel=1e-6)


def test_other_lines_pass_through_in_order(tmp_path):
    others = [
        "Cw0 A B 1.0256e-16",
        "X14 B A VSS rppd l=1.3u w=4u b=0",
        "* wiring capacitance",
        "Cw1 A VSS 4.253e-17",
        "X20 A G B VSS sg13_hv_svaricap w=3u l=1u",
        "Rfloat0 net_0_2_1_08 0 1e15",
        "Cw2 G VDD 6e-18",
    ]
    body = [
        others[0],
        "X0 A G B VSS sg13_lv_nmos w=2u l=0.5u",
        others[1],
        others[2],
        "X1 B G A VSS sg13_lv_nmos w=2u l=0.5u",
        others[3],
        others[4],
        others[5],
        "X2 VDD G A VDD sg13_lv_pmos w=3u l=0.5u",
        others[6],
    ]
    target, result = merge_file(tmp_path, write_cell(tmp_path, body))
    lines = target.read_text().splitlines()
    for line in lines:
        print(line)
    assert "3 devices merged into 2" in result.stdout
    assert lines[0] == TITLE
    assert lines[1] == "* fingers merged by scripts/merge_fingers.py from cell.spice"
    assert lines[2] == SUBCKT
    assert lines[3].startswith("XM1 A G B VSS sg13_lv_nmos w=4e-06 ")
    assert lines[4].startswith("XM2 VDD G A VDD sg13_lv_pmos w=3e-06 ")
    assert lines[5:-1] == others
    assert lines[-1] == ".ends cell"


def test_continued_line_is_read(tmp_path):
    source = write_cell(tmp_path, [
        "X0 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u",
        "+ as=0.38p ps=2.38u",
        "+ w=2u l=0.5u pre_layout=0",
        "X1 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u",
        "+ l=0.5u pre_layout=0",
        "Cw0 A B",
        "+ 1e-16",
    ])
    target, result = merge_file(tmp_path, source)
    lines = target.read_text().splitlines()
    print("\n".join(lines))
    assert "2 devices merged into 1" in result.stdout
    assert lines[3] == ("XM1 A G B VSS sg13_lv_nmos w=4e-06 l=5e-07 ng=2 "
                        "as=7.6e-13 ad=7.6e-13 ps=4.76e-06 pd=4.76e-06 pre_layout=0")
    assert lines[4:6] == ["Cw0 A B", "+ 1e-16"]


def test_ng_adds_up(tmp_path):
    source = write_cell(tmp_path, [
        "X0 A G B VSS sg13_lv_nmos w=8u l=0.5u ng=4",
        "X1 B G A VSS sg13_lv_nmos w=30u l=0.5u ng=15",
        "X2 A G B VSS sg13_lv_nmos w=2u l=0.5u",
    ])
    target, _ = merge_file(tmp_path, source)
    (device,) = merged_devices(target)
    print("w", device.values["w"], "ng", device.values["ng"])
    assert device.values["w"] == pytest.approx(40e-6, rel=1e-9)
    assert device.values["ng"] == 20
    assert " w=4e-05 l=5e-07 ng=20 " in target.read_text()


def test_shorted_dummies_are_kept(tmp_path):
    source = write_cell(tmp_path, [
        "X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=9p ps=0.1m w=2u l=1u",
        "X1 A G A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u",
        "X2 VSS VSS VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=1u",
    ])
    target, result = merge_file(tmp_path, source)
    devices = merged_devices(target)
    assert "3 devices merged into 2" in result.stdout
    dummy, shorted = devices
    assert (dummy.drain, dummy.gate, dummy.source) == ("VSS", "VSS", "VSS")
    assert dummy.values["w"] == pytest.approx(4e-6, rel=1e-9)
    assert dummy.values["ad"] == pytest.approx(1.06e-12, rel=1e-6)
    assert dummy.values["ps"] == pytest.approx(0.1e-3, rel=1e-6)
    assert (shorted.drain, shorted.source) == ("A", "A")
    assert shorted.values["as"] == pytest.approx(0.68e-12, rel=1e-6)


def test_total_width_per_model_and_length_is_kept(tmp_path):
    generator = random.Random(7)
    nets = ["A", "B", "G", "VDD", "VSS"]
    body = []
    for index in range(200):
        drain, gate, source = (generator.choice(nets) for _ in range(3))
        model = generator.choice(["sg13_lv_nmos", "sg13_lv_pmos"])
        bulk = "VSS" if model.endswith("nmos") else "VDD"
        length = generator.choice(["0.13u", "0.5u", "1u"])
        area = generator.choice(["0.38p", "0.68p"])
        body.append(f"X{index} {drain} {gate} {source} {bulk} {model} "
                    f"ad={area} pd=2.38u as=0.38p ps=2.38u w=2u l={length}")
        if index % 3 == 0:
            body.append(f"Cw{index} {drain} {source} 1e-17")
    source_path = write_cell(tmp_path, body)
    target, result = merge_file(tmp_path, source_path)

    # Sum w, ng and the junction sizes for each model and length
    def totals(devices):
        sums = defaultdict(lambda: [0.0] * 4)
        for device in devices:
            key = (device.model, merge_fingers.format_value(device.values["l"]))
            sums[key][0] += device.values["w"]
            sums[key][1] += device.values["ng"]
            sums[key][2] += device.values["as"] + device.values["ad"]
            sums[key][3] += device.values["ps"] + device.values["pd"]
        return dict(sums)

    before = totals(merged_devices(source_path))
    after = totals(merged_devices(target))
    print("before", before)
    print("after", after)
    assert before.keys() == after.keys()
    for key in before:
        assert after[key] == pytest.approx(before[key], rel=1e-9)
    assert len(merged_devices(target)) < 200
    assert sum(line.startswith("Cw") for line in target.read_text().splitlines()) == 67


def test_unequal_other_parameter_fails(tmp_path):
    source = write_cell(tmp_path, [
        "X0 A G B VSS sg13_lv_nmos w=2u l=0.5u pre_layout=0",
        "X1 A G B VSS sg13_lv_nmos w=2u l=0.5u pre_layout=1",
    ])
    with pytest.raises(merge_fingers.MergeError, match="differ"):
        merge_fingers.merge(merged_devices(source))
    assert_fails(run_script("merge_fingers.py", source, tmp_path / "out.spice"), tmp_path / "out.spice")


def test_missing_file_fails(tmp_path):
    target = tmp_path / "out.spice"
    with pytest.raises(merge_fingers.MergeError, match="cannot read"):
        merge_fingers.read_netlist(tmp_path / "absent.spice")
    assert_fails(run_script("merge_fingers.py", tmp_path / "absent.spice", target), target)


def test_missing_ends_fails(tmp_path):
    source = write_cell(tmp_path, ["X0 A G B VSS sg13_lv_nmos w=2u l=0.5u"], ends=False)
    target = tmp_path / "out.spice"
    with pytest.raises(merge_fingers.MergeError, match=".ends"):
        merge_fingers.read_netlist(source)
    assert_fails(run_script("merge_fingers.py", source, target), target)


def test_garbled_number_fails(tmp_path):
    source = write_cell(tmp_path, ["X0 A G B VSS sg13_lv_nmos ad=0.38p w=2x l=0.5u"])
    target = tmp_path / "out.spice"
    with pytest.raises(merge_fingers.MergeError, match="not a number"):
        merge_fingers.read_netlist(source)
    assert_fails(run_script("merge_fingers.py", source, target), target)


@pytest.mark.parametrize("lines, message", [
    ([TITLE, "X0 A G B VSS sg13_lv_nmos w=2u l=0.5u"], "outside"),
    ([TITLE, SUBCKT, ".ends cell", "X0 A G B VSS sg13_lv_nmos w=2u l=0.5u"], "outside"),
    ([TITLE, "Cw0 A B 1e-16"], "outside"),
    ([TITLE, SUBCKT, "X0 A G B sg13_lv_nmos w=2u l=0.5u", ".ends cell"], "3 nets"),
    ([TITLE, SUBCKT, "X0 A G B VSS sg13_lv_nmos l=0.5u", ".ends cell"], "no w"),
    ([TITLE, SUBCKT, "X0 A G B VSS sg13_lv_nmos w=2u", ".ends cell"], "no l"),
    ([TITLE, "* nothing else"], "no .subckt"),
    ([TITLE, "+ w=2u", SUBCKT, ".ends cell"], "continuation"),
])
def test_malformed_netlist_fails(tmp_path, lines, message):
    source = tmp_path / "bad.spice"
    source.write_text("\n".join(lines) + "\n")
    target = tmp_path / "out.spice"
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.read_netlist(source)
    assert_fails(run_script("merge_fingers.py", source, target), target)


def test_wrong_argument_count_fails(tmp_path):
    target = tmp_path / "out.spice"
    assert_fails(run_script("merge_fingers.py", target), target)
