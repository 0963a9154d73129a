#!/usr/bin/env python3
# =============================================================================
# datasheet_table.py        Electrical characteristics table from the runs
# =============================================================================
"""Writes doc/datasheet_table.rst from the last signoff runs.

Minimum and maximum come from every run of the last `signoff run
signoff/dinlo.toml` (build/signoff/dinlo/spec). Typical values come from the
runs at tt, 3.3 V, 27 C that `make datasheet` makes with `signoff sim`
(build/signoff/dinlo.sim.BENCH/spec). A figure missing from any run stops the
script, so the table never holds a gap.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dinlo import step_deck  # noqa: E402
from dinlo.spice_log import figures  # noqa: E402

FULL = Path("build/signoff/dinlo/spec")
TYPICAL = Path("build/signoff")
OUTPUT = Path("doc/datasheet_table.rst")

# -----------------------------------------------------------------------------
# Table rows
# -----------------------------------------------------------------------------

# parameter, conditions, bench, figure, run-folder filter, unit, format
ROWS = [
    ("Output voltage error, untrimmed", "code 16, nominal devices, 10 uA and 5 mA", "dc", "vout_dev_mv", "", "mV", "{:.1f}"),
    ("Output voltage error, trimmed", "code from 27 C, held over VIN, temperature and load, 10 samples a corner",
     "trim", "vout_trim_dev_mv", "", "mV", "{:.1f}"),
    ("Untrimmed output error, one sample", "27 C, 3.3 V, 10 uA, code 16, 10 samples a corner",
     "trim", "vout_untrimmed_mv", "", "mV", "{:.1f}"),
    ("Load regulation", "10 uA to 5 mA", "dc", "load_reg_mv", "", "mV", "{:.3f}"),
    ("Quiescent current", "no load, EN high, tt only", "iq", "iq_ua", "", "uA", "{:.1f}"),
    ("Shutdown current", "EN low for 22 us, tt only", "iq", "ioff_na", "", "nA", "{:.1f}"),
    ("Undershoot", "10 uA to 5 mA in 10 ns", "step", "undershoot_mv", "", "mV", "{:.1f}"),
    ("Settle error", "from 1 us after the step", "step", "settle_mv", "", "mV", "{:.1f}"),
    ("Ring decay", "per half cycle after the first dip of the step", "step", "ring_decay", "", "-", "{:.2f}"),
    ("Late ring", "largest fall of VOUT 0.5 us to 1 us after the step", "step", "ring_late_mv", "", "mV",
     "{:.2f}"),
    ("Release overshoot", "5 mA to 10 uA in 10 ns", "step", "overshoot_mv", "", "mV", "{:.1f}"),
    ("Release settle error", "from 1 us after the release", "step", "release_settle_mv", "", "mV", "{:.1f}"),
    ("Fast-loop phase margin", "10 uA", "loop", "pm_fast_deg", "iload_10u", "deg", "{:.1f}"),
    ("Fast-loop phase margin", "5 mA", "loop", "pm_fast_deg", "iload_5m", "deg", "{:.1f}"),
    ("Fast-loop crossover", "10 uA", "loop", "fc_fast_mhz", "iload_10u", "MHz", "{:.2f}"),
    ("Fast-loop crossover", "5 mA", "loop", "fc_fast_mhz", "iload_5m", "MHz", "{:.2f}"),
    ("Outer-loop phase margin", "10 uA and 5 mA", "loop", "pm_outer_deg", "", "deg", "{:.1f}"),
    ("Outer-loop crossover", "10 uA and 5 mA", "loop", "fc_outer_khz", "", "kHz", "{:.0f}"),
    ("Supply rejection", "10 kHz, 5 mA", "psrr", "psrr_10k_db", "", "dB", "{:.1f}"),
    ("Supply rejection", "1 MHz, 5 mA", "psrr", "psrr_1m_db", "", "dB", "{:.1f}"),
    ("Start-up time to 2 %", "from EN, no load", "startup", "startup_us", "rload_1000000000", "us", "{:.1f}"),
    ("Start-up time to 2 %", "from EN, 240 Ohm", "startup", "startup_us", "rload_240", "us", "{:.1f}"),
    ("Peak VOUT at start-up", "no load and 240 Ohm", "startup", "peak_v", "", "V", "{:.3f}"),
    ("VOUT error after a VIN ramp", "100 us ramp, EN tied to VIN, 20 us after", "ramp", "ramp_vout_dev_mv", "", "mV",
     "{:.2f}"),
]


# -----------------------------------------------------------------------------
# Reading the runs
# -----------------------------------------------------------------------------

# Runs at a partial step or another array capacitance are the damping rows'
# own points, so a row takes them only where its filter names them.
NOMINAL = step_deck.nominal()


def swept(name):
    """The parameters of a run folder's name that lie off the nominal step."""
    names = "|".join(NOMINAL)
    return [f"{key}_{value}" for key, value in re.findall(rf"({names})_([^_]+)", name) if NOMINAL[key] != value]


def run_logs(folder, bench, where):
    logs = []
    for run in sorted((folder / bench).glob("*/")):
        if where and where not in run.name:
            continue
        if any(off not in where for off in swept(run.name)):
            continue
        for name in ("run.log", "command.log"):
            if (run / name).is_file():
                logs.append(run / name)
                break
        else:
            raise SystemExit(f"{run}: no log")
    if not logs:
        raise SystemExit(f"{folder / bench}: no run matches '{where}'")
    return logs


def values(logs, figure):
    result = []
    for log in logs:
        # A bench's post command (the ring figures of step) prints into post.log.
        texts = [path.read_text(errors="replace") for path in (log, log.parent / "post.log") if path.is_file()]
        found = figures("\n".join(texts))
        if figure not in found:
            raise SystemExit(f"{log}: {figure} not printed")
        result.append(found[figure])
    return result


def typical(bench, figure, where):
    folder = TYPICAL / f"dinlo.sim.{bench}" / "spec"
    logs = [log for log in run_logs(folder, bench, where)
            if "tt" in log.parent.name and "temp_27" in log.parent.name and "vdd_3.3" in log.parent.name]
    if not logs:
        raise SystemExit(f"{folder}: no run at tt, 27 C, 3.3 V for {figure}")
    return values(logs, figure)


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def main():
    lines = [
        ".. Generated by scripts/datasheet_table.py through `make datasheet`.",
        ".. Rerun the target rather than editing this file.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 26 34 8 8 8 6",
        "",
        "   * - Parameter",
        "     - Conditions",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
    ]
    for parameter, conditions, bench, figure, where, unit, style in ROWS:
        spread = values(run_logs(FULL, bench, where), figure)
        if bench == "trim":
            middle = "-"
        else:
            middle = ", ".join(style.format(value) for value in typical(bench, figure, where))
        lines += [
            f"   * - {parameter}",
            f"     - {conditions}",
            f"     - {style.format(min(spread))}",
            f"     - {middle}",
            f"     - {style.format(max(spread))}",
            f"     - {unit}",
        ]
        print(f"{bench:8s} {figure:20s} {where:18s} {len(spread):3d} runs", file=sys.stderr)
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"wrote {OUTPUT}", file=sys.stderr)


if __name__ == "__main__":
    main()
