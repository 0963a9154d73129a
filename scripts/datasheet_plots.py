#!/usr/bin/env python3
# =============================================================================
# datasheet_plots.py        Datasheet plots from their own runs
# =============================================================================

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dinlo import sim_lines, step_deck  # noqa: E402
from dinlo.spice_log import figures  # noqa: E402
from dinlo.trim import TrimError  # noqa: E402
from dinlo.trim_bench import TRIM_LOAD, TRIM_TEMP, TRIM_VIN, readings  # noqa: E402

CONFIG = "signoff/dinlo.toml"
LIMITS = ROOT / "signoff" / "dinlo.limits.toml"
WORK = ROOT / "build" / "plots"
DOC = ROOT / "doc"
MODEL_CSV = ROOT / "build" / "model" / "cload.csv"

SIZE_LIMIT = 150_000    # bytes a PNG
WORKERS = 2             # each worker holds at most one ngspice at a time
FIGURE_SIZE = (6.4, 3.6)
DPI = 100
TARGET_V = 1.200


class PlotError(Exception):
    pass


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    name: str
    bench: str
    corner: str
    vdd: float
    temp: float
    params: tuple = ()
    saves: tuple = ()
    writes: tuple = ()

    def place(self):
        return f"{self.corner}, {self.vdd:g} V, {self.temp:g} C"

    def point(self):
        return self.place() + "".join(f", {name} {value}" for name, value in self.params)

    def command(self, out):
        words = ["signoff", "sim", "-j", "1", "--out", str(out), CONFIG, self.bench,
                 "--corner", self.corner, "--at", f"vdd={self.vdd:g}", "--at", f"temp={self.temp:g}"]
        for name, value in self.params:
            words += ["--at", f"{name}={value}"]
        if self.bench == "trim":
            words += ["--samples", "0"]
        return words


def corner_points():
    limits = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: (corner["vdd"], corner["temp"]) for corner in limits["corner"]}


def plan():
    points = corner_points()
    tt = points["tt"]
    step = ("wrdata step.txt v(vout)",)
    # ac2 and ac4 hold the fast-loop and outer-loop results of loop.sp.
    loop = ("setplot ac2", "wrdata loop_fast.txt gfast pfast",
            "setplot ac4", "wrdata loop_outer.txt gouter pouter")
    psrr = ("wrdata psrr.txt rejection",)
    startup = ("wrdata startup.txt v(vout) v(en)",)
    # The deck's nominal step, not the damping rows' partial steps and arrays.
    nominal = tuple(step_deck.nominal().items())
    # The step runs slow at 105 C, where its undershoot is worst, rather than at
    # the corner's own -40 C.
    runs = [
        Run("step_tt", "step", "tt", *tt, params=nominal, writes=step),
        Run("step_slow", "step", "slow", 2.7, 105, params=nominal, writes=step),
        Run("loop_10u", "loop", "tt", *tt, params=(("iload", "10u"),), writes=loop),
        Run("loop_5m", "loop", "tt", *tt, params=(("iload", "5m"),), writes=loop),
        *(Run(f"psrr_{corner}", "psrr", corner, *points[corner], writes=psrr) for corner in ("tt", "slow", "fast")),
        Run("startup_noload", "startup", "tt", *tt, params=(("rload", "1e9"),), saves=("save v(en)",), writes=startup),
        Run("startup_full", "startup", "tt", *tt, params=(("rload", "240"),), saves=("save v(en)",), writes=startup),
        Run("trim_tt", "trim", "tt", *tt),
    ]
    return {run.name: run for run in runs}


PLOTS = {
    "step":    ("step_tt", "step_slow"),
    "loop":    ("loop_10u", "loop_5m"),
    "psrr":    ("psrr_tt", "psrr_slow", "psrr_fast"),
    "startup": ("startup_noload", "startup_full"),
    "trim":    ("trim_tt",),
    "cload":   (),
}

# Longest first, so the two workers finish together.
ORDER = ("trim_tt", "loop_10u", "loop_5m", "step_slow", "step_tt",
         "startup_noload", "startup_full", "psrr_slow", "psrr_fast", "psrr_tt")


