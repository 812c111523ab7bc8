#!/usr/bin/env python3
"""Canary lead from the lead bench's files.

usage: lead.py RUN_FOLDER

The folder holds trip.txt (the majority canary trip rail and one DAC step, in volts), hold_rail.txt (the trip plus
one step, as the bench spelled it in its file names) and a pair vtc_q_RAIL.txt, vtc_qb_RAIL.txt for every rail of the
storage-node sweeps, in butterfly.py's format. It prints butterfly.py's figures, with the hold margin at the trip
plus one step, and lead_mv, the trip less the highest retention voltage of any cell in either state.
"""

import importlib.util
import re
import sys
from pathlib import Path

spec = importlib.util.spec_from_file_location("butterfly", Path(__file__).resolve().parent / "butterfly.py")
butterfly = importlib.util.module_from_spec(spec)
spec.loader.exec_module(butterfly)


def read_numbers(path, count):
    try:
        words = path.read_text().split()
    except OSError as error:
        raise butterfly.InputError(f"{path}: {error.strerror}")
    try:
        numbers = [float(word) for word in words]
    except ValueError:
        raise butterfly.InputError(f"{path}: not a number: {' '.join(words)[:60]}")
    if len(numbers) != count:
        raise butterfly.InputError(f"{path}: expected {count} numbers, found {len(numbers)}")
    return numbers


def triples(folder):
    hold = folder / "hold_rail.txt"
    try:
        hold_word = hold.read_text().strip()
    except OSError as error:
        raise butterfly.InputError(f"{hold}: {error.strerror}")
    found = {}
    for path in folder.glob("vtc_q_*.txt"):
        word = re.fullmatch(r"vtc_q_(.+)\.txt", path.name)[1]
        found[word] = (float(word), str(path), str(folder / f"vtc_qb_{word}.txt"))
    if hold_word not in found:
        raise butterfly.InputError(f"no sweep at the trip plus one step ({hold_word} V)")
    if len(found) < 3:
        raise butterfly.InputError("fewer than two rails besides the trip plus one step")
    others = [found[word] for word in sorted(found, key=float) if word != hold_word]
    return [found[hold_word]] + others


def main(arguments):
    if len(arguments) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(arguments[0])
    try:
        trip, step = read_numbers(folder / "trip.txt", 2)
        rails, cells, results = butterfly.analyse(triples(folder))
    except butterfly.InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    lines, complete = butterfly.report(rails, cells, results)
    print("\n".join(lines))
    worst = [float(line.split("=")[1]) for line in lines if line.startswith("drv_worst_mv =")]
    if not complete or not worst:
        print("error: no retention voltage was found", file=sys.stderr)
        return 1
    print(f"lead_mv = {1e3 * trip - worst[0]:.3f}")
    print(f"lead_steps = {(1e3 * trip - worst[0]) / (1e3 * step):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
