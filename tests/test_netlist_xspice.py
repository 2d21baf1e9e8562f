import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import netlist_xspice  # noqa: E402


def module(cells, ports=None, netnames=None):
    ports = ports or {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                      "clock": {"direction": "input", "bits": [4]}, "y": {"direction": "output", "bits": [5]}}
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": netnames or {}}}}


def test_andnot_inverts_its_second_input():
    text = netlist_xspice.to_xspice(module({"g": {"type": "$_ANDNOT_", "connections": {"A": [2], "B": [3], "Y": [5]}}}), "top")
    assert ".subckt top n2 n3 n4 n5" in text
    assert "a0 [n2 ~n3] n5 xd_and" in text
    assert ".model xd_and d_and" in text


def test_ornot_is_not_a_nor():
    text = netlist_xspice.to_xspice(module({"g": {"type": "$_ORNOT_", "connections": {"A": [2], "B": [3], "Y": [5]}}}), "top")
    assert "a0 [n2 ~n3] n5 xd_or" in text


def test_flip_flop_reset_is_active_low_and_clock_is_c():
    cells = {"ff": {"type": "$_DFF_PN0_", "connections": {"D": [2], "C": [4], "R": [3], "Q": [5]}}}
    text = netlist_xspice.to_xspice(module(cells), "top")
    assert "a0 n2 n4 NULL ~n3 n5 NULL xd_dff" in text
    assert "ic=1" in next(line for line in text.splitlines() if line.startswith(".model xd_dff"))


def test_constant_input_gets_a_tie_cell():
    text = netlist_xspice.to_xspice(module({"g": {"type": "$_AND_", "connections": {"A": ["1"], "B": [3], "Y": [5]}}}), "top")
    assert "atie1 tie1 xd_pullup" in text
    assert "a0 [tie1 n3] n5 xd_and" in text


def test_public_names_are_used():
    netnames = {"count": {"bits": [2, 3], "hide_name": 0}, "$abc$12$n4": {"bits": [4], "hide_name": 1}}
    text = netlist_xspice.to_xspice(module({}, netnames=netnames), "top")
    assert ".subckt top count_0 count_1 _abc_12_n4 n5" in text


def test_unknown_cell_fails():
    with pytest.raises(netlist_xspice.NetlistError):
        netlist_xspice.to_xspice(module({"m": {"type": "$_MUX_", "connections": {"A": [2], "B": [3], "S": [4], "Y": [5]}}}), "top")


def test_missing_module_fails():
    with pytest.raises(netlist_xspice.NetlistError):
        netlist_xspice.to_xspice(module({}), "other")


def test_wide_port_fails():
    ports = {"bus": {"direction": "input", "bits": [2, 3]}}
    with pytest.raises(netlist_xspice.NetlistError):
        netlist_xspice.to_xspice(module({}, ports=ports), "top")


def test_garbled_file_fails(tmp_path):
    source = tmp_path / "netlist.json"
    source.write_text("{ this is not json")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "netlist_xspice.py"), str(source), str(tmp_path / "out.spice"),
                           "--top", "top"], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_file_round_trip(tmp_path):
    source = tmp_path / "netlist.json"
    source.write_text(json.dumps(module({"g": {"type": "$_XOR_", "connections": {"A": [2], "B": [3], "Y": [5]}}})))
    subprocess.run([sys.executable, str(ROOT / "scripts" / "netlist_xspice.py"), str(source), str(tmp_path / "out.spice"),
                    "--top", "top"], check=True)
    text = (tmp_path / "out.spice").read_text()
    assert text.startswith("* written by scripts/netlist_xspice.py")
    assert "a0 [n2 n3] n5 xd_xor" in text
