import json
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "xspice_netlist.py"

# a two-bit register with a reset to 1 on bit 1, an inverter, a copied output bit and a constant
DESIGN = {"modules": {"top": {
    "attributes": {"top": 1},
    "ports": {"clk": {"direction": "input", "bits": [2]}, "rst_n": {"direction": "input", "bits": [3]},
              "d": {"direction": "input", "bits": [4]}, "q": {"direction": "output", "bits": [5, 6]},
              "copy": {"direction": "output", "bits": [5]}, "high": {"direction": "output", "bits": ["1"]}},
    "cells": {
        "$inv": {"type": "$_NOT_", "connections": {"A": [4], "Y": [7]}},
        "$and": {"type": "$_NAND_", "connections": {"A": [4], "B": [7], "Y": [8]}},
        "$ff0": {"type": "$_DFF_PN0_", "connections": {"C": [2], "D": [7], "R": [3], "Q": [5]}},
        "$ff1": {"type": "$_DFF_PN1_", "connections": {"C": [2], "D": [8], "R": [3], "Q": [6]}},
        "$ff2": {"type": "$_DFF_NN0_", "connections": {"C": [2], "D": [4], "R": [3], "Q": [9]}}},
    "netnames": {"inner": {"bits": [7, 8, 9]}}}}}


def convert(tmp_path, design):
    (tmp_path / "in.json").write_text(json.dumps(design))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "in.json"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    text = (tmp_path / "out.spice").read_text() if result.returncode == 0 else ""
    return result, text.splitlines()


def test_ports_gates_and_flops(tmp_path):
    result, lines = convert(tmp_path, DESIGN)
    assert result.returncode == 0, result.stderr
    assert lines[1] == ".subckt top clk rst_n d q0 q1 copy high"
    assert any(line.endswith("d n_inner_0 lk_inverter") for line in lines)
    assert any(line.endswith("[d n_inner_0] n_inner_1 lk_nand") for line in lines)
    # reset to 0 drives the reset pin, reset to 1 the set pin, both from one inverted rst_n
    assert any(line.endswith("n_inner_0 clk NULL rst_n_active q0 NULL lk_dff") for line in lines)
    assert any(line.endswith("n_inner_1 clk rst_n_active NULL q1 NULL lk_dff") for line in lines)
    assert sum(line.endswith("rst_n rst_n_active lk_inverter") for line in lines) == 1
    # a falling-edge flop takes an inverted copy of its clock
    assert any(line.endswith("clk clk_falling lk_inverter") for line in lines)
    assert any(line.endswith("d clk_falling NULL rst_n_active n_inner_2 NULL lk_dff") for line in lines)
    assert "acopy_copy q0 copy lk_buffer" in lines and "acopy_high lk_one high lk_buffer" in lines
    assert lines[-1] == ".ends top"


def test_unknown_cell_or_tied_input_fails(tmp_path):
    design = json.loads(json.dumps(DESIGN))
    design["modules"]["top"]["cells"]["$mux"] = {"type": "$_MUX_", "connections": {"A": [4], "B": [7], "S": [2],
                                                                                     "Y": [8]}}
    result, _ = convert(tmp_path, design)
    assert result.returncode != 0 and "$_MUX_" in result.stderr
    design = json.loads(json.dumps(DESIGN))
    design["modules"]["top"]["ports"]["d"]["bits"] = [2]
    result, _ = convert(tmp_path, design)
    assert result.returncode != 0 and "input bit d" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    (tmp_path / "in.json").write_text("{not json")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "in.json"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
