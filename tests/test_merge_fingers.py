import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))

import merge_fingers  # noqa: E402

EXTRACTION = """* cell, extracted by Magic
.subckt cell a b out vdd vss
Cw0 a out 1.5e-15
X0 out a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.3 ps=2.0 w=0.5 l=0.15
X1 vss a out vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.4 ps=2.5 w=0.5 l=0.15
X2 out b vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.5 l=0.15
X3 out a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1.0 l=0.15
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.5 l=0.15
X5 out vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xmerged")]


def values(fields):
    return dict(field.split("=") for field in fields[6:])


def test_parallel_fingers_merge_with_swapped_junctions():
    text, before, after = merge_fingers.merge(EXTRACTION)
    assert (before, after) == (5, 3)
    first = devices(text)[0]
    assert first[1:6] == ["out", "a", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    v = values(first)
    assert float(v["w"]) == pytest.approx(0.5)
    assert v["m"] == "2" and v["mult"] == "2"
    assert "nf" not in v
    # X1 has its drain on vss, so its as (0.4) is the merged drain's and its ad (0.2) the source's
    assert float(v["ad"]) == pytest.approx((0.1 + 0.4) / 2)
    assert float(v["as"]) == pytest.approx((0.3 + 0.2) / 2)
    assert float(v["pd"]) == pytest.approx((1.0 + 2.5) / 2)
    assert float(v["ps"]) == pytest.approx((2.0 + 1.5) / 2)


def test_other_gate_or_finger_width_stays_apart_and_the_rest_passes():
    text, _, _ = merge_fingers.merge(EXTRACTION)
    merged = devices(text)
    assert [fields[2] for fields in merged] == ["a", "b", "a"]
    assert float(values(merged[2])["w"]) == pytest.approx(1.0)
    assert values(merged[2])["m"] == "1"
    assert "Cw0 a out 1.5e-15" in text
    assert "X5 out vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4" in text
    assert "vdd vdd vdd vdd" not in text


def test_garbled_inputs_fail():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(EXTRACTION.replace("w=0.5 l=0.15\nX1", "w=0.5 l=fifteen\nX1"))
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(EXTRACTION.replace("X2 out b vss vss sky130_fd_pr__nfet_01v8 ad=0.1",
                                               "X2 out b vss vss sky130_fd_pr__nfet_01v8 m=2 ad=0.1"))
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("X0 out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n")


def test_a_device_with_fingers_counts_each_finger():
    extraction = EXTRACTION.replace("X3 out a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1.0 l=0.15",
                                    "X3 out a vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.0 as=0.2 ps=2.0 w=1.0 l=0.15 nf=2")
    text, before, after = merge_fingers.merge(extraction)
    assert (before, after) == (5, 2)
    v = values(devices(text)[0])
    assert float(v["w"]) == pytest.approx(0.5)
    assert v["m"] == "4" and v["mult"] == "4"
    assert float(v["ad"]) == pytest.approx((0.1 + 0.4 + 0.2) / 4)
