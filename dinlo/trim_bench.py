# =============================================================================
# trim_bench.py             Production trim run on the regulator netlist
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from dinlo.trim import TARGET, TrimError, choose_code

TRIM_TEMP = 27
TRIM_VIN = 3.3
TRIM_LOAD = "10u"
HOLD_VIN = (2.7, 3.6)
HOLD_TEMP = (-40, 27, 105)

# Readings outside this window mean the operating point is not a regulating one.
SANE = (1.0, 1.4)

READING = re.compile(r"^\s*vout_(\d+)\s*=\s*(\S+)")


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

# Every point is read from a transient after start-up, not from an operating
# point, because the bias start-up and the integrating EA make a plain .op
# fall into false solutions at some codes.
RISE = 5e-6             # s, supply ramp with EN tied to VIN
START = 25e-6           # s, ramp plus settling
SLOT = 10e-6            # s, per trim code
HOLD = 15e-6            # s, per supply and load state
WINDOW = 2e-6           # s, averaged at the end of each slot
STEP = 100e-9           # s, largest time step


def fixture(header, netlist, root):
    return [
        "* dinlo trim run",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/benches/fixture.spice"',
        f'.include "{root}/spice/dinlo.spice"',
        "vref  REFS 0    0.6",
        "rref  REFS VREF 10k",
        "rsup  SUP  VIN  0.2",
        "ren   VIN  EN   1k",
        "xdut  VIN 0 VOUT VOUT VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 dinlo",
        "xarr  VOUT ARR 0 array_grid",
    ]


def pin_sources(codes, times):
    """TRIM4..TRIM0 at 0 or VIN, set to each code from its time on."""
    lines = []
    for bit in range(4, -1, -1):
        points = ["0", str(codes[0] >> bit & 1)]
        for code, time in zip(codes[1:], times[1:]):
            points += [f"{time:.6g}", points[-1], f"{time + 10e-9:.6g}", str(code >> bit & 1)]
        lines += [f"vc{bit} C{bit} 0 pwl({' '.join(points)})", f"et{bit} D{bit} 0 vol='v(VIN)*v(C{bit})'",
                  f"rt{bit} D{bit} TRIM{bit} 10k"]
    return lines


def sweep_deck(header, netlist, root, codes):
    """VOUT at each code in turn, at the trim supply, load and temperature."""
    times = [START + SLOT * index for index in range(len(codes))]
    lines = fixture(header, netlist, root)
    lines += [f"vsup SUP 0 pwl(0 0 {RISE:.6g} {TRIM_VIN})", f"iload ARR 0 {TRIM_LOAD}"]
    lines += pin_sources(codes, [0] + times[1:])
    end = times[-1] + SLOT
    lines += [".control", "save v(vout)", f"option temp={TRIM_TEMP}", f"tran 20n {end:.6g} 0 {STEP:.6g}"]
    for index, time in enumerate(times):
        lines += [f"meas tran vout_{index} avg v(vout) from={time + SLOT - WINDOW:.6g} to={time + SLOT:.6g}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def hold_deck(header, netlist, root, code, step=STEP):
    """VOUT at the held code over supply, load and temperature; points in HOLD_POINTS order."""
    low, high = HOLD_VIN
    lines = fixture(header, netlist, root)
    lines += pin_sources([code], [0])
    states = [(low, "10u"), (low, "5m"), (high, "5m"), (high, "10u")]
    supply, load = ["0", "0", f"{RISE:.6g}", str(low)], ["0", "0", "5u", "0", "5.1u", "10u"]
    for index, (vin, current) in enumerate(states[1:], start=1):
        time = START + HOLD * index
        supply += [f"{time:.6g}", supply[-1], f"{time + 1e-6:.6g}", str(vin)]
        load += [f"{time:.6g}", load[-1], f"{time + 10e-9:.6g}", current]
    lines += [f"vsup SUP 0 pwl({' '.join(supply)})", f"iload ARR 0 pwl({' '.join(load)})"]
    end = START + HOLD * len(states)
    lines += [".control", "save v(vout)"]
    index = 0
    for temp in HOLD_TEMP:
        lines += [f"option temp={temp}", f"tran 20n {end:.6g} 0 {step:.6g}"]
        for slot in range(len(states)):
            stop = START + HOLD * (slot + 1)
            lines += [f"meas tran vout_{index} avg v(vout) from={stop - WINDOW:.6g} to={stop:.6g}"]
            index += 1
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def readings(text, count):
    """The printed VOUT of each point, in order. A missing, repeated or garbled line fails."""
    if re.search(r"(?i)transient op|timestep too small|no convergence|^error", text, re.M):
        raise TrimError(NO_CONVERGENCE)
    found = {}
    for line in text.splitlines():
        match = READING.match(line)
        if not match:
            continue
        index = int(match[1])
        if index in found:
            raise TrimError(f"vout_{index} was printed twice")
        try:
            found[index] = float(match[2])
        except ValueError:
            raise TrimError(f"vout_{index} is not a number: {match[2]!r}") from None
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise TrimError(f"no reading for point {', '.join(map(str, missing))}")
    values = [found[index] for index in range(count)]
    if not all(SANE[0] < value < SANE[1] for value in values):
        raise TrimError(f"a reading lies outside {SANE[0]} to {SANE[1]} V, so the loop is not regulating")
    return values


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

FINE_STEP = 10e-9      # s, largest step of the second hold run

NO_CONVERGENCE = "an operating point did not converge"


def simulate(folder, name, text, count):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TrimError(f"ngspice exited with {done.returncode}; see {name}.log")
    return readings(done.stdout + done.stderr, count)


def hold(folder, header, netlist, root, code):
    """The held code's readings. A run that stops with a time step too small
    is repeated once with a 10 ns step, because slow samples stopped so in
    their cold power-up at 20 ns and ran through at 10 ns."""
    count = len(HOLD_TEMP) * 4
    try:
        return simulate(folder, "hold", hold_deck(header, netlist, root, code), count)
    except TrimError as error:
        if str(error) != NO_CONVERGENCE:
            raise
    return simulate(folder, "hold_fine", hold_deck(header, netlist, root, code, FINE_STEP), count)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    root = Path.cwd()

    levels = simulate(folder, "sweep", sweep_deck(header, netlist, root, list(range(32))), 32)
    code, _ = choose_code(list(zip(range(32), levels)))
    outputs = hold(folder, header, netlist, root, code)

    print(f"trim_code = {code}")
    print(f"vout_untrimmed_mv = {1000 * (levels[16] - TARGET):.4f}")
    print(f"vout_trim_dev_mv = {1000 * max(abs(value - TARGET) for value in outputs):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
