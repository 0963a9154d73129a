#!/usr/bin/env python3
# =============================================================================
# dinlo_shift_mismatch.py   I_LS imbalance of the level shifter under mismatch
# =============================================================================
"""Prints the spread of the net I_LS current into VCTRL, group by group.

Run from the project root. Every device of spice/dinlo_shift.spice keeps its
own mismatch only when it is in the group (the kit's mm_ok switch), VCTRL is
held at 1.2 V, IBN is an ideal 1 uA, and each sample is one operating point
at tt, 3.3 V, 27 C with its own fixed seed.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

NETLIST = Path("spice/dinlo_shift.spice")
WORK = Path("build/shift_mismatch")
SAMPLES = 40
MV_PER_NA = 0.1         # VOUT per nA into VCTRL, 1 / (gm_EA beta) with 20 uS and 0.5

MIRRORS = {"xmnd", "xmnp", "xmns1", "xmns2", "xmpd", "xmps1", "xmps2"}
GROUPS = [
    ("every device", None),
    ("NMOS reference and sink (xmnd, xmns1, xmns2)", {"xmnd", "xmns1", "xmns2"}),
    ("NMOS copy for the PMOS side (xmnp)", {"xmnp"}),
    ("PMOS reference and source (xmpd, xmps1, xmps2)", {"xmpd", "xmps1", "xmps2"}),
    ("cascodes and cascode biases", {"xmndc", "xmnpc", "xmpdc", "xmpsc", "xmnsc",
                                      "xmpn", "xmnc", "xmpc", "xmnb"}),
    ("level-shift diode (xmls)", {"xmls"}),
]


# -----------------------------------------------------------------------------
# Netlist variants
# -----------------------------------------------------------------------------

def scaled(text, area):
    """Mirror devices with W and L both multiplied by sqrt(area), so W/L and V_ov stay."""
    if area == 1:
        return text
    factor = area ** 0.5

    def grow(match):
        width, length = (float(value) * factor for value in match.groups())
        return f"w={width:g}u l={length:g}u"

    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in MIRRORS:
            line = re.sub(r"w=([\d.]+)u\s+l=([\d.]+)u", grow, line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def with_mismatch(text, keep):
    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        if keep is not None and re.fullmatch(r"xm\w+", name):
            line = line.split(";")[0].rstrip() + (" mm_ok=1" if name in keep else " mm_ok=0")
        lines.append(line)
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def environment():
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    init = ["set num_threads=1"] + [f"osdi {path}" for path in sorted((models / "osdi").glob("*.osdi"))]
    (WORK / ".spiceinit").write_text("\n".join(init) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(WORK.resolve())), models / "models"


def imbalance_na(env, models, seed):
    deck = f"""* I_LS imbalance, seed {seed}
.lib {models}/cornerMOShv.lib mos_tt_mismatch
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.option seed={seed}
.temp 27
.include shift.spice
vvin  vin   0  3.3
iref  vin   ibn 1u
vctrl vctrl 0  1.2
xshift vin 0 vctrl vg vin ibn dinlo_shift
.control
op
print i(vctrl)
.endc
.end
"""
    (WORK / "sample.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "sample.sp"], cwd=WORK, capture_output=True, text=True, env=env)
    found = re.search(r"i\(vctrl\) = (\S+)", done.stdout)
    if done.returncode or not found:
        sys.exit(f"seed {seed}: no operating point\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return float(found[1]) * 1e9


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--area", type=float, default=1, help="area factor for the I_LS mirror devices")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args()
    WORK.mkdir(parents=True, exist_ok=True)
    env, models = environment()
    text = scaled(NETLIST.read_text(), args.area)

    print(f"{'group':50} {'mean nA':>8} {'sigma nA':>9} {'VOUT mV':>8}")
    for name, keep in GROUPS:
        (WORK / "shift.spice").write_text(with_mismatch(text, keep))
        values = np.array([imbalance_na(env, models, seed) for seed in range(1, args.samples + 1)])
        sigma = values.std(ddof=1)
        print(f"{name:50} {values.mean():8.1f} {sigma:9.1f} {sigma * MV_PER_NA:8.2f}")


if __name__ == "__main__":
    main()
