"""Ideal storage-node sweeps in butterfly.py's format, and a runner that reads a script's figures."""

import subprocess
import sys

import numpy as np


def step(x, threshold, rail):
    """Inverter that switches over 0.2 mV around its threshold."""
    return rail * np.clip((threshold + 1e-4 - x) / 2e-4, 0, 1)


def write_sweep(path, forced, columns):
    names = ["v-sweep"] + [f"v({label})" for label, _ in columns]
    values = np.column_stack([forced] + [curve for _, curve in columns])
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in values]
    path.write_text("\n".join(rows) + "\n")


def run_script(script, arguments):
    """The finished process and the figures it printed as 'name = number'."""
    result = subprocess.run([sys.executable, str(script)] + [str(word) for word in arguments],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name] = float(value)
            except ValueError:
                pass
    return result, figures
