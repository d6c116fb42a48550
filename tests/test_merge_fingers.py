# Finger merge tests

import random
import re
import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge_fingers"
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402
from measure import figures, run_script  # noqa: E402

TITLE = "* cell, extracted by Magic"
SUBCKT = ".subckt cell VDD VSS A B G"
SIZE_KEYS = ("w", "l", "ng", "as", "ad", "ps", "pd")
JUNCTION = "ad=0.38p pd=2.38u as=0.38p ps=2.38u"


@pytest.fixture
def cell(request):
    """Return a writer of this test's input netlists under tests/cases."""
    stem = re.sub(r"\W+", "_", request.node.name.removeprefix("test_")).strip("_")

    def write(body, part="", ends=True, whole=False):
        lines = list(body) if whole else [TITLE, SUBCKT, *body, *([".ends cell"] if ends else [])]
        CASES.mkdir(parents=True, exist_ok=True)
        path = CASES / f"{stem}{part}.spice"
        path.write_text("\n".join(lines) + "\n")
        return path
    return write


def merge_file(folder, source):
    target = folder / f"{source.stem}_merged.spice"
    result = run_script("merge_fingers.py", source, target)
    print(result.stdout.strip(), result.stderr.strip())
    assert result.returncode == 0
    return target, result


def removed(stdout):
    """Read the junction removed from each net, as printed by the script."""
    return figures("\n".join(line for line in stdout.splitlines() if " = " in line))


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


def test_three_fingers_known_answer(cell, tmp_path):
    source = cell([
        "X0 A G B VSS sg13_lv_nmos ad=0.01p pd=0.03u as=0.02p ps=0.05u w=2u l=0.5u pre_layout=0",
        "X1 B G A VSS sg13_lv_nmos ad=0.04p pd=0.07u as=0.08p ps=0.11u w=2u l=0.5u pre_layout=0",
        "X2 A G B VSS sg13_lv_nmos ad=0.16p pd=0.13u as=0.32p ps=0.17u w=2u l=0.5u pre_layout=0",
    ])
    target, result = merge_file(tmp_path, source)
    assert result.stdout.splitlines() == ["merge_fingers: cell: 0 terminals given their own diffusion",
                                          "merge_fingers: cell: 3 devices merged into 1"]

    # Sum X1 with its ends swapped: its as lies on A, its ad on B
    lines = target.read_text().splitlines()
    print(lines[3])
    assert lines[3] == ("XM1 A G B VSS sg13_lv_nmos w=6e-06 l=5e-07 ng=3 "
                        "as=3.8e-13 ad=2.5e-13 ps=2.9e-07 pd=2.7e-07 pre_layout=0")

    (device,) = merged_devices(target)
    assert device.values["w"] == pytest.approx(6e-6, rel=1e-6)
    assert device.values["ng"] == 3
    assert device.values["ad"] == pytest.approx(0.25e-12, rel=1e-6)
    assert device.values["as"] == pytest.approx(0.38e-12, rel=1e-6)
    assert device.values["pd"] == pytest.approx(0.27e-6, rel=1e-6)
    assert device.values["ps"] == pytest.approx(0.29e-6, rel=1e-6)


