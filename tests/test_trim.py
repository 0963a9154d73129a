# =============================================================================
# test_trim.py              Trim code selection tests
# =============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from dinlo.trim import TrimError, choose_code, main, parse_log

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# -----------------------------------------------------------------------------
# Reference ramp
# -----------------------------------------------------------------------------
# The ramp crosses 1.200 V at code 11.27. Halving or doubling the step would
# move the answer to code 23 or 6.

OFFSET = 1.1662
STEP = 0.003
EXPECTED = 11


def ramp(step=STEP, offset=OFFSET):
    return [(code, offset + step * code) for code in range(32)]


# -----------------------------------------------------------------------------
# Accepted readings
# -----------------------------------------------------------------------------

def test_ascending_ramp():
    code, volts = choose_code(ramp())
    assert code == EXPECTED
    assert volts == pytest.approx(OFFSET + STEP * EXPECTED)


def test_descending_ramp():
    code, volts = choose_code(reversed(ramp()))
    assert code == EXPECTED
    assert volts == pytest.approx(1.1992)


def test_offset_and_step():
    assert choose_code(ramp(offset=OFFSET + STEP))[0] == EXPECTED - 1
    assert choose_code(ramp(step=0.0039, offset=1.1992 - 11 * 0.0039))[0] == EXPECTED


def test_log_file():
    pairs = parse_log((CASES / "ramp_descending.log").read_text())
    assert len(pairs) == 32
    assert pairs[0] == (31, pytest.approx(1.2592))
    assert choose_code(pairs)[0] == EXPECTED


def test_command_line(capsys):
    assert main([str(CASES / "ramp_descending.log")]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["code = 11", "vout = 1.199200"]


def test_module_entry():
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "dinlo.trim", str(CASES / "ramp_descending.log")],
                          capture_output=True, text=True, env=environment, check=False)
    assert done.returncode == 0
    assert "code = 11" in done.stdout


# -----------------------------------------------------------------------------
# Rejected readings
# -----------------------------------------------------------------------------

def test_error_is_value_error():
    assert issubclass(TrimError, ValueError)


def test_wrong_sign():
    falling = [(code, 1.2 - STEP * (code - 16)) for code in range(32)]
    with pytest.raises(TrimError, match="falls"):
        choose_code(falling)


@pytest.mark.parametrize("step", [STEP * 2, STEP / 2])
def test_step_out_of_range(step):
    with pytest.raises(TrimError, match="step"):
        choose_code(ramp(step=step))


def test_missing_reading():
    readings = [pair for pair in ramp() if pair[0] != 7]
    with pytest.raises(TrimError, match="no reading for code 7"):
        choose_code(readings)


def test_code_read_twice():
    readings = ramp()
    readings[7] = (6, readings[7][1])
    with pytest.raises(TrimError, match="read twice"):
        choose_code(readings)


def test_code_out_of_range():
    with pytest.raises(TrimError, match="outside"):
        choose_code(ramp() + [(32, 1.3)])


@pytest.mark.parametrize("value", [math.nan, math.inf, "1.2O3", None])
def test_garbled_value(value):
    readings = ramp()
    readings[20] = (20, value)
    with pytest.raises(TrimError, match="code 20"):
        choose_code(readings)


@pytest.mark.parametrize("line", ["12 1.2O3", "12", "12 1.2 0.1", "twelve 1.2", "12 nan"])
def test_garbled_line(line):
    text = "# header\n" + "\n".join(f"{code} {volts}" for code, volts in ramp() if code != 12) + "\n" + line + "\n"
    with pytest.raises(TrimError):
        choose_code(parse_log(text))


# A part 60 mV low at code 16 reads 1.185 V at code 31, and one 60 mV high
# reads 1.212 V at code 0. Both lie beyond the reach and must be rejected.
@pytest.mark.parametrize("error, code", [(-0.060, 31), (0.060, 0), (-0.048, 31), (0.051, 0)])
def test_beyond_reach(error, code):
    readings = ramp(offset=1.2 + error - 16 * STEP)
    with pytest.raises(TrimError, match=f"nearest code {code} .*beyond the trim reach"):
        choose_code(readings)


# Within 1.5 mV of either end of the reach the end code is accepted.
@pytest.mark.parametrize("error, code", [(-0.0465, 31), (0.0495, 0)])
def test_edge_of_reach(error, code):
    assert choose_code(ramp(offset=1.2 + error - 16 * STEP))[0] == code


def test_command_line_rejects(tmp_path, capsys):
    log = tmp_path / "short.log"
    log.write_text("\n".join(f"{code} {volts}" for code, volts in ramp()[:31]))
    assert main([str(log)]) == 1
    assert "no reading for code 31" in capsys.readouterr().err