# -----------------------------------------------------------------------------
# Deck and log helpers
# -----------------------------------------------------------------------------

# The core that the plots ran on is named by the last commit of these.
CORE_SOURCES = ["layout", "spice"]

RUN_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?: (?P<point>[^:]*))?: (?P<body>.*)$")
FAILURE = re.compile(r"(?i)timestep too small|simulation\(s\) aborted|^\s*error\b|^\s*error:|"
                     r"unable to open|no such command|undefined parameter")


def run_figures(text, bench):
    """The figures on signoff's own line for one run, or None when it reports a fault."""
    for line in text.splitlines():
        match = RUN_LINE.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        pairs = {}
        for item in match["body"].split(", "):
            name, _, value = item.strip().partition("=")
            try:
                pairs[name] = float(value)
            except ValueError:
                return None
        return pairs
    return None


def patch_deck(text, saves=(), writes=()):
    """The deck with extra saves after its first .control and data writes before its last .endc."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not starts or not ends:
        raise PlotError("the deck has no .control block")
    head = ["set wr_singlescale", "set wr_vecnames"]
    lines[ends[-1]:ends[-1]] = head + list(writes)
    lines[starts[0] + 1:starts[0] + 1] = list(saves)
    return "\n".join(lines) + "\n"


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no data file {shown(path)}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise PlotError(f"{path} holds fewer than two rows")
    names = lines[0].split()
    values = np.loadtxt(lines[1:], ndmin=2)
    if values.shape[1] != len(names):
        raise PlotError(f"{path} has {values.shape[1]} columns under {len(names)} names")
    return {name: values[:, index] for index, name in enumerate(names)}


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise PlotError(f"not a SPICE number: {text!r}")
    return float(match[1]) * scale.get(match[2], 1.0)


def spice_value(word, params):
    """A PWL word: a number, or a braced sum of numbers and parameters."""
    if not (word.startswith("{") and word.endswith("}")):
        return spice_number(word)
    return sum(spice_number(params.get(term.strip(), term)) for term in word[1:-1].split("+"))


def load_edges(deck):
    """Times at which the iload PWL starts rising and starts falling."""
    match = re.search(r"^iload\s+\S+\s+\S+\s+pwl\(([^)]*)\)", deck, re.M | re.I)
    if not match:
        raise PlotError("the deck has no iload PWL")
    params = dict(re.findall(r"(\w+)=(\S+)", " ".join(re.findall(r"^\.param\s+(.*)$", deck, re.M | re.I))))
    words = [spice_value(word, params) for word in match[1].split()]
    times, levels = words[0::2], words[1::2]
    rises = [times[index - 1] for index in range(1, len(levels)) if levels[index] > 2 * levels[index - 1] > 0]
    falls = [times[index - 1] for index in range(1, len(levels)) if 2 * levels[index] < levels[index - 1]]
    if not rises or not falls:
        raise PlotError("the iload PWL has no load step and release")
    return rises[-1], falls[-1]


def rising_edge(time_s, signal, level):
    above = np.nonzero(signal > level)[0]
    if len(above) == 0 or above[0] == 0:
        raise PlotError("the signal never rises through its threshold")
    index = above[0]
    share = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return time_s[index - 1] + share * (time_s[index] - time_s[index - 1])


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def netlist_note(cells):
    if re.search(r"^\*\s*dinlo_core, extracted", cells, re.M):
        return "extracted dinlo_core (C only)"
    return "dinlo_core schematic"


def folded_phase(frequency, phase, crossover, margin):
    """Phase shifted by whole turns so that it reads margin - 180 at the crossover, as loop.sp folds it."""
    at = np.interp(np.log10(crossover), np.log10(frequency), phase)
    return phase + 360 * np.round((margin - 180 - at) / 360)


def read_cload(path):
    """Rows of the model's capacitance sweep, by corner, sorted by capacitance."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{shown(path)} does not exist; run `make model-records` first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    needed = {"corner", "cload_nf", "undershoot_mv"}
    if not needed <= set(reader.fieldnames or ()):
        raise PlotError(f"{path} lacks the columns {', '.join(sorted(needed - set(reader.fieldnames or ())))}")
    corners = {}
    for number, row in enumerate(reader, start=2):
        try:
            point = (float(row["cload_nf"]), float(row["undershoot_mv"]))
        except (TypeError, ValueError):
            raise PlotError(f"{path} row {number} is not numeric: {row}") from None
        corners.setdefault(row["corner"].strip(), []).append(point)
    if not corners:
        raise PlotError(f"{path} holds no rows")
    return {corner: sorted(points) for corner, points in corners.items()}


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def simulate(run):
    """Run one bench through signoff, copy its run folder and rerun it with data writes."""
    folder = WORK / run.name
    out = WORK / "signoff" / run.name
    shutil.rmtree(folder, ignore_errors=True)
    started = time.monotonic()
    done = subprocess.run(run.command(out), cwd=ROOT, capture_output=True, text=True)
    (WORK / f"{run.name}.signoff.log").write_text(done.stdout + done.stderr)
    if run_figures(done.stdout, run.bench) is None:
        raise PlotError(f"signoff sim gave no figures (exit {done.returncode}); see build/plots/{run.name}.signoff.log")

    sources = [path for path in (out / "spec" / run.bench).iterdir() if path.is_dir()]
    if len(sources) != 1:
        raise PlotError(f"expected one run folder under {out / 'spec' / run.bench}, found {len(sources)}")
    shutil.copytree(sources[0], folder)
    shutil.copy(out / "spice" / ".spiceinit", folder / ".spiceinit")
    if run.bench == "trim":
        return time.monotonic() - started

    deck = folder / "run.sp"
    deck.write_text(patch_deck(deck.read_text(), run.saves, run.writes))
    # signoff points ngspice at its .spiceinit the same way, and it loads the kit's OSDI models.
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    rerun = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = rerun.stdout + rerun.stderr
    (folder / "rerun.log").write_text(log)
    if rerun.returncode != 0 or any(FAILURE.search(line) for line in log.splitlines()):
        raise PlotError(f"the rerun failed (exit {rerun.returncode}); see build/plots/{run.name}/rerun.log")

    # The rerun must reproduce what signoff's run printed.
    before, after = figures((folder / "run.log").read_text()), figures(log)
    if not before:
        raise PlotError("signoff's run printed no figures")
    for name, value in before.items():
        if name not in after or not np.isclose(after[name], value, rtol=1e-6, atol=1e-12):
            raise PlotError(f"the rerun gives {name} = {after.get(name)} against {value} in signoff's run")
    return time.monotonic() - started


