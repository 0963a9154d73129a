#!/usr/bin/env python3
# =============================================================================
# dinlo_blocks.py           Block testbenches at every corner, into a report
# =============================================================================
"""Runs the bias, EA and divider testbenches and writes doc/blocks.rst.

Run from the project root. The exit status is 1 when a run failed, a figure
is missing or a figure misses its target, after the report is written.
"""

import argparse
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

CONFIG = "signoff/dinlo.toml"
REPORT = Path("doc/blocks.rst")
LOGS = Path("build/blocks")
CORNERS = ("tt", "slow", "fast")
CROSSINGS = ("--at", "vdd=2.7,3.6", "--at", "temp=-40,105")
NOMINAL = {"tt": (3.3, 27.0), "slow": (2.7, -40.0), "fast": (3.6, 105.0)}


# -----------------------------------------------------------------------------
# Figures and targets
# -----------------------------------------------------------------------------

@dataclass
class Figure:
    name: str
    about: str
    target: str = ""
    low: object = None          # a number, or a function of VIN
    high: object = None
    typical_only: bool = False

    def bounds(self, vdd):
        pick = lambda bound: bound(vdd) if callable(bound) else bound
        return pick(self.low), pick(self.high)

    def judged(self, corner, vdd, temp):
        if self.low is None and self.high is None:
            return False
        return not self.typical_only or (corner == "tt" and (vdd, temp) == NOMINAL["tt"])


@dataclass
class Bench:
    name: str
    title: str
    text: str
    figures: list


