#!/usr/bin/env python3
"""Canary lead from the lead bench's storage-node sweeps.

usage: lead.py RUN_FOLDER

The folder holds step.txt (one DAC step in volts) and a pair vtc_q_RAIL, vtc_qb_RAIL for every rail of the
storage-node sweeps, in butterfly.py's format, covering every array cell and the canaries canary0 to canary7.
A canary trips at the rail where the hold margin of its q = 1 state crosses zero, and a cell's state is lost where
its margin crosses zero, both interpolated between the two rails that bracket the crossing. A canary with no q = 1
state at the highest rail counts as tripped above every rail; a cell with no margin there is an error. The majority trip is
the fifth highest canary trip. lead_mv is that trip less the highest retention voltage of any cell in either state,
and hold_margin_mv the smallest margin of any cell at the trip plus one step, interpolated between rails.
"""

import importlib.util
import sys
from pathlib import Path

import numpy as np

spec = importlib.util.spec_from_file_location("butterfly", Path(__file__).resolve().parent / "butterfly.py")
butterfly = importlib.util.module_from_spec(spec)
spec.loader.exec_module(butterfly)

InputError = butterfly.InputError
MAJORITY = 5
Q1, Q0 = 0, 1


def read_step(path):
    try:
        words = path.read_text().split()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    try:
        step = float(words[0]) if len(words) == 1 else None
    except ValueError:
        step = None
    if step is None or not 0 < step < 0.1:
        raise InputError(f"{path}: expected one DAC step in volts, found {' '.join(words)[:40]}")
    return step


def triples(folder):
    found = []
    for path in folder.glob("vtc_q_*"):
        word = path.name[len("vtc_q_"):]
        try:
            found.append((float(word), str(path), str(folder / f"vtc_qb_{word}")))
        except ValueError:
            raise InputError(f"{path.name} does not name a rail")
    if len(found) < 3:
        raise InputError(f"{folder}: fewer than three rails of storage-node sweeps")
    return sorted(found)


def crossing(rails, margins, what, above=None):
    """The rail at which a margin falls through zero, -inf below the sweep. Above the sweep it is `above`, or an
    error where that is None."""
    if margins[np.argmax(rails)] < 0:
        if above is None:
            raise InputError(f"{what} has no margin at the highest rail, {max(rails):.3f} V")
        return above
    rail = butterfly.zero_crossing(rails, margins)
    return -np.inf if rail is None else rail


def analyse(folder):
    step = read_step(folder / "step.txt")
    # a canary whose raised ground lies above the rail has no q = 1 curve across the diagonal
    rails, labels, results = butterfly.analyse(triples(folder), gone_allowed=lambda label: label.startswith("canary"))
    margins = {label: np.array([result[label] for result in results]) for label in labels}
    canaries = [label for label in labels if label.startswith("canary")]
    cells = [label for label in labels if not label.startswith("canary")]
    if len(canaries) < MAJORITY or not cells:
        raise InputError(f"the sweeps hold {len(canaries)} canaries and {len(cells)} cells")
    # a canary with no q = 1 state at the highest rail counts as flipped at every rail
    trips = sorted((crossing(rails, margins[label][:, Q1], label, np.inf) for label in canaries), reverse=True)
    majority = trips[MAJORITY - 1]
    if not np.isfinite(majority):
        raise InputError(f"the fifth canary's trip lies outside the sweep ({max(rails):.3f} V to {min(rails):.3f} V)")
    worst = (-np.inf, None, None)
    by_state = {Q1: -np.inf, Q0: -np.inf}
    for cell in cells:
        for state in (Q1, Q0):
            rail = crossing(rails, margins[cell][:, state], cell)
            by_state[state] = max(by_state[state], rail)
            if rail > worst[0]:
                worst = (rail, cell, state)
    if worst[1] is None:
        raise InputError("no cell loses a state within the sweep")
    order = np.argsort(rails)
    hold = min(float(np.interp(majority + step, rails[order], margins[cell][order, state]))
               for cell in cells for state in (Q1, Q0))
    return dict(majority=majority, step=step, trips=trips, worst=worst, by_state=by_state, hold=hold,
                cells=len(cells), canaries=len(canaries))


def main(arguments):
    if len(arguments) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        found = analyse(Path(arguments[0]))
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    majority, (rail, cell, state) = found["majority"], found["worst"]
    tripped = [trip for trip in found["trips"] if np.isfinite(trip)]
    print(f"canaries_above_sweep = {sum(trip == np.inf for trip in found['trips'])}")
    print(f"majority_trip_mv = {1e3 * majority:.3f}")
    print(f"canary_trip_high_mv = {1e3 * max(tripped):.3f}")
    print(f"canary_trip_low_mv = {1e3 * min(tripped):.3f}")
    print(f"drv_worst_mv = {1e3 * rail:.3f}")
    for index, name in ((Q1, "drv_q1_worst_mv"), (Q0, "drv_q0_worst_mv")):
        if np.isfinite(found["by_state"][index]):
            print(f"{name} = {1e3 * found['by_state'][index]:.3f}")
    position = butterfly.cell_position(cell)
    if position:
        print(f"drv_worst_row = {position[0]}")
        print(f"drv_worst_column = {position[1]}")
    print(f"drv_worst_state = {1 if state == Q1 else 0}")
    print(f"cells = {found['cells']}")
    print(f"hold_margin_mv = {1e3 * found['hold']:.3f}")
    print(f"lead_mv = {1e3 * (majority - rail):.3f}")
    print(f"lead_steps = {(majority - rail) / found['step']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
