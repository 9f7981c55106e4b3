import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("json2spice", ROOT / "syn/json2spice.py")
json2spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(json2spice)

PORTS = {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]}


def netlist(cells, netnames):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [4]}},
        "cells": cells, "netnames": netnames}}}


def inverter(a, y):
    return {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": a, "Y": y}}


def test_numbered_flow_nets_get_a_letter():
    text = json2spice.convert(netlist({"u1": inverter([2], [3]), "u2": inverter([3], [4])},
                                      {"a": {"bits": [2]}, "y": {"bits": [4]}, "_012_": {"bits": [3]}}), "top", PORTS)
    assert "x0 a vss vss vdd vdd n012 sky130_fd_sc_hd__inv_1" in text
    assert "x1 n012 vss vss vdd vdd y sky130_fd_sc_hd__inv_1" in text
    assert text.splitlines()[0] == ".subckt top_gates a y vdd vss"


def test_constant_on_a_pin_fails():
    with pytest.raises(ValueError, match="constant"):
        json2spice.convert(netlist({"u1": inverter(["1"], [4])}, {"a": {"bits": [2]}, "y": {"bits": [4]}}), "top", PORTS)


def test_cell_without_spice_fails():
    cells = {"u1": {"type": "sky130_fd_sc_hd__tapvpwrvgnd_1", "connections": {}}}
    with pytest.raises(ValueError, match="does not define"):
        json2spice.convert(netlist(cells, {"a": {"bits": [2]}, "y": {"bits": [4]}}), "top", PORTS)