def test_lumped_terminal_known_answer(cell, tmp_path):
    # A two-finger PCell with B at both ends, a dummy on C and one on A whose source Magic dropped
    source = cell([
        "X0 A G B VSS sg13_lv_nmos ad=0.285p pd=1.88u as=14.2p ps=183.6u w=1.5u l=0.13u pre_layout=0",
        "Cw0 A B 1.5e-16",
        "X1 B G A VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0",
        "X2 C EQB C VSS sg13_lv_nmos ad=0.238p pd=2.08u as=4.9774p ps=65.36u w=0.7u l=0.13u pre_layout=0",
        "X3 A EQB A VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=0.13u pre_layout=0",
    ])
    target, result = merge_file(tmp_path, source)
    assert "merge_fingers: cell: 3 terminals given their own diffusion" in result.stdout
    assert "X0 as on B: 14.2 um2 183.6 um replaced by 0.51 um2 3.68 um (end column)" in result.stdout

    # B holds two end columns of 1.5 um x 0.34 um, A the shared column of 1.5 um x 0.38 um
    lines = target.read_text().splitlines()
    print("\n".join(lines))
    assert lines[3:6] == [
        "XM1 A G B VSS sg13_lv_nmos w=3e-06 l=1.3e-07 ng=2 "
        "as=1.02e-12 ad=5.7e-13 ps=7.36e-06 pd=3.76e-06 pre_layout=0",
        "XM2 C EQB C VSS sg13_lv_nmos w=7e-07 l=1.3e-07 ng=1 "
        "as=2.38e-13 ad=2.38e-13 ps=2.08e-06 pd=2.08e-06 pre_layout=0",
        "XM3 A EQB A VSS sg13_lv_nmos w=1e-06 l=1.3e-07 ng=1 "
        "as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 pre_layout=0",
    ]
    assert lines[6] == "Cw0 A B 1.5e-16"

    # Check the junction removed from each net; A gains the side that Magic left empty
    figures_by_name = removed(result.stdout)
    print(figures_by_name)
    expected = {"B": (13.69, 179.92), "C": (4.7394, 63.28), "A": (-0.34, -2.68)}
    assert len(figures_by_name) == 2 * len(expected)
    for net, (area, perimeter) in expected.items():
        assert figures_by_name[f"removed_area_um2.{net}"] == pytest.approx(area, rel=1e-6)
        assert figures_by_name[f"removed_perimeter_um.{net}"] == pytest.approx(perimeter, rel=1e-6)


def test_strip_dummies_take_an_end_and_a_shared_column(cell, tmp_path):
    # Magic reports the left side of a dummy: the row's end for the left one, the column
    # shared with X2 for the right one. The left one's dropped side is the column shared with X1.
    body = [
        "X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=40.5p ps=310.2u w=2u l=1.2u pre_layout=0",
        "X1 Y G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1.2u pre_layout=0",
        "X2 Y G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1.2u pre_layout=0",
        "X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=1.2u pre_layout=0",
    ]
    for part, lines in (("_forward", body), ("_backward", body[::-1])):
        target, result = merge_file(tmp_path, cell(lines, part))
        assert "X0 as on VSS: 40.5 um2 310.2 um replaced by 0.38 um2 2.38 um (shared column)" in result.stdout
        assert "X3 as on VSS: 0 um2 0 um replaced by 0.68 um2 4.68 um (end column)" in result.stdout
        figures_by_name = removed(result.stdout)
        assert figures_by_name["removed_area_um2.VSS"] == pytest.approx(39.44, rel=1e-6)
        assert figures_by_name["removed_perimeter_um.VSS"] == pytest.approx(303.14, rel=1e-6)

        # Two ends of 0.68 um2 and two halves of 0.38 um2, so each shared column counts once
        devices = {device.gate: device for device in merged_devices(target)}
        dummy, pair = devices["VSS"], devices["G"]
        print("dummy", dummy.values, "pair", pair.values)
        assert dummy.values["w"] == pytest.approx(4e-6, rel=1e-9)
        assert dummy.values["as"] + dummy.values["ad"] == pytest.approx(2.12e-12, rel=1e-6)
        assert dummy.values["ps"] + dummy.values["pd"] == pytest.approx(14.12e-6, rel=1e-6)
        for key, value in {"as": 0.76e-12, "ad": 0.76e-12, "ps": 4.76e-6, "pd": 4.76e-6}.items():
            assert pair.values[key] == pytest.approx(value, rel=1e-9)