def simulate_all(names, runs):
    failures = {}

    def task(name):
        try:
            seconds = simulate(runs[name])
            print(f"  {name:16s} done in {seconds:5.0f} s", flush=True)
        except (PlotError, OSError) as error:
            failures[name] = str(error)
            print(f"  {name:16s} FAILED: {error}", flush=True)

    ordered = [name for name in ORDER if name in names]
    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(task, ordered))
    return failures


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

COLOURS = {"tt": "#1f5fa8", "slow": "#c0392b", "fast": "#2e8b3a"}


def new_figure(rows=1, columns=1, size=FIGURE_SIZE, **options):
    figure, axes = plt.subplots(rows, columns, figsize=size, dpi=DPI, **options)
    for axis in np.atleast_1d(axes).flat:
        axis.grid(True, color="#dddddd", linewidth=0.6)
        axis.tick_params(labelsize=8)
    return figure, axes


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="#555555", ha="left", va="bottom")


def save(figure, path):
    path = Path(path)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise PlotError(f"{path.name} is {size} bytes, over {SIZE_LIMIT}")
    return size


def draw_step(traces, path, note):
    """traces: ((step label, release label), colour, time_s, vout_v, step_s, release_s) for each run."""
    figure, (rise, fall) = new_figure(1, 2, sharey=True)
    for labels, colour, time_s, vout, step, release in traces:
        for axis, edge, label in ((rise, step, labels[0]), (fall, release, labels[1])):
            window = (time_s >= edge - 0.5e-6) & (time_s <= edge + 2.5e-6)
            axis.plot((time_s[window] - edge) * 1e6, vout[window], color=colour, linewidth=1.0, label=label)
    rise.set_xlabel("time from 10 uA to 5 mA step (us)", fontsize=8)
    fall.set_xlabel("time from 5 mA to 10 uA release (us)", fontsize=8)
    rise.set_ylabel("VOUT (V)", fontsize=8)
    rise.legend(fontsize=7, loc="upper right")
    fall.legend(fontsize=7, loc="lower right")
    footnote(figure, note)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, path)


