#!/usr/bin/env python3
# =============================================================================
# model_records.py          Model sweeps too long for CI, into doc/model.rst
# =============================================================================

import csv
import math
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

import numpy as np



ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dinlo import model_bench as bench            # noqa: E402
from dinlo import model_fit as fit                # noqa: E402
from dinlo import sim_lines, step_deck            # noqa: E402

CONFIG = "signoff/dinlo.toml"
LIMITS = ROOT / "signoff" / "dinlo.limits.toml"
OUTPUT = ROOT / "doc" / "model.rst"
RECORDS = ROOT / "build" / "model"

CORNERS = ("tt", "slow", "fast")
CAPACITANCES = (0.25, 0.5, 1, 2, 4, 8)      # nF
EDGES = (1, 3, 10, 30, 100)                 # ns
TRIM_TEMPS = (-40, 27, 105)                 # C, at tt
TRIM_LOAD = "10u"
SETTLE_MV = 10.0                            # mV, the specification's settle limit

LINE = re.compile(r"^(?P<bench>model|model_fit) (?P<corner>\w+)(?P<point>(?: \w+=\S+)*): (?P<body>.*)$")
FOLDER = re.compile(r"runs in (\S+)")


# -----------------------------------------------------------------------------
# Fits through signoff
# -----------------------------------------------------------------------------

def corner_points():
    limits = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: (corner["vdd"], corner["temp"]) for corner in limits["corner"]}


def signoff_run(name, corner, temp=None):
    """One bench at one corner; returns its command, figures (or None), card path and error."""
    words = ["signoff", "sim", CONFIG, name, "--corner", corner]
    if temp is not None:
        words += ["--at", f"temp={temp}"]
    command = " ".join(words)
    print(command, flush=True)
    start = time.monotonic()
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    print(f"    {time.monotonic() - start:.0f} s", flush=True)
    figures, error = None, None
    for line in done.stdout.splitlines():
        match = LINE.match(line.strip())
        if match and match["bench"] == name:
            # signoff shortens a long list of figures, and the fit's card holds them all
            body = re.sub(r" and \d+ more$", "", match["body"].strip())
            try:
                figures = {key: float(value) for key, value in (item.split("=", 1) for item in body.split(", "))}
            except ValueError:
                error = match["body"].strip()
    if figures is None and error is None:
        tail = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        error = f"no result line (exit {done.returncode}): {tail[0]}"

    card = None
    found = FOLDER.search(done.stdout)
    if figures is not None and found:
        cards = sorted((ROOT / found[1] / name).glob("*/dinlo_params.spice"))
        if len(cards) == 1:
            RECORDS.mkdir(parents=True, exist_ok=True)
            card = RECORDS / f"dinlo_{corner}_{temp if temp is not None else 'nominal'}.spice"
            card.write_text(cards[0].read_text())
            fitted = cards[0].parent / "fit.txt"
            if fitted.is_file():
                card.with_suffix(".fit.txt").write_text(fitted.read_text())
        else:
            error, figures = f"{len(cards)} parameter cards in {found[1]}", None
    return {"command": command, "figures": figures, "card": card, "error": error}


def transistor_cload():
    """Undershoot of the step testbench against array capacitance from doc/cload.rst, where it is given."""
    path = ROOT / "doc" / "cload.rst"
    found = {}
    if not path.is_file():
        return found
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 9 and words[0] in CORNERS:
            try:
                found[words[0], float(words[3])] = float(words[-2] if words[-1] == "*" else words[-1])
            except ValueError:
                continue
    return found


