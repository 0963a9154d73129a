# =============================================================================
# cload_sweep.py            Array capacitance sweep of margin and undershoot
# =============================================================================

import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dinlo import sim_lines, step_deck           # noqa: E402

CONFIG = "signoff/dinlo.toml"
LIMITS = ROOT / "signoff" / "dinlo.limits.toml"
OUTPUT = ROOT / "doc" / "cload.rst"
SOURCES = ["layout", "spice", "benches", "dinlo", "signoff/dinlo.toml", "scripts/cload_sweep.py"]

CORNERS = ("tt", "slow", "fast")
CAPACITANCES = ("0.5n", "1n", "2n", "4n")
LOADS = ("10u", "5m")
EXPECTED = {"loop": ("pm_fast_deg", "pm_outer_deg"), "step": ("undershoot_mv",)}

PM_MIN = 45.0           # deg, the specification's fast and outer margins
UNDERSHOOT_MAX = 100.0  # mV, the specification's undershoot


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def corner_points():
    """Each corner's own supply and temperature, from the locked limits."""
    limits = tomllib.loads(LIMITS.read_text())
    points = {corner["name"]: (corner["vdd"], corner["temp"]) for corner in limits["corner"]}
    missing = [name for name in CORNERS if name not in points]
    if missing:
        raise SystemExit(f"corners missing from {LIMITS.name}: {', '.join(missing)}")
    return {name: points[name] for name in CORNERS}


def command(bench, corner, vdd, temp, capacitance):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner,
             "--at", f"vdd={vdd}", "--at", f"temp={temp}"]
    if bench == "loop":
        words += ["--at", "iload=" + ",".join(LOADS)]
    if bench == "step":
        # the deck's nominal step alone, not the partial steps of the damping rows
        nominal = step_deck.nominal()
        words += ["--at", f"istep={nominal['istep']}", "--at", f"tedge={nominal['tedge']}"]
    words += ["--at", f"cload={capacitance}"]
    return words


def parse(text, bench):
    """Figures of each run of one bench, keyed by its load (or None)."""
    return {point.get("iload"): figures for point, figures in sim_lines.runs(text, bench)}


def sweep():
    points = corner_points()
    results = []
    for corner, (vdd, temp) in points.items():
        for capacitance in CAPACITANCES:
            for bench in ("loop", "step"):
                words = command(bench, corner, vdd, temp, capacitance)
                print(" ".join(words), flush=True)
                done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
                sys.stdout.write(done.stdout)
                runs = parse(done.stdout, bench)
                expected = LOADS if bench == "loop" else (None,)
                for load in expected:
                    figures = sim_lines.checked(runs.get(load), EXPECTED[bench], done)
                    results.append({
                        "bench": bench, "corner": corner, "vdd": vdd, "temp": temp,
                        "cload": capacitance, "load": load, "figures": figures,
                        "command": " ".join(words),
                    })
    return results


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def nanofarads(capacitance):
    return float(capacitance.rstrip("n"))


def spoken(capacitances):
    names = [f"{nanofarads(capacitance):g} nF" for capacitance in capacitances]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def load_text(load):
    return {"10u": "10 uA", "5m": "5 mA"}.get(load, load)


def figure(entry, name, digits=1):
    value = entry["figures"].get(name)
    return "no figure" if value is None else f"{value:.{digits}f}"


def holding_range(results):
    """Swept capacitances around 1 nF where pm_fast holds at every corner and load."""
    holds = {}
    for capacitance in CAPACITANCES:
        margins = [entry["figures"].get("pm_fast_deg") for entry in results
                   if entry["bench"] == "loop" and entry["cload"] == capacitance]
        holds[capacitance] = bool(margins) and all(m is not None and m >= PM_MIN for m in margins)
    start = CAPACITANCES.index("1n")
    if not holds["1n"]:
        return None
    low = high = start
    while low > 0 and holds[CAPACITANCES[low - 1]]:
        low -= 1
    while high < len(CAPACITANCES) - 1 and holds[CAPACITANCES[high + 1]]:
        high += 1
    return CAPACITANCES[low], CAPACITANCES[high]


def worst_margin(results, capacitance):
    entries = [entry for entry in results if entry["bench"] == "loop" and entry["cload"] == capacitance
               and "pm_fast_deg" in entry["figures"]]
    if not entries:
        return None
    return min(entries, key=lambda entry: entry["figures"]["pm_fast_deg"])