def draw_loop(curves, path, note):
    """curves: (label, colour, style, frequency_hz, gain_db, phase_deg, crossover_hz, margin_deg)."""
    figure, (gain, phase) = new_figure(2, 1, size=(6.4, 4.6), sharex=True)
    for label, colour, style, frequency, magnitude, angle, crossover, margin in curves:
        at = f"{crossover / 1e6:.2f} MHz" if crossover >= 1e6 else f"{crossover / 1e3:.1f} kHz"
        gain.semilogx(frequency, magnitude, color=colour, linestyle=style, linewidth=1.0,
                      label=f"{label}, PM {margin:.1f} deg at {at}")
        phase.semilogx(frequency, angle, color=colour, linestyle=style, linewidth=1.0)
        phase.plot([crossover], [margin - 180], "o", color=colour, markersize=3)
    gain.axhline(0, color="#888888", linewidth=0.6)
    phase.axhline(-180, color="#888888", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    gain.set_ylim(-90, 100)
    phase.set_ylim(-360, 0)
    phase.set_yticks(range(-360, 1, 90))
    gain.legend(fontsize=6, loc="upper right")
    footnote(figure, note)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, path)


def draw_psrr(curves, path, note):
    """curves: (label, colour, frequency_hz, rejection_db)."""
    figure, axis = new_figure()
    for label, colour, frequency, rejection in curves:
        axis.semilogx(frequency, rejection, color=colour, linewidth=1.0, label=label)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("supply rejection (dB)", fontsize=8)
    axis.legend(fontsize=7, loc="lower left")
    footnote(figure, note)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, path)


def draw_startup(traces, path, note):
    """traces: (label, colour, time_s, vout_v, enable_s)."""
    figure, axis = new_figure()
    for label, colour, time_s, vout, enable in traces:
        window = time_s >= enable - 1e-6
        axis.plot((time_s[window] - enable) * 1e6, vout[window], color=colour, linewidth=1.0, label=label)
    axis.axhspan(0.98 * TARGET_V, 1.02 * TARGET_V, color="#e4e4e4", zorder=0, label="1.200 V +- 2 %")
    axis.set_xlim(-1, 25)
    axis.set_xlabel("time from EN rising (us)", fontsize=8)
    axis.set_ylabel("VOUT (V)", fontsize=8)
    axis.legend(fontsize=7, loc="lower right")
    footnote(figure, note)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, path)


def draw_trim(codes, levels, path, label, note):
    figure, axis = new_figure()
    axis.plot(codes, levels, "o-", color=COLOURS["tt"], markersize=3, linewidth=0.8, label=label)
    axis.axhline(TARGET_V, color="#888888", linewidth=0.6, linestyle="--", label="1.200 V")
    axis.set_xticks(range(0, 32, 4))
    axis.set_xlim(-0.5, 31.5)
    axis.set_xlabel("trim code TRIM4..TRIM0", fontsize=8)
    axis.set_ylabel("VOUT (V)", fontsize=8)
    axis.legend(fontsize=7, loc="upper left")
    footnote(figure, note)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, path)


