# =============================================================================
# ring.py                   Ring figures of one VOUT load edge
# =============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

HYSTERESIS = 1e-3       # V, turn-back that counts an extreme
SETTLE = 1e-6           # s, record start skipped by the edge search
REST = 1e-6             # s, averaged before an edge for its level
WINDOW = 1e-6           # s, extremes read after an edge
LATE = (0.5e-6, 1e-6)   # s after the edge, late ring window
PAIR_FLOOR = 0.1        # of the first dip depth, least earlier swing of a pair
MIN_STEP = 1e-6         # A, least load current span taken as a step


class RecordError(ValueError):
    pass


# -----------------------------------------------------------------------------
# wrdata records
# -----------------------------------------------------------------------------

def read_record(path, vectors):
    """Time and the first `vectors` vectors of an ngspice wrdata file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) < 2 * vectors:
            raise RecordError(f"{path}, line {number}: {len(words)} columns, expected {2 * vectors}")
        if rows and len(words) != len(rows[0]):
            raise RecordError(f"{path}, line {number}: {len(words)} columns, earlier lines have {len(rows[0])}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{path}, line {number}: cannot read {line.strip()[:60]!r} as numbers") from None
    if len(rows) < 2:
        raise RecordError(f"{path} holds {len(rows)} time points")

    table = np.array(rows)[:, :2 * vectors]
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not finite")
    time = table[:, 0]
    if np.any(table[:, 0::2] != time[:, None]):
        raise RecordError(f"{path}: the vectors are not on the same time points")
    if np.any(np.diff(time) <= 0):
        point = int(np.argmax(np.diff(time) <= 0)) + 2
        raise RecordError(f"{path}: time does not increase at time point {point}")
    return time, [table[:, column] for column in range(1, 2 * vectors, 2)]


def record_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set (run the command through signoff)")
    return Path(folder) / name


# -----------------------------------------------------------------------------
# Edges and levels
# -----------------------------------------------------------------------------

def load_edges(time, load, settle=SETTLE):
    """Rising and falling midpoint crossings of the load current."""
    keep = time >= time[0] + settle
    time, load = time[keep], load[keep]
    if len(load) < 2 or load.max() - load.min() < MIN_STEP:
        return [], []

    middle = (load.min() + load.max()) / 2
    before, after = load[:-1], load[1:]
    rising = np.flatnonzero((before < middle) & (after >= middle))
    falling = np.flatnonzero((before > middle) & (after <= middle))

    def crossing(k):
        share = (middle - load[k]) / (load[k + 1] - load[k])
        return float(time[k] + share * (time[k + 1] - time[k]))

    return [crossing(k) for k in rising], [crossing(k) for k in falling]


def span(time, value, start, stop):
    """Samples from start to stop, with both ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise RecordError(f"the record does not cover {start * 1e6:.4f} to {stop * 1e6:.4f} us")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], value[inside], [ends[1]])))


def mean_level(time, value, start, stop):
    t, v = span(time, value, start, stop)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def extremes(value, hysteresis=HYSTERESIS):
    """Counted extremes as (index, +1 for a maximum or -1 for a minimum)."""
    counted = []
    high = low = 0
    heading = 0
    for k in range(1, len(value)):
        if value[k] > value[high]:
            high = k
        if value[k] < value[low]:
            low = k
        if heading >= 0 and value[high] - value[k] > hysteresis:
            counted.append((high, 1))
            heading, low = -1, k
        elif heading <= 0 and value[k] - value[low] > hysteresis:
            counted.append((low, -1))
            heading, high = 1, k
    return counted


def window_ends(edges, end, window=WINDOW):
    """Each edge's window end, cut short at the next edge or the record end."""
    edges = sorted(edges)
    return [min(edge + window, later, end) for edge, later in zip(edges, edges[1:] + [math.inf])]


# -----------------------------------------------------------------------------
# Ring figures
# -----------------------------------------------------------------------------

def ring_decay(time, vout, edge, release=False, window=WINDOW):
    rest = mean_level(time, vout, edge - REST, edge)
    _, v = span(time, vout, edge, edge + window)
    counted = extremes(v)
    values = [v[index] for index, _ in counted]
    kinds = [kind for _, kind in counted]

    excursion = 1 if release else -1
    if excursion not in kinds:
        return 0.0
    values = values[kinds.index(excursion):]
    depth = abs(values[0] - rest)
    swings = np.abs(np.diff(values))

    ratios = [swings[k + 2] / swings[k] for k in range(len(swings) - 2) if swings[k] > PAIR_FLOOR * depth]
    return math.sqrt(max(ratios)) if ratios else 0.0


def ring_late_mv(time, vout, edge, release=False, late=LATE):
    _, v = span(time, vout, edge + late[0], edge + late[1])
    if release:
        move = v - np.minimum.accumulate(v)
    else:
        move = np.maximum.accumulate(v) - v
    return 1e3 * float(move.max())


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def figures(time, vout, load):
    rising, falling = load_edges(time, load)
    if not rising:
        raise RecordError("no rising load edge in the record")
    step = rising[0]
    later = [edge for edge in falling if edge > step]
    if not later:
        raise RecordError(f"no falling load edge after the step at {step * 1e6:.4f} us")
    release = later[0]

    edges = sorted(rising + falling)
    ends = dict(zip(edges, window_ends(edges, time[-1])))
    found = {}
    for prefix, edge, is_release in (("", step, False), ("release_", release, True)):
        later = [other for other in edges if other > edge]
        if later and later[0] < edge + LATE[1]:
            raise RecordError(f"the next load edge at {later[0] * 1e6:.4f} us falls in the late window")
        found[prefix + "ring_decay"] = ring_decay(time, vout, edge, is_release, ends[edge] - edge)
        found[prefix + "ring_late_mv"] = ring_late_mv(time, vout, edge, is_release)
    return found


def report(found):
    for name, value in found.items():
        if not math.isfinite(value):
            raise RecordError(f"{name} is {value}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    if len(argv) != 1:
        raise RecordError("usage: python -m dinlo.ring FILE")
    time, (vout, load) = read_record(record_path(argv[0]), 2)
    report(figures(time, vout, load))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RecordError as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