def write(results):
    failures = [entry for entry in results if "error" in entry["figures"]]
    span = holding_range(results)
    lines = [
        ".. " + "=" * 76,
        ".. cload.rst               Array capacitance sweep, generated",
        ".. " + "=" * 76,
        "",
        ".. Generated by scripts/cload_sweep.py through `make cload`. Do not edit,",
        ".. rerun the target instead.",
        "",
        "================================",
        "Dinlo array capacitance sweep",
        "================================",
        "",
        "The fast loop of Dinlo takes its light-load margin from the R_Z C_Z zero, so",
        "a larger array capacitance lowers its crossover and its margin at 10 uA.",
        "This sweep moves the array capacitance of the testbench fixture (behind its",
        "1 Ohm grid resistance) over 0.5 nF, 1 nF, 2 nF and 4 nF. The rows of the",
        "specification hold at 1 nF.",
        "",
        "1. Result",
        "=========",
        "",
    ]
    if span is None:
        lines += [
            "The fast-loop margin falls below 45 deg at 1 nF already, so no swept",
            "capacitance range holds it at both loads.",
        ]
    else:
        low, high = span
        lines += [
            "The fast-loop margin holds 45 deg at 10 uA and at 5 mA at tt, slow and",
            "fast, each at its own supply and temperature, from "
            f"{nanofarads(low):g} nF to {nanofarads(high):g} nF",
            "of array capacitance.",
        ]
        if high != CAPACITANCES[-1]:
            beyond = CAPACITANCES[CAPACITANCES.index(high) + 1]
            worst = worst_margin(results, beyond)
            if worst is not None:
                lines += [
                    f"At {nanofarads(beyond):g} nF it falls to "
                    f"{worst['figures']['pm_fast_deg']:.1f} deg ({worst['corner']}, {load_text(worst['load'])}).",
                ]
        if CAPACITANCES.index(low) > 0:
            below = CAPACITANCES[CAPACITANCES.index(low) - 1]
            worst = worst_margin(results, below)
            if worst is not None:
                lines += [
                    f"At {nanofarads(below):g} nF it falls to "
                    f"{worst['figures']['pm_fast_deg']:.1f} deg ({worst['corner']}, {load_text(worst['load'])}).",
                ]
    steps = {capacitance: [entry["figures"].get("undershoot_mv") for entry in results
                           if entry["bench"] == "step" and entry["cload"] == capacitance]
             for capacitance in CAPACITANCES}
    within = [capacitance for capacitance, values in steps.items()
              if values and all(value is not None and value <= UNDERSHOOT_MAX for value in values)]
    if within:
        lines += [
            "",
            "The undershoot stays within 100 mV at " + spoken(within) + ".",
        ]
    else:
        lines += ["", "The undershoot exceeds 100 mV at every swept capacitance."]
    lines += [
        "",
        "Each corner was run at its own supply and temperature only, not at the",
        "crossings of 2.7 V and 3.6 V with -40 C and 105 C that the rows hold at",
        "1 nF. Some of the crossings give lower margins than the corners' own",
        "points, so the range above is an upper bound.",
    ]
    if failures:
        lines += ["", f"{len(failures)} of {len(results)} runs gave no figure, as listed in section 4."]
    lines += [
        "",
        "2. Runs",
        "=======",
        "",
        "Every figure comes from ``dinlo_core`` extracted from its layout and the",
        "other blocks as netlists with estimated wire loads, through `signoff sim`",
        "on the ``loop`` and ``step`` testbenches, from the core layout, netlists,",
        f"testbenches and configuration of commit {sim_lines.revision(ROOT, SOURCES)}.",
        "Each corner is run at its own supply and temperature only, and the",
        "capacitance is set with ``--at cload=...``. The commands were the following.",
        "",
        ".. code-block:: text",
        "",
    ]
    seen = []
    for entry in results:
        if entry["command"] not in seen:
            seen.append(entry["command"])
            lines.append("   " + entry["command"])
    lines += [
        "",
        "3. Figures",
        "==========",
        "",
        "The following table gives the fast-loop and outer-loop margins (``loop``)",
        "and the undershoot of the 10 uA to 5 mA step (``step``) at each point.",
        "Figures that miss the specification's 45 deg or 100 mV are marked with an",
        "asterisk.",
        "",
    ]
    header = ["Corner", "VIN (V)", "Temp (C)", "C_array (nF)",
              "PM fast 10 uA", "PM fast 5 mA", "PM outer 10 uA", "PM outer 5 mA", "Undershoot (mV)"]
    rows = []
    for corner in CORNERS:
        for capacitance in CAPACITANCES:
            chosen = [entry for entry in results if entry["corner"] == corner and entry["cload"] == capacitance]
            if not chosen:
                continue
            cells = [corner, f"{chosen[0]['vdd']:g}", f"{chosen[0]['temp']:g}", f"{nanofarads(capacitance):g}"]
            for name in ("pm_fast_deg", "pm_outer_deg"):
                for load in LOADS:
                    entry = next((e for e in chosen if e["bench"] == "loop" and e["load"] == load), None)
                    text = "no figure" if entry is None else figure(entry, name)
                    if text != "no figure" and float(text) < PM_MIN:
                        text += " *"
                    cells.append(text)
            entry = next((e for e in chosen if e["bench"] == "step"), None)
            text = "no figure" if entry is None else figure(entry, "undershoot_mv")
            if text != "no figure" and float(text) > UNDERSHOOT_MAX:
                text += " *"
            cells.append(text)
            rows.append(cells)
    lines += sim_lines.table(header, rows)
    lines += [
        "",
        "4. Failed runs",
        "==============",
        "",
    ]
    lines += sim_lines.failed_runs(failures, ["Testbench", "Corner", "C_array (nF)", "Load", "Message"], lambda entry: [
        entry["bench"], entry["corner"], f"{nanofarads(entry['cload']):g}", entry["load"] or "",
        entry["figures"]["error"][:100]])
    OUTPUT.write_text("\n".join(lines) + "\n")
    return failures


def main():
    return sim_lines.reported(write(sweep()), OUTPUT, ROOT)


if __name__ == "__main__":
    sys.exit(main())