def parameters(card):
    text = card.read_text()
    return {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", text)}


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

def options():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return [f".option {config['spice']['options']}"]


def model_step(runner, osdi, card, vdd, name, cload=None, edge=None):
    text = bench.step_deck(vdd, options() + bench.wrapper(card), [f"pre_osdi {osdi}"])
    step_deck.nominal()    # fails unless the deck still takes cload and tedge
    # The deck's own array and edge time are parameters (cload, tedge); a later
    # .param line, ahead of the control block, sets them for this run.
    extra = ([f".param cload={cload:g}n"] if cload is not None else []) + \
            ([f".param tedge={edge:g}n"] if edge is not None else [])
    text = text.replace(".control\n", "".join(f"{line}\n" for line in extra) + ".control\n", 1)
    try:
        log = runner.run(name, text)
        found = runner.values(name, log, ["undershoot_mv", "settle_mv"])
        return found["undershoot_mv"], found["settle_mv"], None
    except bench.BenchError as error:
        return None, None, str(error)


def trim_deck(osdi, card, vdd):
    lines = ["dinlo model trim transfer", f'.include "{bench.FIXTURE}"', *options(), *bench.wrapper(card),
             f"vsup  SUP  0    {vdd}", "rsup  SUP  VIN  0.2", "vref  REFS 0    0.6",
             f"ven   ENS  0    pwl(0 0 1u 0 1.01u {vdd})"]
    for code in range(fit.CODES):
        pins = " ".join(f"T{bit}_{code}" for bit in range(4, -1, -1))
        lines += [f"rref{code} REFS R{code} 10k", f"ren{code} ENS E{code} 1k",
                  f"xtrim{code} VIN 0 {pins} trim_pins code={code}",
                  f"xdut{code} VIN 0 O{code} O{code} R{code} E{code} {pins} dinlo",
                  f"xarr{code} O{code} A{code} 0 array_grid", f"iload{code} A{code} 0 {TRIM_LOAD}"]
    lines += [".control", f"pre_osdi {osdi}", "set num_threads=1", "tran 50n 60u 0 50n"]
    lines += [f"meas tran vout_{code} avg v(O{code}) from=55u to=60u" for code in range(fit.CODES)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def trim_transfer(runner, osdi, card, vdd, name):
    try:
        log = runner.run(name, trim_deck(osdi, card, vdd))
        found = runner.values(name, log, [f"vout_{code}" for code in range(fit.CODES)])
        return [found[f"vout_{code}"] for code in range(fit.CODES)], None
    except bench.BenchError as error:
        return None, str(error)


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

RULE = ".. " + "=" * 76


def heading(text, mark):
    return [text, mark * len(text), ""]


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule, ""]


def number(value, digits=1):
    return "failed" if value is None else f"{value:.{digits}f}"


def engineering(value):
    if value == 0:
        return "0"
    exponent = int(math.floor(math.log10(abs(value)) / 3) * 3)
    prefix = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M"}.get(exponent)
    if prefix is None:
        return f"{value:.4g}"
    return f"{value / 10 ** exponent:.4g}{prefix}"


def declared():
    """Parameters of dinlo.va in file order: name, unit, block run and description."""
    rows = []
    for name, unit, note in re.findall(r"(?m)^parameter real (\w+)\s*=\s*\S+;\s*//\s*(\S+)\s+(.*)$", bench.MODEL.read_text()):
        run, _, about = note.partition(",")
        rows.append((name, unit, run.strip(), about.strip()))
    return rows


def revision():
    paths = ["model", "dinlo", "spice", "benches", "signoff/dinlo.toml", "scripts/model_records.py"]
    return sim_lines.revision(ROOT, paths)


STRUCTURE = """\
The model ``dinlo_va`` (model/dinlo.va) is a continuous-time Verilog-A
description of the whole regulator for OpenVAF. It has the ports of the top
cell ``dinlo`` in the same order, so every testbench that instantiates
``dinlo`` can run on it through a wrapper subcircuit. Each parameter is set by
a fit to block runs of the transistors at the corner that is modelled, and the
command testbench ``model`` repeats that fit at tt, slow and fast and compares
the model's undershoot with that of the transistors.

The model keeps the nodes of the circuit in which the undershoot and the
release are decided. They are VCTRL, VG, the copy gate GB, X, Y, Z, the
droop nodes ND, QH, QF, VBH, N1, PD and SD, and the FVF bias line IBN_FVF.
Every transistor that carries signal current is one device law of the form::

    I = k (F(u_f)^2 - F(u_r)^2) (1 + lam |V_DS|) / (1 + theta 2 s F(u_f))

with F the softplus function, u_f = (V_GS - vt + sigma V_DS) / 2s and
u_r = u_f - n V_DS / 2s. This is the EKV charge law with DIBL (sigma), output
conductance (lam) and mobility reduction (theta). It holds from weak to strong
inversion and through triode, which the droop copy and M_Z need. Every mirror
output is I0 (1 + lam V) tanh(V / knee) against its compliance voltage.

The parts of the regulator appear as follows.

* The FVF fast loop: M1 from VSENSE into X, the I_B sink at X, M2 from Y into
  X with its gate at VB2, the I_UP source into Y, the capacitances of X and Y
  (C_Y rises with the V_SG of the pass device), the pass device as its own
  fitted I(V_SG, V_DS), and C_Z from Y to Z with R_Z and M_Z from Z to VIN.
* The level shifter: the I_LS source into VCTRL, M_LS as the M1 law scaled by
  its width, the I_LS sink out of VG, C_VG from VG to VCTRL and the gate
  capacitances of M1 to VSENSE and X. With VSENSE at VCTRL, M1 then carries
  the M_LS current times the width ratio of 20.
* The error amplifier: a transconductance with an input offset, limited by
  tanh to its largest output currents out and in, which set its slew on
  C_CTRL, and an output conductance. It compares VREF with the divider tap.
* The droop pull-down: the droop copy of M1 with its gate on GB (the RC from
  VG, with the copy's gate capacitances) into the ND diode, mirrored 3x as
  the sink at QH, and C_D from VSENSE, which feeds the droop slope into ND.
  At QH the diode MCD and MSH share the sink, and the gate of MSH is QF,
  which follows QH through R_F and C_F, so MSH holds its resting current
  through a droop. The common-gate MCG passes what MSH gives beyond the sink
  into PD. Its gate is VBH, set by the replica pair MR1 and MR2 over the VBH
  sink and held by C_BH. The PD diode MD, with R_D in its source, mirrors
  into the pull-down of Y. The threshold and current limit of the path
  follow from these laws and are given below.
* The FVF bias line: the gate line of I_B and the VBH sink, as its deviation
  from rest with the conductance of its diode, its capacitance and the
  capacitance from X. Both sinks follow it as exp(tanh(ibn_gain V)), so a
  droop, which pulls X down, lowers them and the recovery raises them for
  some hundred nanoseconds.
* The release clamp and pull-up: the X diode, the clamp from VOUT to VSS on
  the X gate, and a pull-up of Y at the netlist's width ratio of the diode.
* The divider and trim: each TRIM pin is read as 0.5 (1 + tanh((V - VIN/2) /
  0.1 V)), so the code is a smooth sum of the bits, and VOUT over the tap is
  the quadratic div_g0 + div_g1 code + div_g2 code^2 fitted to the tap
  ratios of all 32 codes. The string is a resistor from VOUT to VSS.
* Enable: EN is read as the TRIM pins are. Every bias current is scaled by it,
  and while EN is low Y is pulled to VIN and VCTRL to VSS.

The model uses no cross, timer, transition, idtmod or absdelay, because
OpenVAF compiles them but computes them wrongly."""

FIT = """\
The command testbench ``model`` (dinlo/model_bench.py) makes its block runs
through the kit models and the netlist that signoff gives it, on the
extracted dinlo_core and the schematic bias, EA and divider. The Y admittance
is taken at rest and at five V_SG of the pass device. Every other node that
holds charge is driven in turn with a test current while VOUT, VSENSE and Y
are held, and the inverse of the matrix of their responses splits each
node's capacitance from its couplings and from its conductances, which at ND
and QH are as large as the capacitive part. A coupling is read as the charge
that the swinging node puts on the quiet one, because the kit's
transcapacitances are not reciprocal.

M2 is swept from the resting X. MCG, MR2 and MD have their bulk off their
source and are swept where they sit, so that their laws take the bulk
effect along their own path: MCG with its gate at the resting VBH, MR2
under MR1, and MD over R_D in the core at rest (the branch run). The droop
laws are integrated on the transistors' own VSENSE, GB and bias line
waveforms to fit C_QH and C_PD. The fits are in dinlo/model_fit.py."""

RUNS = [
    ("core_op", "bias and core, VCTRL at 1.2 V, 10 uA then 5 mA", "operating point, VB2"),
    ("devices", "I(V_GS, V_DS) of each device group, own extracted lines", "every device law but MD"),
    ("branch", "PD swept over MD and R_D in the core at rest, Y held", "MD law, R_D"),
    ("sinks", "each mirror output against its compliance", "I_B, I_UP, I_LS, VBH sink"),
    ("core_ac", "admittances of the nodes, VOUT and Y held", "capacitances, R_Z, C_Y(V_SG), bias line"),
    ("droop", "VSENSE falls 100 mV in 20 ns, Y held", "C_QH and C_PD"),
    ("ea", "EA from the bias, output held at 1.2 V", "gm, currents, offset, gout, C_CTRL"),
    ("divider", "tap at every code, VOUT held at 1.2 V", "div_g0 to div_g2, string"),
    ("netlist", "width ratios of the extracted core", "ls_ratio, pu_ratio"),
]

USE = """\
``make model`` compiles the model to build/model/dinlo.osdi. A deck loads it
in its control block with ``pre_osdi build/model/dinlo.osdi``, which works
beside the kit's own OSDI models that signoff's start-up file loads, or with an
``osdi`` line in a .spiceinit. A wrapper with the ports of ``dinlo`` lets a
testbench use the model unchanged:

::

    .model dinlo_fit dinlo_va pass_k=1.086e-04 pass_vt=0.5756 ...
    .subckt dinlo VIN VSS VOUT VSENSE VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
    nva VIN VSS VOUT VSENSE VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 dinlo_fit
    .ends dinlo

The defaults in model/dinlo.va are the fit at tt given in section 2, so a
bare ``.model dinlo_fit dinlo_va`` gives the tt model. The testbench ``model``
writes the card of its own corner as dinlo_params.spice in its run folder,
and ``make model-records`` keeps the cards that it used in build/model. The
parameters hold at the corner, supply and temperature of their fit only,
because the model has no temperature or process terms of its own."""

LEAVES_OUT = """\
The model leaves the following out.

* Temperature and process. Each corner has its own parameter card.
* Noise and mismatch. The devices are noiseless and the I_LS pair, the EA
  offset and the divider have no random part, so the model gives the
  untrimmed spread of none of them.
* The bias block. Its currents are constants scaled by EN, with no start-up
  time. Of the bias lines only IBN_FVF moves, and IBP_FVF, IBN_SH and the
  cascode biases are held.
* The gate capacitance of the pass device to VOUT, the divider tap pole and
  the wiring capacitance of VOUT.
* The dependence of the capacitances of X, VG, GB and the droop nodes on
  their bias point. Only C_Y follows V_SG.
* Bulk effect as such. M2 keeps its law from the resting X, and MCG, MR2
  and MD keep theirs along the path on which they were swept.
* The Y pull-up mirror is the X diode law times its width ratio, with no PU
  node of its own.
* Supply rejection and the output range of the EA. VCTRL is not limited.

On the load step the model's first droop and the ring after it follow the
transistors to within the figures of section 4 (undershoot and
``ring_decay``); the tail after the first microsecond was not compared.
Figures taken from the tail (settle, release overshoot) should therefore be
read from the transistors."""


def write(results, commands, points):
    tt = parameters(results["bench"]["tt"]["card"]) if results["bench"]["tt"]["card"] else {}
    lines = [RULE, ".. model.rst                Verilog-A model of the regulator", RULE, "",
             ".. Generated by scripts/model_records.py through make model-records. Edit the script,",
             ".. not this file.", ""]
    lines += ["=" * 21, "Dinlo Verilog-A model", "=" * 21, ""]
    lines += heading("1. Structure", "=") + STRUCTURE.split("\n") + [""]

    lines += heading("2. Parameters", "=") + FIT.split("\n") + [""]
    lines += ["The runs and the parameters that each sets are the following.", ""]
    lines += table(["Run", "Circuit", "Sets"], RUNS)
    rows = declared()
    laws = [row for row in rows if row[0].endswith("_k")]
    lines += ["Each device law is fitted on the relative error of its sweep above 10 nA. The",
              "following table gives the laws at tt, with their rms fit error.", ""]
    errors = law_errors(results["bench"]["tt"]["card"])
    header = ["Device", "k (A)", "vt (V)", "s (V)", "n", "lam (1/V)", "theta (1/V)", "sigma", "rms"]
    device_rows = []
    for name, unit, run, about in laws:
        prefix = name[:-2]
        values = [tt.get(f"{prefix}_{key}") for key in fit.LAW]
        cells = ["missing" if value is None else f"{value:.4g}" for value in values]
        device_rows.append([f"{prefix} ({about})", *cells, errors.get(prefix, "missing")])
    lines += table(header, device_rows)
    lines += ["The other parameters at tt are the following.", ""]
    other = []
    for name, unit, run, about in rows:
        if any(name.startswith(f"{law[0][:-2]}_") for law in laws):
            continue
        value = tt.get(name)
        other.append([f"``{name}``", unit, run, about or "", "missing" if value is None else engineering(value)])
    lines += table(["Name", "Unit", "Block run", "Holds", "Value at tt"], other)

    derived = derived_figures(results["bench"]["tt"]["card"])
    if derived:
        lines += ["The fitted model gives the following figures at its resting point at tt",
                  "(model, fitted on the extracted core at tt).", ""]
        lines += table(["Figure", "Value"], [
            ["M1 current", f"{derived['i1_a'] * 1e6:.1f} uA"],
            ["M1 transconductance", f"{derived['gm1_s'] * 1e3:.3f} mS"],
            ["droop at which the pull-down reaches 10 uA", f"{derived['droop_threshold_v'] * 1e3:.1f} mV"],
            ["pull-down of Y at 200 mV of droop (its limit)", f"{derived['droop_limit_a'] * 1e6:.0f} uA"],
            ["EA slew up and down on C_CTRL", f"{derived['slew_up_v_per_s'] / 1e6:.2f} and "
                                              f"{derived['slew_down_v_per_s'] / 1e6:.2f} V/us"],
        ])

    lines += heading("3. Use", "=") + USE.split("\n") + [""]

    lines += heading("4. Agreement with the transistors", "=")
    lines += ["The locked row ``model_match`` holds ``model_error_pct`` at most 20 % at tt,",
              "slow and fast. The following table gives the figures of the testbench",
              "``model`` at each corner's own supply and temperature. The transistor",
              "figures are benches/step.sp on the extracted core, the model figures the",
              "same deck on the model fitted at that corner. The decay is ``ring_decay``",
              "of dinlo/ring.py on each run's record of VOUT, and it reads 0 where the",
              "ring after the first dip has no pair of swings to compare.", ""]
    rows = []
    for corner in CORNERS:
        run = results["bench"][corner]
        figures = run["figures"] or {}
        vdd, temp = points[corner]
        rows.append([corner, f"{vdd:g} V, {temp:g} C", number(figures.get("model_undershoot_mv")),
                     number(figures.get("undershoot_mv")), number(figures.get("model_error_pct")),
                     number(figures.get("model_ring_decay"), 2), number(figures.get("ring_decay"), 2),
                     "met" if figures.get("model_error_pct", math.inf) <= 20 else (run["error"] or "missed")])
    lines += table(["Corner", "Point", "Model (mV)", "Transistors (mV)", "Error (%)", "Decay, model",
                    "Decay, transistors", "Status"], rows)

    lines += heading("5. Records", "=")
    lines += ["The following sweeps run on the model alone, each corner on its own card",
              "(model, fitted on the extracted core), with benches/step.sp as the",
              "testbench. Their data are in build/model/cload.csv, edge.csv and trim.csv.",
              "A run that failed is marked as such.", ""]
    lines += heading("5.1 Undershoot against array capacitance", "-")
    lines += ["The array capacitance behind the 1 Ohm grid resistance was swept with the",
              "10 ns edge of the load step. Undershoot is in mV. The rows marked",
              "transistors are the ``step`` figures of doc/cload.rst (extracted core,",
              "each corner at its own point) where that sweep has the capacitance.",
              "doc/cload.rst names the core that it ran on, which can be older than the",
              "core of the model's fit.", ""]
    measured = transistor_cload()
    cload_rows = []
    for corner in CORNERS:
        cload_rows.append([f"{corner}, model", *[number(results["cload"][corner, value]) for value in CAPACITANCES]])
        if any((corner, float(value)) in measured for value in CAPACITANCES):
            cload_rows.append([f"{corner}, transistors",
                               *[f"{measured[corner, float(value)]:.1f}" if (corner, float(value)) in measured else ""
                                 for value in CAPACITANCES]])
    lines += table(["Corner", *[f"{value:g} nF" for value in CAPACITANCES]], cload_rows)
    restless = [(corner, value, settle) for (corner, value), settle in results["cload_settle"].items()
                if settle is not None and settle > SETTLE_MV]
    if restless:
        where = ", ".join(f"{corner} at {value:g} nF ({settle:.0f} mV)" for corner, value, settle in restless)
        lines += textwrap.wrap(f"The model's error from 1 us after the step on (``settle_mv``) exceeds "
                               f"{SETTLE_MV:g} mV at {where}. There its droop path stays in a limit cycle "
                               "through the 10 us of full load, so those undershoots describe the model "
                               "rather than the regulator.", 78) + [""]
    lines += heading("5.2 Undershoot against load-step edge", "-")
    lines += ["The edge of both load steps was swept with the 1 nF array. Undershoot is in",
              "mV.", ""]
    lines += table(["Corner", *[f"{value:g} ns" for value in EDGES]],
                   [[corner, *[number(results["edge"][corner, value]) for value in EDGES]] for corner in CORNERS])
    lines += heading("5.3 Trim transfer", "-")
    lines += [f"VOUT at each code was read at tt and 3.3 V with {TRIM_LOAD[:-1]} uA of load, each",
              "temperature on its own card. VOUT is in V.", ""]
    read = [levels for levels in results["trim"].values() if levels is not None]
    if read:
        steps = np.diff(np.array(read), axis=1) * 1e3
        lines += textwrap.wrap(f"The steps lie between {steps.min():.3f} mV and {steps.max():.3f} mV at every "
                               "code and temperature that was read, and code 16 reads "
                               + ", ".join(f"{results['trim'][temp][16]:.4f} V at {temp} C" for temp in TRIM_TEMPS
                                           if results["trim"][temp] is not None) + ".", 78) + [""]
    trim_rows = []
    for code in range(fit.CODES):
        trim_rows.append([code, *["failed" if results["trim"][temp] is None else f"{results['trim'][temp][code]:.4f}"
                                  for temp in TRIM_TEMPS]])
    lines += table(["Code", *[f"{temp} C" for temp in TRIM_TEMPS]], trim_rows)
    failures = results["failures"]
    if failures:
        lines += ["The following runs failed.", ""] + [f"* {failure}" for failure in failures] + [""]

    lines += heading("6. Limitations", "=") + LEAVES_OUT.split("\n") + [""]
    lines += heading("7. Runs", "=")
    lines += textwrap.wrap(f"The records were made from the files of commit {revision()} by the following "
                           "commands, then the model runs of section 5 in build/model/runs.", 78) + ["", "::", ""]
    lines += [f"    {command}" for command in commands] + [""]
    OUTPUT.write_text("\n".join(lines))


def law_errors(card):
    if card is None:
        return {}
    fitted = card.with_suffix(".fit.txt")
    if not fitted.is_file():
        return {}
    return {name: f"{float(value) * 100:.1f} %" for name, value in
            re.findall(r"(?m)^law (\w+)\s+rms (\S+)", fitted.read_text())}


def derived_figures(card):
    if card is None:
        return {}
    fitted = card.with_suffix(".fit.txt")
    if not fitted.is_file():
        return {}
    names = ("i1_a", "gm1_s", "droop_threshold_v", "droop_limit_a", "slew_up_v_per_s", "slew_down_v_per_s")
    found = dict(re.findall(rf"(?m)^({'|'.join(names)})\s+(\S+)", fitted.read_text()))
    return {name: float(found[name]) for name in names} if len(found) == len(names) else {}


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    points = corner_points()
    results = {"bench": {}, "cload": {}, "cload_settle": {}, "edge": {}, "trim": {}, "failures": []}
    commands = []
    fits = {}
    for corner in CORNERS:
        run = signoff_run("model", corner)
        commands.append(run["command"])
        results["bench"][corner] = run
        if run["error"]:
            results["failures"].append(f"{run['command']}: {run['error']}")
        fits[corner, points[corner][1]] = run["card"]
    for temp in TRIM_TEMPS:
        if ("tt", temp) in fits:
            continue
        run = signoff_run("model_fit", "tt", temp)
        commands.append(run["command"])
        if run["error"]:
            results["failures"].append(f"{run['command']}: {run['error']}")
        fits["tt", temp] = run["card"]

    folder = RECORDS / "runs"
    folder.mkdir(parents=True, exist_ok=True)
    osdi = bench.compile_model(RECORDS)
    for corner in CORNERS:
        vdd, temp = points[corner]
        card = fits[corner, temp]
        runner = bench.Runner(folder, None, None, vdd)
        for value in CAPACITANCES:
            name = f"cload_{corner}_{value:g}n"
            figure, settle, error = ((None, None, "no parameter card") if card is None
                                     else model_step(runner, osdi, card, vdd, name, cload=value))
            results["cload"][corner, value] = figure
            results["cload_settle"][corner, value] = settle
            if error:
                results["failures"].append(f"{name}: {error}")
        for value in EDGES:
            name = f"edge_{corner}_{value:g}ns"
            figure, _, error = ((None, None, "no parameter card") if card is None
                                else model_step(runner, osdi, card, vdd, name, edge=value))
            results["edge"][corner, value] = figure
            if error:
                results["failures"].append(f"{name}: {error}")
    for temp in TRIM_TEMPS:
        card = fits["tt", temp]
        name = f"trim_tt_{temp}C"
        runner = bench.Runner(folder, None, None, 3.3)
        levels, error = (None, "no parameter card") if card is None else trim_transfer(runner, osdi, card, 3.3, name)
        results["trim"][temp] = levels
        if error:
            results["failures"].append(f"{name}: {error}")

    with open(RECORDS / "cload.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["corner", "cload_nf", "undershoot_mv"])
        for (corner, value), figure in results["cload"].items():
            out.writerow([corner, f"{value:g}", "failed" if figure is None else f"{figure:.4f}"])
    with open(RECORDS / "edge.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["corner", "edge_ns", "undershoot_mv"])
        for (corner, value), figure in results["edge"].items():
            out.writerow([corner, f"{value:g}", "failed" if figure is None else f"{figure:.4f}"])
    with open(RECORDS / "trim.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["corner", "temp_c", "code", "vout_v"])
        for temp in TRIM_TEMPS:
            for code in range(fit.CODES):
                levels = results["trim"][temp]
                out.writerow(["tt", temp, code, "failed" if levels is None else f"{levels[code]:.6f}"])

    write(results, commands, points)
    for failure in results["failures"]:
        print(f"failed: {failure}", file=sys.stderr)
    print(f"wrote {OUTPUT.relative_to(ROOT)} and {RECORDS.relative_to(ROOT)}/{{cload,edge,trim}}.csv")
    return 1 if results["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