BENCHES = [
    Bench("bias_block", "Bias", (
        "The bias testbench enables the block 1 us into the run and loads every "
        "output with a diode of the block that it feeds. Currents are read at "
        "8 us, leakage at 0.8 us, and the start-up time runs from the EN edge to "
        "90 % of the final FVF sink current. The regulator's start-up budget "
        "assumes that the bias is up within 2 us."), [
        Figure("ibn_ea_a",   "EA bias current sourced (A)"),
        Figure("ibn_sh_a",   "level-shifter bias current sourced (A)"),
        Figure("ibn_fvf_a",  "FVF bias current sourced (A)"),
        Figure("ibp_ea_a",   "EA bias current sunk (A)"),
        Figure("ibp_fvf_a",  "FVF bias current sunk (A)"),
        Figure("ivin_a",     "supply current, signed as ngspice gives it (A)"),
        Figure("off_ea",     "EA output before enable (A)"),
        Figure("off_sh",     "level-shifter output before enable (A)"),
        Figure("off_fvf",    "FVF output before enable (A)"),
        Figure("off_pea",    "EA sunk output before enable (A)"),
        Figure("off_pfvf",   "FVF sunk output before enable (A)"),
        Figure("off_vin",    "supply current before enable (A)"),
        Figure("t90",        "time of 90 % FVF current (s)"),
        Figure("ibn_ea_ua",  "EA bias current sourced (uA)", "1 uA at tt"),
        Figure("ibp_ea_ua",  "EA bias current sunk (uA)", "1 uA at tt"),
        Figure("ibn_sh_ua",  "level-shifter bias current (uA)", "1 uA at tt"),
        Figure("ibn_fvf_ua", "FVF bias current sourced (uA)", "1 uA at tt"),
        Figure("ibp_fvf_ua", "FVF bias current sunk (uA)", "1 uA at tt"),
        Figure("ivin_ua",    "supply current with outputs loaded (uA)",
               "at most 8 uA at tt", high=8.0, typical_only=True),
        Figure("ioff_na",    "largest current before enable (nA)"),
        Figure("t_up_us",    "start-up, EN to 90 % current (us)",
               "at most 2 us", high=2.0),
    ]),
    Bench("ea_block", "Error amplifier", (
        "The EA testbench holds three copies from a bench-only 1 uA bias. The "
        "first closes a DC loop through a 1 GH inductor for the offset and slews "
        "its output (C_CTRL and 3 pF) between 1.4 V and 2.0 V on 0.4 V input "
        "steps. The second has its output forced for gm, phase, output "
        "conductance and the output range over which gm stays within 90 % of its "
        "value at 1.2 V. The third is disabled. The input difference seen by "
        "the loop of the first copy is the systematic offset, and its output "
        "must sit near 1.2 V both at the operating point and before the first "
        "step, or else the run started from a dead point. The start-up "
        "budget assumes a slew of 0.4 V/us into C_CTRL, and the EA output must "
        "reach from 0.5 V to VIN - 0.5 V."), [
        Figure("offset_mv",       "systematic input offset (mV)"),
        Figure("vout_op_v",       "output in the DC loop (V)",
               "1.15 V to 1.25 V", low=1.15, high=1.25),
        Figure("ivin_ua",         "supply current, bias excluded (uA)",
               "at most 10 uA at tt", high=10.0, typical_only=True),
        Figure("vout_off_mv",     "output while disabled (mV)", "0 V"),
        Figure("ivin_off_ua",     "supply current while disabled, bench sink included (uA)"),
        Figure("gm_us",           "transconductance at 1 kHz (uS)", "20 uS"),
        Figure("ea_lag_150k_deg", "phase lag at 150 kHz from INN (deg)"),
        Figure("gout_ns",         "output conductance at 0.1 Hz (nS)"),
        Figure("a0_db",           "DC gain (dB)"),
        Figure("slew_start_v",    "output before the first step (V)",
               "1.15 V to 1.25 V", low=1.15, high=1.25),
        Figure("tup",             "rise time, 1.4 V to 2.0 V (s)"),
        Figure("tdown",           "fall time, 2.0 V to 1.4 V (s)"),
        Figure("slew_up_vus",     "rising slew (V/us)", "at least 0.4 V/us", low=0.4),
        Figure("slew_down_vus",   "falling slew (V/us)", "at least 0.4 V/us", low=0.4),
        Figure("out_min_v",       "lowest output with 90 % gm (V)",
               "at most 0.5 V", high=0.5),
        Figure("out_max_v",       "highest output with 90 % gm (V)",
               "at least VIN - 0.5 V", low=lambda vdd: vdd - 0.5),
    ]),
    Bench("divider_block", "Divider", (
        "The divider testbench forces VOUT to 1.2 V, steps the trim pins through "
        "every code at the corner temperature and again at -40 C, and reads the "
        "tap pole at code 16 from an AC run. The VOUT level that each code would "
        "give is 0.6 V times 1.2 V over the tap voltage. The string ratio has no "
        "temperature coefficient, so the change of each tap against -40 C is the "
        "error from switch leakage. The trim must move VOUT in 3 mV steps from "
        "-48 mV to +45 mV and never backwards, and the error budget after trim "
        "allows 1 mV for leakage at 105 C."), [
        Figure("fpole",        "tap pole (Hz)"),
        Figure("vtap_c16_v",   "tap at code 16 (V)", "0.600 V"),
        Figure("step_min_mv",  "smallest step (mV)", "above 0 mV", low=1e-6),
        Figure("step_max_mv",  "largest step (mV)", "3 mV"),
        Figure("span_lo_mv",   "VOUT change at code 0 (mV)", "-48 mV"),
        Figure("span_hi_mv",   "VOUT change at code 31 (mV)", "+45 mV"),
        Figure("istring_ua",   "string current (uA)", "2 uA"),
        Figure("leak_err_mv",  "largest leakage error (mV)", "at most 1 mV", high=1.0),
        Figure("tap_pole_mhz", "tap pole (MHz)"),
        Figure("tap_cap_ff",   "capacitance at the tap (fF)"),
    ]),
]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

