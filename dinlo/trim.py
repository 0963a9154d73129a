# =============================================================================
# trim.py                   VOUT trim code selection at 27 C
# =============================================================================

import math
import sys

import numpy as np

# -----------------------------------------------------------------------------
# Trim targets
# -----------------------------------------------------------------------------

CODES = 32
TARGET = 1.200          # V
STEP = 0.003            # V per code
STEP_TOLERANCE = 1.5    # allowed factor on the fitted step
ACCEPT = 0.002          # V, half a step plus the reading error


class TrimError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Tester log
# -----------------------------------------------------------------------------

def parse_log(text):
    pairs = []
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue

        words = body.split()
        if len(words) != 2:
            raise TrimError(f"line {number}: expected 'code volts', got {line.strip()!r}")
        try:
            code = int(words[0])
            volts = float(words[1])
        except ValueError:
            raise TrimError(f"line {number}: cannot read {line.strip()!r} as 'code volts'") from None
        pairs.append((code, volts))
    return pairs


# -----------------------------------------------------------------------------
# Code selection
# -----------------------------------------------------------------------------

def choose_code(readings):
    vout = {}
    for code, volts in readings:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise TrimError(f"code {code!r} is not an integer")
        if not 0 <= code < CODES:
            raise TrimError(f"code {code} is outside 0 to {CODES - 1}")
        try:
            volts = float(volts)
        except (TypeError, ValueError):
            raise TrimError(f"code {code}: reading {volts!r} is not a number") from None
        if not math.isfinite(volts):
            raise TrimError(f"code {code}: reading {volts} is not finite")
        if code in vout:
            raise TrimError(f"code {code} was read twice")
        vout[int(code)] = volts

    missing = [code for code in range(CODES) if code not in vout]
    if missing:
        raise TrimError(f"no reading for code {', '.join(map(str, missing))}")

    codes = np.arange(CODES)
    levels = np.array([vout[code] for code in codes])

    slope = np.polyfit(codes, levels, 1)[0]
    if slope <= 0:
        raise TrimError(f"VOUT falls with code ({slope * 1e3:.3f} mV per code), so the trim pins or the divider are reversed")
    if not STEP / STEP_TOLERANCE <= slope <= STEP * STEP_TOLERANCE:
        raise TrimError(f"step is {slope * 1e3:.3f} mV per code, outside {STEP * 1e3 / STEP_TOLERANCE:.1f} to "
                        f"{STEP * 1e3 * STEP_TOLERANCE:.1f} mV")

    # A tie between two codes goes to the lower one.
    best = int(np.argmin(np.abs(levels - TARGET)))

    # A part whose error lies beyond the trim reach ships off target at its
    # end code, so it is rejected rather than trimmed.
    if abs(levels[best] - TARGET) > ACCEPT:
        raise TrimError(f"nearest code {best} reads {levels[best]:.4f} V, more than {ACCEPT * 1e3:.1f} mV from "
                        f"{TARGET:.3f} V, so the error lies beyond the trim reach")
    return best, float(levels[best])


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m dinlo.trim FILE", file=sys.stderr)
        return 2

    try:
        with open(argv[0], encoding="utf-8") as log:
            code, volts = choose_code(parse_log(log.read()))
    except (OSError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"vout = {volts:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
