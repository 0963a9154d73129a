# =============================================================================
# pattern.py                Figures of a repeated load-step pattern
# =============================================================================

import sys

import numpy as np

from dinlo.ring import (REST, WINDOW, RecordError, extremes, load_edges, mean_level, read_record, record_path,
                        report, ring_decay, span, window_ends)

BACK = 5e-3             # V, VOUT within this of rest opens the PD window


# -----------------------------------------------------------------------------
# Release windows
# -----------------------------------------------------------------------------

def second_overshoot(time, vout, release, stop, rest):
    """Highest counted maximum after the release peak, above rest."""
    _, v = span(time, vout, release, stop)
    peaks = [v[index] for index, kind in extremes(v) if kind == 1]
    return max([0.0] + [peak - rest for peak in peaks[1:]])


def pd_left(time, vout, pd, release, stop, vout_rest, pd_rest):
    """Highest PD rise once VOUT is back near rest, or None if it never is."""
    t, v = span(time, vout, release, stop)
    peaks = [index for index, kind in extremes(v) if kind == 1]
    if not peaks:
        return None
    back = np.flatnonzero(np.abs(v[peaks[0]:] - vout_rest) <= BACK)
    if not len(back):
        return None
    start = t[peaks[0] + back[0]]
    if start >= stop:
        return None
    _, gate = span(time, pd, start, stop)
    return max(0.0, float(gate.max()) - pd_rest)


# -----------------------------------------------------------------------------
# Pattern figures
# -----------------------------------------------------------------------------

def figures(time, vout, load, pd):
    rising, falling = load_edges(time, load)
    if len(rising) < 2:
        raise RecordError(f"{len(rising)} rising load edges in the record, the pattern needs two or more")
    first = rising[0]
    vout_rest = mean_level(time, vout, first - REST, first)
    pd_rest = mean_level(time, pd, first - REST, first)

    edges = sorted(rising + falling)
    ends = dict(zip(edges, window_ends(edges, time[-1], WINDOW)))
    steps_after = {edge: next((step for step in rising if step > edge), time[-1]) for edge in falling}

    depths = [vout_rest - span(time, vout, step, ends[step])[1].min() for step in rising]
    decays = [ring_decay(time, vout, edge, edge in falling, ends[edge] - edge) for edge in edges]
    overshoots = [second_overshoot(time, vout, edge, steps_after[edge], vout_rest) for edge in falling]
    left = [pd_left(time, vout, pd, edge, steps_after[edge], vout_rest, pd_rest) for edge in falling]
    left = [rise for rise in left if rise is not None]
    if not left:
        raise RecordError(f"VOUT never comes back within {BACK * 1e3:g} mV of rest after a release")

    return {"pattern_first_mv": 1e3 * depths[0],
            "pattern_undershoot_mv": 1e3 * max(depths[1:]),
            "pattern_deeper_mv": 1e3 * (max(depths[1:]) - depths[0]),
            "pattern_ring_decay": max(decays),
            "pattern_second_overshoot_mv": 1e3 * max(overshoots, default=0.0),
            "pattern_pd_left_mv": 1e3 * max(left)}


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 1:
        raise RecordError("usage: python -m dinlo.pattern FILE")
    time, (vout, load, pd) = read_record(record_path(argv[0]), 3)
    report(figures(time, vout, load, pd))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RecordError as error:
        print(f"pattern: {error}", file=sys.stderr)
        sys.exit(1)
