# =============================================================================
# signals.py                Synthetic VOUT and load records for the tests
# =============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
STEP = 0.5e-9           # s, sample step
FREQUENCY = 21e6        # Hz, damped ring frequency
REST = 1.2              # V, VOUT before the edge


def half_cycle_decay(zeta):
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def ring(tau, zeta, depth, frequency=FREQUENCY):
    """Damped ring after an edge at tau = 0, first dipping by depth."""
    omega = 2 * math.pi * frequency
    sigma = zeta * omega / math.sqrt(1 - zeta ** 2)
    first = math.atan2(omega, sigma) / omega
    amplitude = depth / (math.exp(-sigma * first) * math.sin(omega * first))
    after = np.clip(tau, 0, None)
    return np.where(tau > 0, -amplitude * np.exp(-sigma * after) * np.sin(omega * after), 0.0)


def tail(tau, depth, constant=0.6e-6):
    """Exponential recovery from a drop of depth at tau = 0."""
    return np.where(tau > 0, -depth * np.exp(-np.clip(tau, 0, None) / constant), 0.0)


def pulses(time, starts, stops, low=10e-6, high=5e-3, edge=10e-9):
    """Load current ramped from low to high at each start and back at each stop."""
    changes = sorted([(start, low, high) for start in starts] + [(stop, high, low) for stop in stops])
    points = [(time[0], low)]
    for at, before, after in changes:
        points += [(at, before), (at + edge, after)]
    points.append((time[-1], points[-1][1]))
    return np.interp(time, *zip(*points))


# -----------------------------------------------------------------------------
# Records and commands
# -----------------------------------------------------------------------------

def write_record(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", delimiter="  ")
    return path


def run(module, name, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", module, name], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# -----------------------------------------------------------------------------
# Broken records
# -----------------------------------------------------------------------------

FAULTS = ["missing", "empty", "garbled", "few_columns", "time_back", "nan", "no_step"]


def write_fault(path, fault, time, vout, load, *others):
    if fault == "missing":
        return
    if fault == "no_step":
        load = np.full_like(time, 10e-6)
    vectors = [vout, load, *others]
    if fault == "few_columns":
        vectors.pop()
    write_record(path, time, *vectors)

    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    if fault == "empty":
        lines = []
    elif fault == "time_back":
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    elif fault in ("garbled", "nan"):
        words = lines[middle].split()
        words[1] = "1.2O0e+00" if fault == "garbled" else "nan"
        lines[middle] = "  ".join(words)
    path.write_text("".join(line + "\n" for line in lines))