def test_multi_finger_device_takes_its_own_pcell(cell, tmp_path):
    # Four fingers of 2 um: the source holds both ends and the middle column, the drain two columns
    source = cell([
        "X0 A G B VSS sg13_lv_nmos ad=1.52p pd=9.52u as=31p ps=220u w=8u l=0.5u ng=4",
        "X1 A G C VSS sg13_lv_nmos ad=0p pd=0u as=2.12p ps=14.12u w=8u l=0.5u ng=4",
    ])
    target, result = merge_file(tmp_path, source)
    assert "X0 as on B: 31 um2 220 um replaced by 2.12 um2 14.12 um (PCell of 4 fingers)" in result.stdout
    assert "X1 ad on A: 0 um2 0 um replaced by 1.52 um2 9.52 um (PCell of 4 fingers)" in result.stdout
    for device in merged_devices(target):
        print(device.source, device.values)
        for key, value in {"as": 2.12e-12, "ad": 1.52e-12, "ps": 14.12e-6, "pd": 9.52e-6}.items():
            assert device.values[key] == pytest.approx(value, rel=1e-9)


def test_unlumped_devices_left_unchanged(cell, tmp_path):
    # Devices of the extracted slice, with its lumped and empty dummy sides on xcmp_a
    lumped = [
        "X14 xcmp_a xcmp_eqb xcmp_a VSS sg13_lv_nmos ad=0.68p pd=4.68u as=19.7958p ps=0.25652m w=2u l=0.13u pre_layout=0",
        "X43 xcmp_a xcmp_eqb xcmp_a VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=0.13u pre_layout=0",
    ]
    plain = [
        "X23 xlat_dn out xlat_t1 VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.26u pre_layout=0",
        "X90 xlat_t1 out xlat_dn VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.26u pre_layout=0",
        "X38 VDD VBIAS ref VDD sg13_lv_pmos ad=0.595p pd=4.18u as=0.3325p ps=2.13u w=1.75u l=1u pre_layout=0",
        "X59 ref VBIAS VDD VDD sg13_lv_pmos ad=0.3325p pd=2.13u as=0.595p ps=4.18u w=1.75u l=1u pre_layout=0",
        "X71 xcmp_a EQ xcmp_n3 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0",
        "X83 xcmp_n3 EQ xcmp_a VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0",
        "X32 VSS T xlat_n2 VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=0.13u pre_layout=0",
        "X13 xlat_opb xlat_op VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0",
    ]
    plain_source = cell(plain, "_plain")
    plain_target, plain_result = merge_file(tmp_path, plain_source)
    assert "0 terminals given their own diffusion" in plain_result.stdout
    assert removed(plain_result.stdout) == {}
    source = cell(plain[:4] + lumped + plain[4:])
    target, result = merge_file(tmp_path, source)
    assert "merge_fingers: cell: 2 terminals given their own diffusion" in result.stdout

    # Every group without a lumped finger sums exactly as before
    expected = {device.gate: device for device in merge_fingers.merge(merged_devices(plain_source))}
    found = {device.gate: device for device in merged_devices(target)}
    assert set(found) == set(expected) | {"xcmp_eqb"}
    for gate, device in expected.items():
        print(gate, found[gate].values)
        assert (found[gate].drain, found[gate].source) == (device.drain, device.source)
        for key in SIZE_KEYS:
            assert found[gate].values[key] == pytest.approx(device.values[key], rel=1e-9)

    # Compare the written lines without the device names, which count from XM1 in each file
    def written(path):
        return [line.split(" ", 1)[1] for line in path.read_text().splitlines()[3:-1]
                if "xcmp_eqb" not in line]
    assert written(plain_target) == written(target)

    # The dummies on xcmp_a stay apart, keep Magic's drain sides and get an end column as source
    dummies = sorted((device for device in merged_devices(target) if device.gate == "xcmp_eqb"),
                     key=lambda device: device.values["w"])
    wanted = [{"w": 1e-6, "ng": 1, "ad": 0.34e-12, "as": 0.34e-12, "pd": 2.68e-6, "ps": 2.68e-6},
              {"w": 2e-6, "ng": 1, "ad": 0.68e-12, "as": 0.68e-12, "pd": 4.68e-6, "ps": 4.68e-6}]
    assert len(dummies) == 2
    for dummy, sizes in zip(dummies, wanted):
        for key, value in sizes.items():
            assert dummy.values[key] == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("line, message", [
    ("X0 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u ps=2.38u w=2u l=0.5u", "no as"),
    ("X0 A G B VSS sg13_lv_nmos ad=0.38p as=0.38p ps=2.38u w=2u l=0.5u", "no pd"),
    ("X0 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.3.8u w=2u l=0.5u", "not a number"),
    ("X0 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38x w=2u l=0.5u", "not a number"),
    ("X0 A G B VSS sg13_lv_nmos ad=-0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u", "negative"),
    ("X0 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=0 l=0.5u", "positive"),
], ids=["missing_as", "missing_pd", "garbled_ps", "ps_suffix", "negative_ad", "zero_w"])
def test_missing_or_garbled_size_fails(cell, tmp_path, line, message):
    source = cell([line, "X1 A G B VSS sg13_lv_nmos " + JUNCTION + " w=2u l=0.5u"])
    target = tmp_path / "out.spice"
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.read_netlist(source)
    assert_fails(run_script("merge_fingers.py", source, target), target)


