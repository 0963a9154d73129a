# =============================================================================
# test_pattern.py           Figures of a repeated load-step pattern
# =============================================================================

import numpy as np
import pytest

from dinlo.pattern import figures
from dinlo.ring import RecordError
from dinlo.spice_log import figures as printed
from signals import FAULTS, REST, STEP, half_cycle_decay, pulses, ring, run, write_fault, write_record

STARTS = [2e-6, 4e-6, 7e-6, 12e-6, 21e-6, 25e-6]
STOPS = [3e-6, 5e-6, 8e-6, 13e-6, 24e-6]
MIDDLE = 5e-9           # s, ramp start to load midpoint
PD_REST = 0.4           # V
OVERSHOOT = 0.05        # V, release peak of a well-damped release
HUMP = 0.03             # V, late second overshoot
PD_LEFT = 0.04          # V, PD held after one release

WORST_FIRST = {"depths": [0.09, 0.08, 0.06, 0.065, 0.07, 0.062], "ringing": 2, "hump": 3, "held": 1}
WORST_LAST = {"depths": [0.06, 0.065, 0.07, 0.062, 0.068, 0.085], "ringing": 4, "hump": 2, "held": 0}


def pattern(depths, ringing, hump, held, stuck=()):
    time = np.arange(0, 27e-6, STEP)
    load = pulses(time, STARTS, STOPS)
    vout = np.full_like(time, REST)
    pd = np.full_like(time, PD_REST)

    for start, depth in zip(STARTS, depths):
        vout += ring(time - start - MIDDLE, 0.2, depth)

    for index, stop in enumerate(STOPS):
        edge, following = stop + MIDDLE, STARTS[index + 1]
        zeta, height = (0.1, 0.04) if index == ringing else (0.5, OVERSHOOT)
        vout -= ring(time - edge, zeta, height)
        pd += np.where(time > edge, 0.3 * np.exp(-np.clip(time - edge, 0, None) / 3e-9), 0)

        gap = (time > edge) & (time <= following + MIDDLE)
        if index == hump:
            centre = (stop + following) / 2
            vout += HUMP * np.exp(-((time - centre) / (0.1 * (following - stop))) ** 2 / 2)
        if index == held:
            pd += np.where(gap & (time > stop + 0.5e-6), PD_LEFT, 0)
        if index in stuck:
            vout += np.where(gap, 0.02, 0)
            pd += np.where(gap & (time > stop + 0.5e-6), 2 * PD_LEFT, 0)
    return time, vout, load, pd


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case", [WORST_FIRST, WORST_LAST], ids=["worst_first", "worst_last"])
def test_pattern_figures(case):
    found = figures(*pattern(**case))
    depths = 1e3 * np.array(case["depths"])

    assert found["pattern_first_mv"] == pytest.approx(depths[0], abs=0.1)
    assert found["pattern_undershoot_mv"] == pytest.approx(depths[1:].max(), abs=0.1)
    assert found["pattern_deeper_mv"] == pytest.approx(depths[1:].max() - depths[0], abs=0.1)
    assert found["pattern_ring_decay"] == pytest.approx(half_cycle_decay(0.1), abs=0.03)
    assert found["pattern_second_overshoot_mv"] == pytest.approx(1e3 * HUMP, abs=0.2)
    assert found["pattern_pd_left_mv"] == pytest.approx(1e3 * PD_LEFT, abs=0.3)


def test_steps_alone_set_ring_decay():
    found = figures(*pattern(**dict(WORST_FIRST, ringing=None)))
    assert found["pattern_ring_decay"] == pytest.approx(half_cycle_decay(0.2), abs=0.03)


def test_ring_peaks_count_as_second_overshoot():
    found = figures(*pattern(**dict(WORST_FIRST, hump=None)))
    ring_peak = 40 * half_cycle_decay(0.1) ** 2
    assert found["pattern_second_overshoot_mv"] == pytest.approx(ring_peak, abs=0.3)


def test_pd_at_rest_reads_near_zero():
    found = figures(*pattern(**dict(WORST_FIRST, held=None)))
    assert 0 <= found["pattern_pd_left_mv"] < 0.3


def test_release_that_never_settles_opens_no_pd_window():
    found = figures(*pattern(**WORST_FIRST, stuck=(0,)))
    assert found["pattern_pd_left_mv"] == pytest.approx(1e3 * PD_LEFT, abs=0.3)
    assert found["pattern_undershoot_mv"] == pytest.approx(1e3 * WORST_FIRST["depths"][1], abs=0.1)


def test_no_settled_release_fails():
    with pytest.raises(RecordError, match="never comes back"):
        figures(*pattern(**dict(WORST_FIRST, ringing=None), stuck=range(len(STOPS))))


def test_single_step_fails():
    time, vout, load, pd = pattern(**WORST_FIRST)
    with pytest.raises(RecordError, match="rising load edges"):
        figures(time, vout, pulses(time, STARTS[:1], STOPS[:1]), pd)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_command_prints_six_figures(tmp_path):
    record = pattern(**WORST_LAST)
    write_record(tmp_path / "pattern.txt", record[0], *record[1:])
    done = run("dinlo.pattern", "pattern.txt", tmp_path)
    assert done.returncode == 0, done.stderr

    found = printed(done.stdout)
    assert list(found) == ["pattern_first_mv", "pattern_undershoot_mv", "pattern_deeper_mv", "pattern_ring_decay",
                           "pattern_second_overshoot_mv", "pattern_pd_left_mv"]
    assert found == pytest.approx(figures(*record), rel=1e-5, abs=1e-4)


@pytest.mark.parametrize("fault", FAULTS)
def test_command_fails_without_figures(tmp_path, fault):
    write_fault(tmp_path / "pattern.txt", fault, *pattern(**WORST_LAST))
    done = run("dinlo.pattern", "pattern.txt", tmp_path)
    assert done.returncode != 0
    assert printed(done.stdout) == {}
    assert "pattern:" in done.stderr