def draw_cload(corners, path, note, limit_mv=100):
    figure, axis = new_figure()
    for corner, points in corners.items():
        capacitance, undershoot = zip(*points)
        axis.plot(capacitance, undershoot, "o-", color=COLOURS.get(corner), markersize=3, linewidth=1.0,
                  label=corner)
    axis.axhline(limit_mv, color="#888888", linewidth=0.6, linestyle="--", label=f"{limit_mv} mV limit")
    axis.set_xscale("log")
    values = sorted({capacitance for points in corners.values() for capacitance, _ in points})
    if len(values) <= 8:
        axis.set_xticks(values)
    axis.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("array capacitance (nF)", fontsize=8)
    axis.set_ylabel("undershoot (mV)", fontsize=8)
    axis.legend(fontsize=7, loc="upper right")
    footnote(figure, note)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, path)


# -----------------------------------------------------------------------------
# Plots from the runs
# -----------------------------------------------------------------------------

def run_folder(name):
    return WORK / name


def array_note(names):
    values = set()
    for name in names:
        match = re.search(r"^\.param\s+cload\s*=\s*(\S+)", (run_folder(name) / "run.sp").read_text(), re.M | re.I)
        if not match:
            raise PlotError(f"no array capacitance in build/plots/{name}/run.sp")
        values.add(spice_number(match[1]))
    if len(values) != 1:
        raise PlotError(f"the runs of one plot hold different array capacitances: {sorted(values)}")
    return f"{values.pop() * 1e9:g} nF array"


def cells_note(names):
    """The netlists of the runs, and the commit of the core's layout and netlists."""
    notes = {netlist_note((run_folder(name) / "cells.spice").read_text()) for name in names}
    return " and ".join(sorted(notes)) + f" of commit {sim_lines.revision(ROOT, CORE_SOURCES)}"


def plot_step(runs):
    traces = []
    for name in PLOTS["step"]:
        run = runs[name]
        data = read_wrdata(run_folder(name) / "step.txt")
        step, release = load_edges((run_folder(name) / "run.sp").read_text())
        printed = figures((run_folder(name) / "rerun.log").read_text())
        labels = (f"{run.place()}, undershoot {printed['undershoot_mv']:.1f} mV",
                  f"{run.place()}, overshoot {printed['overshoot_mv']:.1f} mV")
        traces.append((labels, COLOURS[run.corner], data["time"], data["v(vout)"], step, release))
    note = f"step testbench, {cells_note(PLOTS['step'])}, {array_note(PLOTS['step'])}"
    return draw_step(traces, DOC / "plot_step.png", note)


def plot_loop(runs):
    curves = []
    for name in PLOTS["loop"]:
        run = runs[name]
        load = dict(run.params)["iload"].replace("u", " uA").replace("m", " mA")
        printed = figures((run_folder(name) / "rerun.log").read_text())
        for loop, style in (("fast", "-"), ("outer", "--")):
            data = read_wrdata(run_folder(name) / f"loop_{loop}.txt")
            frequency = data["frequency"]
            crossover, margin = printed[f"fc_{loop}"], printed[f"pm_{loop}_deg"]
            angle = folded_phase(frequency, data[f"p{loop}"], crossover, margin)
            colour = "#1f5fa8" if load.endswith("mA") else "#e67e22"
            curves.append((f"{loop} loop, {load}", colour, style, frequency, data[f"g{loop}"], angle,
                           crossover, margin))
    note = f"loop testbench, {run.place()}, {cells_note(PLOTS['loop'])}, {array_note(PLOTS['loop'])}"
    return draw_loop(curves, DOC / "plot_loop.png", note)


def plot_psrr(runs):
    curves = []
    for name in PLOTS["psrr"]:
        run = runs[name]
        data = read_wrdata(run_folder(name) / "psrr.txt")
        curves.append((run.place(), COLOURS[run.corner], data["frequency"], data["rejection"]))
    note = f"psrr testbench, 5 mA, {cells_note(PLOTS['psrr'])}, {array_note(PLOTS['psrr'])}"
    return draw_psrr(curves, DOC / "plot_psrr.png", note)


