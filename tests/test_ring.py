# =============================================================================
# test_ring.py              Ring figures of one load edge
# =============================================================================

import math

import numpy as np
import pytest

from dinlo.ring import figures, load_edges, ring_decay, ring_late_mv
from dinlo.spice_log import figures as printed
from signals import FAULTS, REST, STEP, FREQUENCY, half_cycle_decay, pulses, ring, run, tail, write_fault, write_record

EDGE = 1.2e-6
TIME = np.arange(0, 2.6e-6, STEP)
TAU = TIME - EDGE


def sine(amplitude, growth=0.0):
    after = np.clip(TAU, 0, None)
    return np.where(TAU > 0, amplitude * np.exp(growth * after) * np.sin(2 * math.pi * FREQUENCY * after), 0.0)


def single_dip(depth, width=15e-9):
    after = np.clip(TAU, 0, None) / width
    return np.where(TAU > 0, -depth * after * np.exp(1 - after), 0.0)


# -----------------------------------------------------------------------------
# Ring decay
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("zeta, depth", [(0.05, 0.08), (0.2, 0.08), (0.5, 1.0)])
def test_damped_ring_reads_half_cycle_decay(zeta, depth):
    vout = REST + ring(TAU, zeta, depth)
    assert ring_decay(TIME, vout, EDGE) == pytest.approx(half_cycle_decay(zeta), abs=0.03)


def test_well_damped_ring_at_80_mv_has_no_pair():
    vout = REST + ring(TAU, 0.5, 0.08)
    assert ring_decay(TIME, vout, EDGE) == 0


@pytest.mark.parametrize("zeta, depth", [(0.05, 0.08), (0.2, 0.08), (0.5, 1.0), (0.5, 0.08)])
def test_recovering_tail_lifts_reading_slightly(zeta, depth):
    # With a 30 mV tail of 0.6 us the four cases read 0.860, 0.545, 0.166 and 0
    clean = ring_decay(TIME, REST + ring(TAU, zeta, depth), EDGE)
    lifted = ring_decay(TIME, REST + ring(TAU, zeta, depth) + tail(TAU, 0.03), EDGE)
    assert clean <= lifted <= clean + 0.03


def test_ring_after_large_first_dip_fails():
    vout = REST + single_dip(0.08) + ring(TAU, 0.06, 0.02)
    assert ring_decay(TIME, vout, EDGE) > 0.5


def test_sustained_ring_reads_one():
    assert ring_decay(TIME, REST - sine(0.05), EDGE) == pytest.approx(1, abs=0.01)
    assert ring_decay(TIME, REST - sine(0.05), EDGE) >= 1


def test_growing_ring_reads_above_one():
    decay = ring_decay(TIME, REST - sine(0.01, growth=2e6), EDGE)
    assert decay == pytest.approx(math.exp(2e6 / (2 * FREQUENCY)), abs=0.01)
    assert decay > 1


def test_single_dip_into_tail_reads_zero():
    assert ring_decay(TIME, REST + single_dip(0.08), EDGE) == 0


def test_microvolt_wiggle_does_not_split_swings():
    time = np.arange(0, 2.6e-6, 0.1e-9)
    vout = REST + ring(time - EDGE, 0.2, 0.08)
    wiggle = 5e-6 * np.sin(2 * math.pi * 300e6 * time)
    assert ring_decay(time, vout + wiggle, EDGE) == pytest.approx(ring_decay(time, vout, EDGE), abs=0.01)


@pytest.mark.parametrize("zeta", [0.05, 0.2])
def test_release_mirrors_step(zeta):
    vout = REST + ring(TAU, zeta, 0.08) + tail(TAU, 0.03)
    step = ring_decay(TIME, vout, EDGE)
    assert ring_decay(TIME, 2 * REST - vout, EDGE, release=True) == pytest.approx(step, abs=1e-9)


def test_small_late_ripple_is_left_out():
    ripple = np.where(TAU > 0.5e-6, sine(0.002), 0)
    vout = REST + ring(TAU, 0.2, 0.08) + ripple
    assert ring_decay(TIME, vout, EDGE) == pytest.approx(half_cycle_decay(0.2), abs=0.03)