def test_different_gate_length_or_bulk_stay_separate(cell, tmp_path):
    source = cell([
        f"X0 A G B VSS sg13_lv_nmos {JUNCTION} w=2u l=0.5u",
        f"X1 A VDD B VSS sg13_lv_nmos {JUNCTION} w=2u l=0.5u",
        f"X2 A G B VSS sg13_lv_nmos {JUNCTION} w=2u l=1u",
        f"X3 A G B B sg13_lv_nmos {JUNCTION} w=2u l=0.5u",
        f"X4 A G B VSS sg13_lv_pmos {JUNCTION} w=2u l=0.5u",
        f"X5 A G VDD VSS sg13_lv_nmos {JUNCTION} w=2u l=0.5u",
        f"X6 B G A VSS sg13_lv_nmos {JUNCTION} w=2u l=500n",
    ])
    target, result = merge_file(tmp_path, source)
    devices = merged_devices(target)
    for device in devices:
        print(device.name, device.drain, device.gate, device.source, device.bulk,
              device.model, device.values["w"], device.values["l"])
    assert "7 devices merged into 6" in result.stdout
    assert [device.values["w"] for device in devices] == pytest.approx([4e-6] + [2e-6] * 5)


def test_fingers_of_different_widths_stay_separate(cell, tmp_path):
    source = cell([
        f"X0 A G A VSS sg13_lv_nmos {JUNCTION} w=2u l=0.13u",
        f"X1 A G A VSS sg13_lv_nmos {JUNCTION} w=1u l=0.13u",
        f"X2 A G A VSS sg13_lv_nmos {JUNCTION} w=2u l=0.13u",
    ])
    target, result = merge_file(tmp_path, source)
    devices = merged_devices(target)
    widths = sorted((device.values["w"], device.values["ng"]) for device in devices)
    print(widths)
    assert "3 devices merged into 2" in result.stdout
    assert [width for width, _ in widths] == pytest.approx([1e-6, 4e-6])
    assert [fingers for _, fingers in widths] == [1, 2]


def test_order_does_not_change_sizes(cell, tmp_path):
    body = [
        "X0 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u",
        "X1 B G A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u",
        "X2 B G A VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u",
        "X3 VDD A VDD VDD sg13_lv_pmos ad=0.2p pd=1u as=0.3p ps=2u w=1u l=0.13u",
        "X4 VDD A VDD VDD sg13_lv_pmos ad=0.1p pd=0.5u as=0.25p ps=1.5u w=1u l=0.13u",
    ]
    forward = tmp_path / "forward"
    backward = tmp_path / "backward"
    forward.mkdir()
    backward.mkdir()
    first, _ = merge_file(forward, cell(body, "_forward"))
    second, _ = merge_file(backward, cell(body[::-1], "_backward"))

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