CROSSING_POINTS = [(vdd, temp) for vdd in (2.7, 3.6) for temp in (-40.0, 105.0)]
LINE = re.compile(r"^(\w+) (tt|slow|fast)((?: \w+=\S+)*): (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)
LOG = re.compile(r"see (\S+\.log)")


@dataclass
class Run:
    values: dict
    fault: str = ""


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def printed(fault):
    """What a failed run printed before it failed, read from its own log."""
    found = LOG.search(fault)
    if not found or not Path(found[1]).is_file():
        return {}
    return {name: number(value) for name, value in PRINTED.findall(Path(found[1]).read_text(errors="replace"))}


def points(corner):
    return ([NOMINAL["tt"]] if corner == "tt" else []) + CROSSING_POINTS


def calls(corner):
    names = [bench.name for bench in BENCHES]
    base = ["signoff", "sim", CONFIG, *names, "--corner", corner]
    return ([base] if corner == "tt" else []) + [base + list(CROSSINGS)]


def parse(text):
    """Runs as {(bench, corner, vdd, temp): Run}."""
    runs = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        bench, corner, where, rest = match.groups()
        settings = dict(pair.split("=", 1) for pair in where.split())
        vdd = float(settings.get("vdd", NOMINAL[corner][0]))
        temp = float(settings.get("temp", NOMINAL[corner][1]))
        pairs = [PAIR.match(word.strip()) for word in rest.split(", ")]
        if all(pairs):
            runs[bench, corner, vdd, temp] = Run({pair[1]: number(pair[2]) for pair in pairs})
        else:
            runs[bench, corner, vdd, temp] = Run(printed(rest), rest.strip())
    return runs


def simulate(corners):
    """Runs every call in turn, one signoff at a time, and keeps its output under build/."""
    LOGS.mkdir(parents=True, exist_ok=True)
    runs, commands, netlists = {}, [], set()
    for corner in corners:
        for number, args in enumerate(calls(corner)):
            commands.append(" ".join(args))
            print(" ".join(args), flush=True)
            done = subprocess.run(args, capture_output=True, text=True)
            (LOGS / f"{corner}_{number}.log").write_text(done.stdout + done.stderr)
            runs.update(parse(done.stdout))
            for line in done.stdout.splitlines():
                if line.startswith("Not a sign-off. Schematic of "):
                    netlists.update(line.split(";")[0].removeprefix("Not a sign-off. Schematic of ").split(", "))
    return runs, commands, netlists


# -----------------------------------------------------------------------------
# Judgement
# -----------------------------------------------------------------------------

@dataclass
class Cell:
    text: str
    state: str                  # met, missed, open (no target), missing, failed


def judge(bench, figure, corner, vdd, temp, runs):
    run = runs.get((bench.name, corner, vdd, temp))
    if run is None:
        return Cell("not run", "failed")
    value = run.values.get(figure.name)
    if run.fault:
        return Cell("failed" if value is None else f"{value:.5g} (failed run)", "failed")
    if value is None:
        return Cell("missing", "missing")
    text = f"{value:.5g}"
    if not figure.judged(corner, vdd, temp):
        return Cell(text, "open")
    low, high = figure.bounds(vdd)
    if (low is not None and value < low) or (high is not None and value > high):
        return Cell(text + " (missed)", "missed")
    return Cell(text, "met")


def unexpected(bench, runs):
    """Figures printed by a bench but not listed above, so the report never drops one."""
    known = {figure.name for figure in bench.figures}
    extra = {}
    for key, run in runs.items():
        if key[0] == bench.name and not run.fault:
            for name in run.values:
                if name not in known:
                    extra.setdefault(name, []).append(key)
    return extra


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

RULE = ".. " + "=" * 76


def heading(text, mark):
    return [text, mark * len(text), ""]


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def point_name(vdd, temp):
    return f"{vdd:g} V, {temp:g} C"


def revision():
    paths = ["spice", "benches/blocks", "signoff/dinlo.toml"]
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *paths],
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--", *paths],
                           capture_output=True, text=True).stdout.strip()
    return commit + (", with uncommitted changes to the netlists or testbenches" if dirty else "")


