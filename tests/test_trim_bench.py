# =============================================================================
# test_trim_bench.py        Trim run deck and reading parser
# =============================================================================

import re

import pytest

from dinlo.trim import TrimError
from dinlo import trim_bench
from dinlo.trim_bench import pin_sources, readings


def log(values):
    return "\n".join(f"vout_{index}              =  {value:.6e} from=  1.0e-05 to=  1.2e-05"
                     for index, value in enumerate(values))


# -----------------------------------------------------------------------------
# Readings
# -----------------------------------------------------------------------------

def test_readings_in_order():
    values = [1.151 + 0.003 * code for code in range(32)]
    assert readings(log(values), 32) == pytest.approx(values)


def test_readings_printed_out_of_order():
    text = "vout_1 = 1.21\nvout_0 = 1.19\n"
    assert readings(text, 2) == [1.19, 1.21]


def test_missing_reading_fails():
    text = log([1.2, 1.203]) + "\n"
    with pytest.raises(TrimError, match="point 2"):
        readings(text, 3)


def test_garbled_reading_fails():
    with pytest.raises(TrimError, match="not a number"):
        readings("vout_0 = 1.2x3\n", 1)


def test_failed_measure_fails():
    with pytest.raises(TrimError):
        readings("vout_0 = failed\n", 1)


def test_repeated_reading_fails():
    with pytest.raises(TrimError, match="twice"):
        readings("vout_0 = 1.2\nvout_0 = 1.3\n", 1)


def test_reading_of_a_dead_regulator_fails():
    with pytest.raises(TrimError, match="not regulating"):
        readings(log([1.2, 0.05]), 2)


def test_aborted_transient_fails():
    with pytest.raises(TrimError, match="converge"):
        readings("doAnalyses: TRAN:  Timestep too small\n" + log([1.2]), 1)


# -----------------------------------------------------------------------------
# Trim pins
# -----------------------------------------------------------------------------

def levels_at_start(lines):
    found = {}
    for line in lines:
        match = re.match(r"vc(\d) C\d 0 pwl\(0 (\d)", line)
        if match:
            found[int(match[1])] = int(match[2])
    return found


@pytest.mark.parametrize("code, bits", [(16, {4: 1, 3: 0, 2: 0, 1: 0, 0: 0}),
                                        (11, {4: 0, 3: 1, 2: 0, 1: 1, 0: 1}),
                                        (1, {4: 0, 3: 0, 2: 0, 1: 0, 0: 1})])
def test_pins_carry_the_code_msb_on_trim4(code, bits):
    assert levels_at_start(pin_sources([code], [0])) == bits


def test_pins_change_at_each_slot():
    lines = pin_sources([0, 1], [0, 2e-05])
    lsb = next(line for line in lines if line.startswith("vc0 "))
    assert "pwl(0 0 2e-05 0 2.001e-05 1)" in lsb


# -----------------------------------------------------------------------------
# Second hold run
# -----------------------------------------------------------------------------

def test_hold_repeats_once_with_a_finer_step(monkeypatch, tmp_path):
    calls = []

    def fake(folder, name, text, count):
        calls.append((name, "0 1e-08" in text))
        if name == "hold":
            raise trim_bench.TrimError(trim_bench.NO_CONVERGENCE)
        return [1.2] * count

    monkeypatch.setattr(trim_bench, "simulate", fake)
    assert trim_bench.hold(tmp_path, "h", "n", tmp_path, 16) == [1.2] * 12
    assert calls == [("hold", False), ("hold_fine", True)]


def test_hold_fails_when_the_finer_step_fails_too(monkeypatch, tmp_path):
    def fake(folder, name, text, count):
        raise trim_bench.TrimError(trim_bench.NO_CONVERGENCE)

    monkeypatch.setattr(trim_bench, "simulate", fake)
    with pytest.raises(trim_bench.TrimError, match="converge"):
        trim_bench.hold(tmp_path, "h", "n", tmp_path, 16)


def test_hold_does_not_repeat_a_bad_reading(monkeypatch, tmp_path):
    calls = []

    def fake(folder, name, text, count):
        calls.append(name)
        raise trim_bench.TrimError("a reading lies outside 1.0 to 1.4 V, so the loop is not regulating")

    monkeypatch.setattr(trim_bench, "simulate", fake)
    with pytest.raises(trim_bench.TrimError, match="outside"):
        trim_bench.hold(tmp_path, "h", "n", tmp_path, 16)
    assert calls == ["hold"]