def plot_startup(runs):
    traces = []
    colours = {"startup_noload": "#1f5fa8", "startup_full": "#c0392b"}
    for name in PLOTS["startup"]:
        run = runs[name]
        data = read_wrdata(run_folder(name) / "startup.txt")
        vin = run.vdd
        enable = rising_edge(data["time"], data["v(en)"], vin / 2)
        printed = figures((run_folder(name) / "rerun.log").read_text())
        rload = dict(run.params)["rload"]
        load = "no load (rload 1e9)" if rload == "1e9" else f"full load (rload {rload} Ohm)"
        label = f"{load}, {printed['startup_us']:.1f} us to 2 %"
        traces.append((label, colours[name], data["time"], data["v(vout)"], enable))
    note = (f"startup testbench, {runs[PLOTS['startup'][0]].place()}, {cells_note(PLOTS['startup'])}, "
            f"{array_note(PLOTS['startup'])}")
    return draw_startup(traces, DOC / "plot_startup.png", note)


def plot_trim(runs):
    folder = run_folder("trim_tt")
    log = folder / "sweep.log"
    if not log.is_file():
        raise PlotError(f"no data file {shown(log)}")
    if "mismatch" in (folder / "header.spice").read_text():
        raise PlotError("the trim run holds a mismatch sample, not the nominal part")
    try:
        levels = readings(log.read_text(), 32)
    except TrimError as error:
        raise PlotError(f"trim sweep: {error}") from None
    load = TRIM_LOAD.replace("u", " uA")
    label = f"trim sweep, {runs['trim_tt'].corner}, {TRIM_VIN:g} V, {TRIM_TEMP:g} C, {load}"
    note = f"trim testbench sweep deck, no mismatch, {cells_note(['trim_tt'])}"
    return draw_trim(list(range(32)), levels, DOC / "plot_trim.png", label, note)


def plot_cload(runs):
    corners = read_cload(MODEL_CSV)
    note = "Verilog-A model, build/model/cload.csv from make model-records"
    return draw_cload(corners, DOC / "plot_cload.png", note)


DRAW = {"step": plot_step, "loop": plot_loop, "psrr": plot_psrr,
        "startup": plot_startup, "trim": plot_trim, "cload": plot_cload}


def describe(name, runs):
    if name == "cload":
        return f"Verilog-A model, {shown(MODEL_CSV)}"
    parts = [f"{runs[run].bench} at {runs[run].point()} (build/plots/{run})" for run in PLOTS[name]]
    return "; ".join(parts)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)} (default: all)")
    names = parser.parse_args(argv).plots or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")
    started = time.monotonic()
    os.chdir(ROOT)
    WORK.mkdir(parents=True, exist_ok=True)

    # The model's sweep is checked first, so that its absence is reported before the long runs.
    errors = {}
    if "cload" in names and not MODEL_CSV.is_file():
        errors["cload"] = f"{shown(MODEL_CSV)} does not exist; run `make model-records` first"
        print(f"error: {errors['cload']}", file=sys.stderr, flush=True)

    runs = plan()
    needed = sorted({run for name in names for run in PLOTS[name]})
    failed = {}
    if needed:
        print(f"simulating {len(needed)} runs, {WORKERS} at a time", flush=True)
        failed = simulate_all(needed, runs)

    for name in names:
        if name in errors:
            continue
        broken = [run for run in PLOTS[name] if run in failed]
        if broken:
            errors[name] = "run " + ", ".join(f"{run} failed: {failed[run]}" for run in broken)
            continue
        try:
            size = DRAW[name](runs)
        except (PlotError, KeyError, OSError) as error:
            errors[name] = f"{type(error).__name__}: {error}" if isinstance(error, KeyError) else str(error)
            continue
        print(f"doc/plot_{name}.png  {size / 1000:5.1f} kB  from {describe(name, runs)}")

    for name, error in errors.items():
        print(f"doc/plot_{name}.png  NOT MADE: {error}", file=sys.stderr)
    print(f"total {time.monotonic() - started:.0f} s")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
