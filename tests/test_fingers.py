"""Finger join of the extracted ring"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import fingers

CASES = os.path.join(os.path.dirname(__file__), "cases")


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_join_and_keep_their_area():
    with open(os.path.join(CASES, "fingers_extracted.spice")) as handle:
        joined, before, after = fingers.join(handle.read())
    rows = devices(joined)
    assert (before, after) == (7, 5)
    nfet = [r for r in rows if "sky130_fd_pr__nfet_01v8" in r][0]
    assert "m=2" in nfet and "mult=2" in nfet and "w=1" in nfet
    assert "ad=0.225" in nfet and "as=0.225" in nfet

    # A pfet of another length stays apart
    assert len([r for r in rows if "sky130_fd_pr__pfet_01v8" in r]) == 2

    # A capacitor keeps its plates in order
    caps = [r for r in rows if "sky130_fd_pr__cap_mim_m3_1" in r]
    assert len(caps) == 2
    assert [c[1:3] for c in caps] == [["y", "vss"], ["vss", "y"]]
    assert "mf=2" in caps[0] and "m=2" in caps[0]
    assert "Cw0 y vss 1.5e-15" in joined


def test_multiplied_input_fails():
    with pytest.raises(ValueError):
        fingers.join("X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n")


def test_short_device_line_fails():
    with pytest.raises(ValueError):
        fingers.join("X0 d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")


def test_transistor_with_three_nets_fails():
    with pytest.raises(ValueError):
        fingers.join("X0 d g s sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")


def test_parallel_resistors_stay_apart():
    text = ("X0 src vss vss sky130_fd_pr__res_high_po_0p35 l=43\n"
            "X1 vss src vss sky130_fd_pr__res_high_po_0p35 l=43\n")
    joined, before, after = fingers.join(text)
    assert (before, after) == (0, 0)
    assert len(devices(joined)) == 2
