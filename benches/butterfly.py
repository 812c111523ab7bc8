#!/usr/bin/env python3
"""Hold static noise margin and data retention voltage of many 6T cells.

usage: butterfly.py RAIL Q_FILE QB_FILE [RAIL Q_FILE QB_FILE ...]

RAIL is the cell supply in volts. Q_FILE holds the sweep in which every
cell's q is forced and its qb recorded, QB_FILE the sweep in which every qb is
forced and its q recorded. Both are ngspice wrdata files written with
wr_singlescale and wr_vecnames: a header line of names, then one row per
sweep point, the forced voltage in the first column and one recorded node per
cell in the others. A column is matched to its cell by its name with the last
node (q or qb) removed, so v(xtop.xarray.xcell_3_5.qb) in Q_FILE pairs with
v(xtop.xarray.xcell_3_5.q) in QB_FILE. Every cell must appear in both files.

The first triple is the operating rail, for which the hold margin is printed.
With two or more rails, the data retention voltage of each cell and state is
the rail at which its margin crosses zero, interpolated linearly between the
two rails that bracket the crossing. A state that keeps a positive margin at
every rail has its retention voltage below the range and is left out of the
worst case; a state with no margin at any rail, or a run in which no state
crosses, is an error.
"""

import re
import sys

import numpy as np

# Each lobe is searched on its own side of the diagonal, within this share of
# the half-diagonal, for the highest local peak of the gap between the curves.
# A vanished lobe then leaves a negative peak instead of the zero at a crossing
# or at a corner, where both curves converge.
WINDOW = 0.8


class InputError(Exception):
    pass


