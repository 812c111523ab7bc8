import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sweeps import run_script, step, write_sweep

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "butterfly.py"

spec = importlib.util.spec_from_file_location("butterfly", SCRIPT)
butterfly = importlib.util.module_from_spec(spec)
spec.loader.exec_module(butterfly)


def cell_files(directory, tag, rail, cells):
    """cells: (label, q inverter threshold, qb inverter threshold, diagonal shift)."""
    forced = np.linspace(-1.0 * rail, 2.0 * rail, 6001)
    q_columns, qb_columns = [], []
    for label, q_threshold, qb_threshold, shift in cells:
        q_columns.append((f"{label}.qb", step(forced, qb_threshold, rail)))
        qb_columns.append((f"{label}.q", step(forced - shift, q_threshold, rail) + shift))
    q_path = directory / f"{tag}_q.txt"
    qb_path = directory / f"{tag}_qb.txt"
    write_sweep(q_path, forced, q_columns)
    write_sweep(qb_path, forced, qb_columns)
    return [str(rail), str(q_path), str(qb_path)]


def run(arguments):
    return run_script(SCRIPT, arguments)


def test_symmetric_cell(tmp_path):
    arguments = cell_files(tmp_path, "a", 1.0, [("xarray.xcell_0_0", 0.5, 0.5, 0.0)])
    result, figures = run(arguments)
    assert result.returncode == 0
    assert figures["snm_q1_worst_mv"] == pytest.approx(500, abs=2)
    assert figures["snm_q0_worst_mv"] == pytest.approx(500, abs=2)


def test_lobes_follow_their_own_axis(tmp_path):
    # qb inverter trips at 0.4 V, q inverter at 0.3 V: q = 1 lobe 0.3 V, q = 0 lobe 0.4 V
    arguments = cell_files(tmp_path, "a", 1.0, [("xarray.xcell_2_7", 0.3, 0.4, 0.0)])
    result, figures = run(arguments)
    assert result.returncode == 0
    assert figures["snm_q1_worst_mv"] == pytest.approx(300, abs=2)
    assert figures["snm_q0_worst_mv"] == pytest.approx(400, abs=2)
    assert figures["hold_margin_mv"] == pytest.approx(300, abs=2)
    assert figures["worst_state"] == 1


def test_vanished_lobe_is_negative(tmp_path):
    # shifting one curve 0.6 V along the diagonal opens one lobe and closes the other
    arguments = cell_files(tmp_path, "a", 1.0, [("xarray.xcell_0_0", 0.5, 0.5, 0.6)])
    result, figures = run(arguments)
    assert figures["snm_q1_worst_mv"] == pytest.approx(1100, abs=3)
    assert figures["snm_q0_worst_mv"] == pytest.approx(-100, abs=3)
    assert figures["worst_state"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cell_in_either_order(tmp_path, order):
    cells = [("xarray.xcell_1_4", 0.30, 0.5, 0.0), ("xarray.xcell_9_12", 0.35, 0.5, 0.0)][::order]
    result, figures = run(cell_files(tmp_path, "a", 1.0, cells))
    assert figures["hold_margin_mv"] == pytest.approx(300, abs=2)
    assert (figures["worst_row"], figures["worst_column"]) == (1, 4)
    assert figures["cells"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_retention_voltage(tmp_path, order):
    # the q = 0 margin is rail / 2 - shift, so it crosses zero at twice the shift
    arguments = []
    for rail in (1.0, 0.8, 0.5, 0.3)[::order]:
        cells = [("xarray.xcell_3_3", rail / 2, rail / 2, 0.3), ("xarray.xcell_5_6", rail / 2, rail / 2, 0.2)]
        arguments += cell_files(tmp_path, f"r{rail}", rail, cells[::order])
    result, figures = run(arguments)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["drv_worst_mv"] == pytest.approx(600, abs=3)
    assert figures["drv_q0_worst_mv"] == pytest.approx(600, abs=3)
    assert "drv_q1_worst_mv" not in figures
    assert (figures["drv_worst_row"], figures["drv_worst_column"]) == (3, 3)


def test_zero_crossing_in_either_order():
    rails = np.array([1.0, 0.8, 0.5])
    margins = np.array([0.2, 0.1, -0.05])
    assert butterfly.zero_crossing(rails, margins) == pytest.approx(0.6)
    assert butterfly.zero_crossing(rails[::-1], margins[::-1]) == pytest.approx(0.6)
    assert butterfly.zero_crossing(rails, np.abs(margins)) is None


def test_state_lost_at_every_rail_fails(tmp_path):
    arguments = []
    for rail in (1.0, 0.8):
        arguments += cell_files(tmp_path, f"r{rail}", rail, [("xarray.xcell_0_0", rail / 2, rail / 2, 0.7)])
    result, _ = run(arguments)
    assert result.returncode != 0
    assert "no margin" in result.stdout


def test_missing_file_fails(tmp_path):
    arguments = cell_files(tmp_path, "a", 1.0, [("xarray.xcell_0_0", 0.5, 0.5, 0.0)])
    arguments[2] = str(tmp_path / "absent.txt")
    result, figures = run(arguments)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "hold_margin_mv" not in figures


def test_empty_file_fails(tmp_path):
    arguments = cell_files(tmp_path, "a", 1.0, [("xarray.xcell_0_0", 0.5, 0.5, 0.0)])
    Path(arguments[1]).write_text("")
    result, figures = run(arguments)
    assert result.returncode != 0
    assert "hold_margin_mv" not in figures


def test_garbled_row_fails(tmp_path):
    arguments = cell_files(tmp_path, "a", 1.0, [("xarray.xcell_0_0", 0.5, 0.5, 0.0)])
    path = Path(arguments[2])
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(arguments)
    assert result.returncode != 0
    assert "not numeric" in result.stderr


def test_unpaired_cell_fails(tmp_path):
    first = cell_files(tmp_path, "a", 1.0, [("xarray.xcell_0_0", 0.5, 0.5, 0.0)])
    second = cell_files(tmp_path, "b", 1.0, [("xarray.xcell_0_1", 0.5, 0.5, 0.0)])
    result, _ = run([first[0], first[1], second[2]])
    assert result.returncode != 0
    assert "same cells" in result.stderr


def test_incomplete_arguments_fail(tmp_path):
    arguments = cell_files(tmp_path, "a", 1.0, [("xarray.xcell_0_0", 0.5, 0.5, 0.0)])
    result, _ = run(arguments[:2])
    assert result.returncode != 0