def report(runs, commands, netlists, corners):
    lines = [RULE, ".. blocks.rst               Block testbench figures at every corner", RULE, "",
             ".. Generated by scripts/dinlo_blocks.py through make blocks. Edit the script, not this file.", ""]
    lines += ["=" * 19, "Dinlo block figures", "=" * 19, ""]
    lines += [
        "The bias, the error amplifier and the divider each have a testbench of",
        "their own that no sign-off row uses, so ``signoff run`` does not run them.",
        "This file is written by ``scripts/dinlo_blocks.py`` (``make blocks``), which",
        "runs the three testbenches with ``signoff sim`` at the tt, slow and fast",
        "corners, at VIN of 2.7 V and 3.6 V crossed with -40 C and 105 C, and at",
        "tt also at 3.3 V and 27 C. Every figure that a run printed is given, and a",
        "run that failed or a figure that was not printed is marked as such.",
        "",
        *textwrap.wrap(f"Every run simulated the schematic of {', '.join(sorted(netlists)) or 'no cell'},"
                       f" with the netlists and testbenches of commit {revision()}.", 78),
        "The commands were the following.",
        "",
        "::",
        "",
        *[f"    {one}" for one in commands],
        "",
    ]

    totals, sections = [], []
    for number, bench in enumerate(BENCHES, start=2):
        counts = {"runs": 0, "failed": 0, "missing": 0, "missed": 0}
        section = heading(f"{number}. {bench.title} (``{bench.name}``)", "=")
        section += [*textwrap.wrap(bench.text, 78), ""]
        for sub, corner in enumerate(corners, start=1):
            where = points(corner)
            counts["runs"] += len(where)
            header = ["Figure", "Target", *[point_name(*point) for point in where], "Status"]
            rows = []
            for figure in bench.figures:
                cells = [judge(bench, figure, corner, vdd, temp, runs) for vdd, temp in where]
                states = {cell.state for cell in cells}
                status = ("missed" if "missed" in states else "met" if "met" in states else "")
                if states & {"failed", "missing"}:
                    status = "incomplete"
                counts["missing"] += sum(cell.state == "missing" for cell in cells)
                counts["missed"] += sum(cell.state == "missed" for cell in cells)
                rows.append([f"``{figure.name}`` {figure.about}", figure.target or "none",
                             *[cell.text for cell in cells], status])
            section += heading(f"{number}.{sub} {corner} corner", "-")
            section += [f"The following table gives the ``{bench.name}`` figures at the {corner} corner.", ""]
            section += list_table(header, rows, [30, 14] + [10] * len(where) + [8])
            faults = [(point, runs.get((bench.name, corner, *point))) for point in where]
            faults = [(point, run.fault if run else "") for point, run in faults if not run or run.fault]
            counts["failed"] += len(faults)
            if faults:
                section += ["The following runs failed. A figure that a failed run printed before it",
                            "failed is marked as such in the table above.", ""]
                section += [f"* {point_name(*point)}: {fault or 'no line was printed for this run'}"
                            for point, fault in faults]
                section += [""]
        extra = unexpected(bench, runs)
        if extra:
            section += ["The testbench also printed figures that the generator does not list.", ""]
            for name, keys in sorted(extra.items()):
                values = ", ".join(f"{key[1]} {point_name(key[2], key[3])}: {runs[key].values[name]}" for key in keys)
                section += [f"* ``{name}``: {values}"]
            section += [""]
        totals.append([f"``{bench.name}``", *(str(counts[key]) for key in ("runs", "failed", "missing", "missed"))])
        sections += section

    lines += heading("1. Summary", "=")
    lines += ["The following table counts the runs of each testbench, the runs that",
              "failed, the figures that were not printed and the figures that missed",
              "their target. A target given without a status is a design value.", ""]
    lines += list_table(["Testbench", "Runs", "Failed runs", "Missing figures", "Missed targets"],
                        totals, [30, 10, 10, 10, 10])
    lines += sections + NOTES
    REPORT.write_text("\n".join(lines).rstrip() + "\n")
    return sum(int(value) for row in totals for value in row[2:])


# Written by hand from the dc runs named in the text, which are not part of make blocks.
NOTES = """\
5. Resistor model warnings
==========================

Some runs print thousands of lines ``WARNING: V(i1,c) voltage is greater
than specified by vmax`` (or ``V(i2,c)``), almost all from the rhigh units and
segments of the divider. The check is part of the kit's R3 resistor model
(``r3_cmc``). It compares the voltage of each inner terminal of the resistor
against its control node, which is the body terminal (VSS for the divider)
with the model parameter vmax, on every call of the model. The kit's model
cards leave vmax at the model default of 9.9e9 V (``showmod`` on a kit rhigh),
and a test resistor with 30 MV across it at a converged point gives no
warning. A warning therefore needs a trial solution of gigavolts, which only
a Newton iteration that has not converged produces.

This was checked on ``signoff sim signoff/dinlo.toml dc`` at the tt, slow and
fast corners, at 2.7 V and 3.6 V, -40 C and 105 C (12 runs, schematic). The
runs printed between 0 and 18,564 warnings each (the most at tt, 105 C,
2.7 V), and in every run the last warning comes before the initial transient
solution. They are printed by the Newton iterations that search for the
operating point with EN low, first the plain attempt and then the gmin
stepping that follows it (at tt, 105 C, 2.7 V both kinds of gmin stepping fail
and source stepping converges). How many appear depends on how far the trial
solutions stray, which is why the count varies so much between runs. No
warning is printed during a transient or at a converged point, so no device
sees the voltage and nothing in the circuit needs to change.
""".splitlines()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=",".join(CORNERS), help="corners, with commas between them")
    args = parser.parse_args()
    corners = [corner for corner in args.corner.split(",") if corner]
    if unknown := [corner for corner in corners if corner not in NOMINAL]:
        sys.exit(f"unknown corner {', '.join(unknown)}")
    runs, commands, netlists = simulate(corners)
    problems = report(runs, commands, netlists, corners)
    print(f"{REPORT}: {problems} failed runs, missing figures or missed targets")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