def read_sweep(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    if len(lines) < 3:
        raise InputError(f"{path}: fewer than two sweep points")
    names = lines[0]
    if len(names) < 2:
        raise InputError(f"{path}: no recorded node in the header")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise InputError(f"{path}: a sweep row is not numeric")
    if data.ndim != 2 or data.shape[1] != len(names):
        raise InputError(f"{path}: rows do not match the {len(names)} header names")
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: a value is not finite")
    forced = data[:, 0]
    if np.ptp(forced) <= 0:
        raise InputError(f"{path}: the forced voltage does not sweep")
    curves = {}
    for index, name in enumerate(names[1:], start=1):
        match = re.fullmatch(r"v\((.+)\.(q|qb)\)", name, re.IGNORECASE)
        if not match:
            raise InputError(f"{path}: column {name} is not a cell node")
        curves[match.group(1).lower()] = data[:, index]
    return forced, curves


def rotated(x, y):
    u = (x - y) / np.sqrt(2)
    w = (x + y) / np.sqrt(2)
    order = np.argsort(u)
    return u[order], w[order]


def side_peak(u, gap):
    """Highest interior local maximum of gap, else its highest value."""
    inner = np.arange(1, len(u) - 1)
    peaks = inner[(gap[inner] >= gap[inner - 1]) & (gap[inner] >= gap[inner + 1])]
    return np.max(gap[peaks]) if len(peaks) else np.max(gap)


def lobe_margins(q_forced, qb_of_q, qb_forced, q_of_qb, rail, strict=True):
    """Signed side of the largest square in the q = 1 and q = 0 lobes.

    Where a curve ends before it crosses the diagonal, strict raises an error. Otherwise the side it does not reach
    is searched over the whole window with the curve held at its last value, which gives the negative margin of a
    lobe that has gone (a canary whose raised ground lies above the rail)."""
    u_a, w_a = rotated(q_forced, qb_of_q)
    u_b, w_b = rotated(q_of_qb, qb_forced)
    reach = WINDOW * rail / np.sqrt(2)
    low = max(u_a[0], u_b[0], -reach)
    high = min(u_a[-1], u_b[-1], reach)
    if not (low < 0 < high):
        if strict:
            raise InputError("the two sweeps do not overlap across the diagonal")
        low, high = min(low, -reach), max(high, reach)
    right = np.linspace(0, high, 2001)
    left = np.linspace(0, low, 2001)
    gap_right = np.interp(right, u_b, w_b) - np.interp(right, u_a, w_a)
    gap_left = np.interp(left, u_a, w_a) - np.interp(left, u_b, w_b)
    return side_peak(right, gap_right) / np.sqrt(2), side_peak(left, gap_left) / np.sqrt(2)


def zero_crossing(rails, margins):
    """Highest rail at which the margin falls through zero, or None."""
    order = np.argsort(rails)[::-1]
    for upper, lower in zip(order[:-1], order[1:]):
        if margins[upper] >= 0 > margins[lower]:
            share = margins[upper] / (margins[upper] - margins[lower])
            return rails[upper] - share * (rails[upper] - rails[lower])
    return None


def cell_position(label):
    match = re.search(r"xcell_(\d+)_(\d+)$", label)
    return (int(match.group(1)), int(match.group(2))) if match else None


def analyse(triples, gone_allowed=lambda cell: False):
    """Margins of every cell at every rail. A cell for which gone_allowed is true may have a lobe that no longer
    crosses the diagonal, and gets that lobe's negative margin instead of an error."""
    rails, results = [], []
    cells = None
    for rail, q_path, qb_path in triples:
        q_forced, qb_curves = read_sweep(q_path)
        qb_forced, q_curves = read_sweep(qb_path)
        if set(qb_curves) != set(q_curves):
            raise InputError(f"{q_path} and {qb_path} do not list the same cells")
        if cells is None:
            cells = sorted(qb_curves)
        elif set(cells) != set(qb_curves):
            raise InputError(f"rail {rail} V does not list the same cells as the first")
        margins = {}
        for cell in cells:
            margins[cell] = lobe_margins(q_forced, qb_curves[cell], qb_forced, q_curves[cell], rail,
                                         strict=not gone_allowed(cell))
        rails.append(rail)
        results.append(margins)
    return np.array(rails), cells, results


def report(rails, cells, results):
    lines = []
    first = results[0]
    worst = min(((first[cell][state], cell, state) for cell in cells for state in (0, 1)))
    lines.append(f"hold_margin_mv = {1e3 * worst[0]:.3f}")
    lines.append(f"snm_q1_worst_mv = {1e3 * min(first[cell][0] for cell in cells):.3f}")
    lines.append(f"snm_q0_worst_mv = {1e3 * min(first[cell][1] for cell in cells):.3f}")
    lines.append(f"worst_state = {1 - worst[2]}")
    position = cell_position(worst[1])
    if position:
        lines.append(f"worst_row = {position[0]}")
        lines.append(f"worst_column = {position[1]}")
    lines.append(f"cells = {len(cells)}")
    lines.append(f"worst cell: {worst[1]}, q = {1 - worst[2]}")

    for rail, margins in zip(rails[1:], results[1:]):
        value = min(margins[cell][state] for cell in cells for state in (0, 1))
        lines.append(f"hold_margin_{round(1e3 * rail)}mv_mv = {1e3 * value:.3f}")

    if len(rails) < 2:
        return lines, True
    drv = {}
    for cell in cells:
        for state in (0, 1):
            margins = np.array([result[cell][state] for result in results])
            if np.all(margins < 0):
                lines.append(f"error: {cell} q = {1 - state} has no margin at any rail given")
                return lines, False
            crossing = zero_crossing(rails, margins)
            if crossing is not None:
                drv[cell, state] = crossing
    if not drv:
        lines.append("error: no cell loses a state within the rails given")
        return lines, False
    worst_drv = max((value, cell, state) for (cell, state), value in drv.items())
    lines.append(f"drv_worst_mv = {1e3 * worst_drv[0]:.3f}")
    for state, name in ((0, "drv_q1_worst_mv"), (1, "drv_q0_worst_mv")):
        found = [value for (cell, kind), value in drv.items() if kind == state]
        if found:
            lines.append(f"{name} = {1e3 * max(found):.3f}")
    lines.append(f"drv_states_found = {len(drv)}")
    position = cell_position(worst_drv[1])
    if position:
        lines.append(f"drv_worst_row = {position[0]}")
        lines.append(f"drv_worst_column = {position[1]}")
    lines.append(f"drv worst cell: {worst_drv[1]}, q = {1 - worst_drv[2]}")
    return lines, True


def parse_arguments(arguments):
    if not arguments or len(arguments) % 3:
        raise InputError("expected RAIL Q_FILE QB_FILE, repeated")
    triples = []
    for index in range(0, len(arguments), 3):
        try:
            rail = float(arguments[index])
        except ValueError:
            raise InputError(f"rail {arguments[index]} is not a number")
        if not rail > 0:
            raise InputError(f"rail {arguments[index]} must be positive")
        triples.append((rail, arguments[index + 1], arguments[index + 2]))
    return triples


def main(arguments):
    try:
        rails, cells, results = analyse(parse_arguments(arguments))
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    lines, complete = report(rails, cells, results)
    print("\n".join(lines))
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