def test_window_drops_late_extremes():
    vout = REST + ring(TAU, 0.05, 0.08)
    assert ring_decay(TIME, vout, EDGE, window=30e-9) == 0


# -----------------------------------------------------------------------------
# Late ring
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("release", [False, True])
def test_recovering_tail_reads_no_late_ring(release):
    sign = -1 if release else 1
    vout = REST + sign * tail(TAU, 0.03)
    assert ring_late_mv(TIME, vout, EDGE, release) == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("release", [False, True])
def test_sustained_ring_reads_peak_to_peak(release):
    sign = -1 if release else 1
    vout = REST + sign * (tail(TAU, 0.03) + sine(0.0045))
    assert ring_late_mv(TIME, vout, EDGE, release) == pytest.approx(9, abs=0.5)
    assert ring_late_mv(TIME, REST + sine(0.0045), EDGE, release) == pytest.approx(9, abs=0.05)


@pytest.mark.parametrize("release", [False, True])
def test_move_toward_rest_is_read_against_the_other_direction(release):
    sign = 1 if release else -1
    vout = REST + sign * tail(TAU, 0.03)
    fall = 30 * (math.exp(-0.5 / 0.6) - math.exp(-1 / 0.6))
    assert ring_late_mv(TIME, vout, EDGE, release) == pytest.approx(fall, abs=0.05)


# -----------------------------------------------------------------------------
# Load edges
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("high", [5e-3, 1e-3])
def test_edges_at_load_midpoints(high):
    time = np.arange(0, 12e-6, 1e-9)
    load = pulses(time, [2e-6, 6.0033e-6], [3e-6, 9e-6], high=high)
    rising, falling = load_edges(time, load)
    assert rising == pytest.approx([2.005e-6, 6.0083e-6], abs=1e-12)
    assert falling == pytest.approx([3.005e-6, 9.005e-6], abs=1e-12)


def test_edges_skip_the_first_microsecond():
    time = np.arange(0, 5e-6, 1e-9)
    load = pulses(time, [2e-6], [3e-6]) + np.where(time < 0.5e-6, 20e-3, 0)
    assert load_edges(time, load) == ([pytest.approx(2.005e-6)], [pytest.approx(3.005e-6)])


def test_steady_load_has_no_edges():
    time = np.arange(0, 5e-6, 1e-9)
    assert load_edges(time, np.full_like(time, 10e-6)) == ([], [])


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def step_record():
    time = np.arange(0, 5e-6, STEP)
    load = pulses(time, [1.5e-6], [3.5e-6])
    vout = REST + ring(time - 1.505e-6, 0.2, 0.08) + tail(time - 1.505e-6, 0.03)
    vout -= ring(time - 3.505e-6, 0.05, 0.06)
    return time, vout, load


def test_command_prints_both_edges(tmp_path):
    time, vout, load = step_record()
    write_record(tmp_path / "wave.txt", time, vout, load)
    done = run("dinlo.ring", "wave.txt", tmp_path)
    assert done.returncode == 0, done.stderr

    found = printed(done.stdout)
    assert list(found) == ["ring_decay", "ring_late_mv", "release_ring_decay", "release_ring_late_mv"]
    assert found == pytest.approx(figures(time, vout, load), rel=1e-5)
    assert found["ring_decay"] == pytest.approx(0.545, abs=0.02)
    assert found["release_ring_decay"] == pytest.approx(half_cycle_decay(0.05), abs=0.03)


@pytest.mark.parametrize("fault", FAULTS + ["no_release"])
def test_command_fails_without_figures(tmp_path, fault):
    time, vout, load = step_record()
    if fault == "no_release":
        write_record(tmp_path / "wave.txt", time, vout, pulses(time, [1.5e-6], []))
    else:
        write_fault(tmp_path / "wave.txt", fault, time, vout, load)
    done = run("dinlo.ring", "wave.txt", tmp_path)
    assert done.returncode != 0
    assert printed(done.stdout) == {}
    assert "ring:" in done.stderr
