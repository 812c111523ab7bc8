from pathlib import Path

import numpy as np
import pytest

from sweeps import run_script, step, write_sweep

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "lead.py"
# the ideal curves stay inside the butterfly's window only while a canary's shift is below the rail
RAILS = ["0.25", "0.30", "0.35", "0.40", "0.45", "0.50", "0.55", "0.60"]


def write_rail(folder, word, nodes):
    """nodes: (label, shift). Inverters switch at half the rail; the q = 0 lobe is rail/2 - shift and the q = 1
    lobe rail/2 + shift, so a positive shift loses q = 0 at a rail of 2 shift and a negative one loses q = 1."""
    rail = float(word)
    forced = np.linspace(-rail, 2 * rail, 6001)
    q_columns = [(f"{label}.qb", step(forced, rail / 2, rail)) for label, _ in nodes]
    qb_columns = [(f"{label}.q", step(forced - shift, rail / 2, rail) + shift) for label, shift in nodes]
    write_sweep(folder / f"vtc_q_{word}", forced, q_columns)
    write_sweep(folder / f"vtc_qb_{word}", forced, qb_columns)


TRIPS = [0.43, 0.41, 0.42, 0.40, 0.38, 0.39, 0.37, 0.36]


def make_run(folder, cells, trips=TRIPS, rails=RAILS, step_text="0.015"):
    """cells: (label, shift) with the cell's retention voltage at 2 |shift|; trips: canary trips in volts."""
    (folder / "step.txt").write_text(step_text + "\n")
    nodes = list(cells) + [(f"canary{index}", -trip / 2) for index, trip in enumerate(trips)]
    for word in rails:
        write_rail(folder, word, nodes)


def run(folder):
    return run_script(SCRIPT, [folder])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_cell_and_fifth_canary_in_either_order(tmp_path, order):
    cells = [("xarray.xcell_0_0", 0.05), ("xarray.xcell_5_9", 0.13)]
    make_run(tmp_path, cells[::-1] if order else cells, TRIPS[::-1] if order else TRIPS)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["majority_trip_mv"] == pytest.approx(390, abs=1)
    assert figures["canary_trip_high_mv"] == pytest.approx(430, abs=1)
    assert figures["canary_trip_low_mv"] == pytest.approx(360, abs=1)
    assert figures["drv_worst_mv"] == pytest.approx(260, abs=1)
    assert figures["lead_mv"] == pytest.approx(130, abs=1.5)
    assert figures["lead_steps"] == pytest.approx(130 / 15, abs=0.1)
    assert figures["drv_worst_row"] == 5 and figures["drv_worst_column"] == 9
    assert figures["drv_worst_state"] == 0


def test_worst_state_may_be_q1(tmp_path):
    make_run(tmp_path, [("xarray.xcell_3_3", 0.14), ("xarray.xcell_2_2", -0.16)])
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["drv_worst_mv"] == pytest.approx(320, abs=1)
    assert figures["drv_q1_worst_mv"] == pytest.approx(320, abs=1)
    assert figures["drv_q0_worst_mv"] == pytest.approx(280, abs=1)
    assert figures["drv_worst_state"] == 1
    assert figures["lead_mv"] == pytest.approx(70, abs=1.5)


def test_a_lead_below_zero_keeps_its_sign(tmp_path):
    make_run(tmp_path, [("xarray.xcell_0_0", 0.22)])
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["lead_mv"] == pytest.approx(-50, abs=1.5)


def test_hold_margin_at_the_trip_plus_one_step(tmp_path):
    make_run(tmp_path, [("xarray.xcell_1_2", 0.13)])
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    # q = 0 lobe at 0.405 V: 0.405 / 2 - 0.13
    assert figures["hold_margin_mv"] == pytest.approx(72.5, abs=2)


def test_too_few_canaries_trip(tmp_path):
    make_run(tmp_path, [("xarray.xcell_0_0", 0.1)], trips=[0.43, 0.41, 0.42, 0.40, 0.05, 0.05, 0.05, 0.05])
    result, _ = run(tmp_path)
    assert result.returncode != 0 and "fifth canary" in result.stderr


def test_a_canary_above_the_sweep_counts_as_tripped(tmp_path):
    make_run(tmp_path, [("xarray.xcell_0_0", 0.13)], trips=[0.63] + TRIPS[1:])
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["canaries_above_sweep"] == 1
    assert figures["majority_trip_mv"] == pytest.approx(390, abs=1)


def test_a_canary_lobe_gone_at_a_low_rail(tmp_path):
    # at 0.15 V the canary curves shifted by -0.215 V no longer cross the diagonal
    make_run(tmp_path, [("xarray.xcell_0_0", 0.13)], rails=["0.15"] + RAILS)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["majority_trip_mv"] == pytest.approx(390, abs=1)
    assert figures["canary_trip_high_mv"] == pytest.approx(430, abs=1)


def test_five_canaries_above_the_sweep_fail(tmp_path):
    make_run(tmp_path, [("xarray.xcell_0_0", 0.13)], trips=[0.63, 0.64, 0.65, 0.66, 0.67, 0.4, 0.39, 0.38])
    result, _ = run(tmp_path)
    assert result.returncode != 0 and "fifth canary" in result.stderr


def test_a_cell_without_margin_at_the_top_fails(tmp_path):
    make_run(tmp_path, [("xarray.xcell_0_0", 0.31)])
    result, _ = run(tmp_path)
    assert result.returncode != 0 and "highest rail" in result.stderr


def test_missing_sweep_fails(tmp_path):
    make_run(tmp_path, [("xarray.xcell_0_0", 0.1)])
    (tmp_path / "vtc_qb_0.35").unlink()
    result, _ = run(tmp_path)
    assert result.returncode != 0 and "vtc_qb_0.35" in result.stderr


@pytest.mark.parametrize("text", ["", "0.015 0.02", "fifteen", "15"])
def test_garbled_step_fails(tmp_path, text):
    make_run(tmp_path, [("xarray.xcell_0_0", 0.1)], step_text=text)
    result, _ = run(tmp_path)
    assert result.returncode != 0 and "step.txt" in result.stderr