def test_other_lines_pass_through_in_order(cell, tmp_path):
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
        f"X0 A G B VSS sg13_lv_nmos {JUNCTION} w=2u l=0.5u",
        others[1],
        others[2],
        f"X1 B G A VSS sg13_lv_nmos {JUNCTION} w=2u l=0.5u",
        others[3],
        others[4],
        others[5],
        "X2 VDD G A VDD sg13_lv_pmos ad=0.3p pd=2u as=0.4p ps=3u w=3u l=0.5u",
        others[6],
    ]
    source = cell(body)
    target, result = merge_file(tmp_path, source)
    lines = target.read_text().splitlines()
    for line in lines:
        print(line)
    assert "3 devices merged into 2" in result.stdout
    assert lines[0] == TITLE
    assert lines[1] == f"* fingers merged by scripts/merge_fingers.py from {source.name}"
    assert lines[2] == SUBCKT
    assert lines[3].startswith("XM1 A G B VSS sg13_lv_nmos w=4e-06 ")
    assert lines[4].startswith("XM2 VDD G A VDD sg13_lv_pmos w=3e-06 ")
    assert lines[5:-1] == others
    assert lines[-1] == ".ends cell"


def test_continued_line_is_read(cell, tmp_path):
    source = cell([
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


def test_ng_adds_up(cell, tmp_path):
    source = cell([
        f"X0 A G B VSS sg13_lv_nmos {JUNCTION} w=8u l=0.5u ng=4",
        f"X1 B G A VSS sg13_lv_nmos {JUNCTION} w=30u l=0.5u ng=15",
        f"X2 A G B VSS sg13_lv_nmos {JUNCTION} w=2u l=0.5u",
    ])
    target, _ = merge_file(tmp_path, source)
    (device,) = merged_devices(target)
    print("w", device.values["w"], "ng", device.values["ng"])
    assert device.values["w"] == pytest.approx(40e-6, rel=1e-9)
    assert device.values["ng"] == 20
    assert " w=4e-05 l=5e-07 ng=20 " in target.read_text()


def test_total_width_per_model_and_length_is_kept(cell, tmp_path):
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
    source_path = cell(body)
    target, result = merge_file(tmp_path, source_path)
    assert "0 terminals given their own diffusion" in result.stdout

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


def test_unequal_other_parameter_fails(cell, tmp_path):
    source = cell([
        f"X0 A G B VSS sg13_lv_nmos {JUNCTION} w=2u l=0.5u pre_layout=0",
        f"X1 A G B VSS sg13_lv_nmos {JUNCTION} w=2u l=0.5u pre_layout=1",
    ])
    with pytest.raises(merge_fingers.MergeError, match="differ"):
        merge_fingers.merge(merged_devices(source))
    assert_fails(run_script("merge_fingers.py", source, tmp_path / "out.spice"), tmp_path / "out.spice")


def test_missing_file_fails(tmp_path):
    target = tmp_path / "out.spice"
    with pytest.raises(merge_fingers.MergeError, match="cannot read"):
        merge_fingers.read_netlist(tmp_path / "absent.spice")
    assert_fails(run_script("merge_fingers.py", tmp_path / "absent.spice", target), target)


def test_missing_ends_fails(cell, tmp_path):
    source = cell([f"X0 A G B VSS sg13_lv_nmos {JUNCTION} w=2u l=0.5u"], ends=False)
    target = tmp_path / "out.spice"
    with pytest.raises(merge_fingers.MergeError, match=".ends"):
        merge_fingers.read_netlist(source)
    assert_fails(run_script("merge_fingers.py", source, target), target)


def test_garbled_number_fails(cell, tmp_path):
    source = cell(["X0 A G B VSS sg13_lv_nmos ad=0.38p w=2x l=0.5u"])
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
], ids=["before_subckt", "after_ends", "capacitor_outside", "three_nets", "no_w", "no_l",
        "no_subckt", "continuation"])
def test_malformed_netlist_fails(cell, tmp_path, lines, message):
    source = cell(lines, whole=True)
    target = tmp_path / "out.spice"
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.read_netlist(source)
    assert_fails(run_script("merge_fingers.py", source, target), target)


def test_wrong_argument_count_fails(tmp_path):
    target = tmp_path / "out.spice"
    assert_fails(run_script("merge_fingers.py", target), target)
