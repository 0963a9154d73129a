# =============================================================================
# model_bench.py            Model fit and undershoot against the transistors
# =============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from dinlo import model_fit as fit
from dinlo import ring
from dinlo.model_fit import FitError
from dinlo.ring import RecordError

ROOT = Path.cwd()
MODEL = ROOT / "model" / "dinlo.va"
STEP = ROOT / "benches" / "step.sp"
FIXTURE = ROOT / "benches" / "fixture.spice"
TOP = ROOT / "spice" / "dinlo.spice"
RECORD = "step_vout.txt"

PORTS = "VIN VSS VOUT VSENSE VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0"

# Nets of the extracted dinlo_core, as Magic names them from the layout labels
NETS = {"x": "x", "y": "y", "vg": "vg", "gb": "xfvf_gb", "nd": "xfvf_nd", "qh": "xfvf_qh", "qf": "xfvf_qf",
        "vbh": "xfvf_vbh", "n1": "xfvf_n1", "pd": "xfvf_pd", "sd": "xfvf_sd", "z": "xfvf_z", "vb2": "xfvf_vb2",
        "pu": "xfvf_pu"}

# name: gate, source, drain, polarity (a diode has its gate on its drain)
DEVICES = {
    "pass":  ("y",        "VIN",      "VOUT",     "p"),
    "mz":    ("y",        "VIN",      "xfvf_z",   "p"),
    "m1":    ("vg",       "VSENSE",   "x",        "p"),
    "copy":  ("xfvf_gb",  "VSENSE",   "xfvf_nd",  "p"),
    "m2":    ("xfvf_vb2", "x",        "y",        "n"),
    "mni":   ("xfvf_nd",  "VSS",      "xfvf_qh",  "n"),
    "nd":    ("xfvf_nd",  "VSS",      "xfvf_nd",  "n"),
    "msh":   ("xfvf_qf",  "VIN",      "xfvf_qh",  "p"),
    "mcd":   ("xfvf_qh",  "VIN",      "xfvf_qh",  "p"),
    "mcg":   ("xfvf_vbh", "xfvf_qh",  "xfvf_pd",  "p"),
    "mr1":   ("xfvf_n1",  "VIN",      "xfvf_n1",  "p"),
    "mr2":   ("xfvf_vbh", "xfvf_n1",  "xfvf_vbh", "p"),
    "mpd":   ("xfvf_pd",  "VSS",      "y",        "n"),
    "md":    ("xfvf_pd",  "xfvf_sd",  "xfvf_pd",  "n"),
    "clamp": ("x",        "VSS",      "VOUT",     "n"),
    "mxd":   ("x",        "VSS",      "x",        "n"),
}

# A diode's sweep has V_DS = V_GS, so its n, lam and sigma come from the
# wider device that it mirrors into, or from its replica.
DIODE_SHAPE = {"nd": "mni", "mcd": "msh", "mr1": "msh", "mr2": "mcg", "md": "mpd", "mxd": "clamp"}

# M2 sits with its bulk off its source and is swept from the resting X.
# MCG, MR2 and MD are swept where they sit, so that their laws take the bulk
# effect along their own path: MCG with its gate held at the resting VBH and
# its source swept up to VIN, MR2 under MR1 in the replica and MD over its
# resistor in the core. From the resting source MCG falls short by half at
# full droop.
SOURCE_AT = {"m2": "x"}
GATE_AT = {"mcg": "vbh"}
REPLICA = ("mr1", "mr2")
BRANCH = "md"

# VBH sink, swept as its own extracted lines with its gate on the bias line
SINK = ("IBN_FVF", "VSS", "xfvf_vbh", "n")

VGS_STEP, VGS_TOP = 0.05, 1.8          # V, device sweeps
VDS_STEP, VDS_TOP = 0.1, 3.0           # V
VCTRL = 1.2                            # V, held in the core runs
RAMP = 0.1                             # V, droop run
RAMP_TIME = 20e-9                      # s, so VSENSE falls 5 mV/ns as in the load step

FAILURE = re.compile(r"(?im)timestep too small|no convergence|transient op|simulation\(s\) aborted|"
                     r"unrecognized parameter|model issue|"
                     r"^\s*error\b|^\s*fatal|singular matrix|\bfailed\b")

# ngspice goes on from a failed gmin stepping to source stepping, so that
# warning alone is no failure; a point that no aid finds ends in one of the
# lines above.
GMIN_STEPPING = re.compile(r"(?im)^warning: (dynamic |true )?gmin stepping failed\s*$")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


class BenchError(RuntimeError):
    pass


def failure(log):
    """The first mark of a failed run in an ngspice log, or None."""
    return FAILURE.search(GMIN_STEPPING.sub("", log))


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

class Runner:
    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd

    def deck(self, title, body, control):
        lines = [f"dinlo model bench: {title}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                 *body, ".control", "set num_threads=1", *control, ".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, name, text):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        if done.returncode != 0:
            raise BenchError(f"ngspice exited with {done.returncode} in {name}; see {name}.log")
        found = failure(log)
        if found:
            raise BenchError(f"{name} failed ({found[0].strip()}); see {name}.log")
        return log

    def values(self, name, log, names):
        found = {}
        for key, text in VALUE.findall(log):
            try:
                found[key.lower()] = float(text)
            except ValueError:
                continue
        missing = [key for key in names if key not in found or not math.isfinite(found[key])]
        if missing:
            raise BenchError(f"{name} printed no figure for {', '.join(missing)}")
        return {key: found[key] for key in names}

    def table(self, name, columns=2, rows=None):
        path = self.folder / name
        if not path.is_file():
            raise BenchError(f"{name} was not written")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != columns or (rows is not None and data.shape[0] != rows):
            raise BenchError(f"{name} holds {data.shape[0]} rows of {data.shape[1]} columns")
        if not np.all(np.isfinite(data)):
            raise BenchError(f"{name} holds a value that is not a number")
        return data


def probe(net):
    return f"xcore.{NETS[net]}"


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def core_devices(netlist_text):
    """Device lines of the extracted dinlo_core as (name, drain, gate, source, bulk, model, rest)."""
    found = re.search(r"(?ims)^\.subckt\s+dinlo_core\b.*?^\.ends", netlist_text)
    if not found:
        raise BenchError("the netlist holds no dinlo_core")
    body = found[0]
    if not re.search(rf"\b{NETS['qh']}\b", body):
        raise BenchError(f"dinlo_core is not the extracted core (no net {NETS['qh']}); run the bench on the layout")
    devices = []
    for line in body.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5].startswith("sg13_hv_"):
            devices.append((words[0], *words[1:6], words[6:]))
    return devices


def device_lines(devices, name, terminals=None):
    gate, source, drain, polarity = terminals or DEVICES[name]
    model = f"sg13_hv_{'pmos' if polarity == 'p' else 'nmos'}"
    ends = sorted((source, drain))
    lines = []
    for label, first, grid, second, bulk, kind, rest in devices:
        if kind == model and grid == gate and sorted((first, second)) == ends:
            rename = {source: "s", drain: "d"}
            nodes = [rename[first], "d" if gate == drain else "g", rename[second],
                     "s" if bulk == source else "b"]
            lines.append(" ".join([label, *nodes, kind, *rest]))
    if not lines:
        raise BenchError(f"no device {name} (gate {gate}, {source} to {drain}) in dinlo_core")
    return lines


def width(devices, gate, ends, kind):
    total = 0.0
    for label, first, grid, second, bulk, model, rest in devices:
        if model == kind and grid == gate and sorted((first, second)) == sorted(ends):
            for word in rest:
                if word.startswith("w="):
                    total += float(word[2:].rstrip("u"))
    if total == 0:
        raise BenchError(f"no {kind} with gate {gate} between {ends[0]} and {ends[1]} in dinlo_core")
    return total


def ratios(devices):
    """Width ratios that the model takes from the netlist."""
    pmos, nmos = "sg13_hv_pmos", "sg13_hv_nmos"
    shift = width(devices, "vg", ("VCTRL", "vg"), pmos) / width(devices, "vg", ("VSENSE", "x"), pmos)
    pull = (width(devices, "x", ("VSS", NETS["pu"]), nmos) / width(devices, "x", ("VSS", "x"), nmos)
            * width(devices, NETS["pu"], ("VIN", "y"), pmos) / width(devices, NETS["pu"], ("VIN", NETS["pu"]), pmos))
    return {"ls_ratio": shift, "pu_ratio": pull}


# -----------------------------------------------------------------------------
# Operating point of the core
# -----------------------------------------------------------------------------

OP_NETS = ("x", "y", "vg", "gb", "nd", "qh", "qf", "vbh", "n1", "pd", "sd", "z", "vb2")
OP_TIMES = {"light": 29e-6, "heavy": 49e-6}


def core_op(runner):
    """The core's own power-up from the bias block, VCTRL held, then 10 uA and 5 mA."""
    body = [
        "vsup  SUP  0    pwl(0 0 5u {vdd})",
        "rsup  SUP  VIN  0.2",
        "ren   VIN  EN   1k",
        "xbias VIN 0 EN ENB IBN_EA IBP_EA BSH BNF BPF dinlo_bias",
        "rbea  IBN_EA 0  1",
        "rbpa  IBP_EA VIN 1",
        "vash  BSH  IBN_SH  0",
        "vanf  BNF  IBN_FVF 0",
        "vapf  IBP_FVF BPF  0",
        f"vctrl VCTRL 0   {VCTRL}",
        "xcore VIN 0 VOUT VOUT VCTRL EN IBN_SH IBN_FVF IBP_FVF dinlo_core",
        "xdiv  VIN 0 VOUT TAP VIN 0 0 0 0 dinlo_divider",
        "rgrid VOUT ARR  1",
        "carr  ARR  0    1n",
        "iload ARR  0    pwl(0 0 5u 0 5.1u 10u 30u 10u 30.01u 5m)",
    ]
    control = ["tran 20n 50u 0 20n"]
    names = []
    for state, time in OP_TIMES.items():
        for net in ("vout",) + OP_NETS:
            target = "vout" if net == "vout" else probe(net)
            control.append(f"meas tran {net}_{state} find v({target}) at={time:g}")
            names.append(f"{net}_{state}")
        for pin, source in (("ibn_sh", "vash"), ("ibn_fvf", "vanf"), ("ibp_fvf", "vapf")):
            control.append(f"meas tran {pin}_{state} find i({source}) at={time:g}")
            names.append(f"{pin}_{state}")
    log = runner.run("core_op", runner.deck("core operating point", body, control))
    return runner.values("core_op", log, names)


def forced_core(op, extra):
    """Core with its bias pins fed at the measured currents and VCTRL held."""
    return [
        "vsup  VIN  0    {vdd}",
        f"ibsh  VIN  IBN_SH  {op['ibn_sh_light']:.6e}",
        f"ibnf  VIN  IBN_FVF dc {op['ibn_fvf_light']:.6e} ac 0",
        f"ibpf  IBP_FVF 0    {op['ibp_fvf_light']:.6e}",
        f"vctrl VCTRL 0  {VCTRL}",
        "xcore VIN 0 SRC SRC VCTRL VIN IBN_SH IBN_FVF IBP_FVF dinlo_core",
        *extra,
    ]


# -----------------------------------------------------------------------------
# Device runs
# -----------------------------------------------------------------------------

def grid(step, top):
    return np.round(np.arange(0, top + step / 2, step), 6)


def gate_top(name, op, vdd):
    """Top of the V_GS sweep; a device with its gate held stops with its source at the rail of its bulk."""
    if name not in GATE_AT:
        return VGS_TOP
    gate = op[f"{GATE_AT[name]}_light"]
    room = vdd - gate if DEVICES[name][3] == "p" else gate
    return min(VGS_TOP, float(np.floor(room / VGS_STEP + 1e-9) * VGS_STEP))


def device_runs(runner, devices, op, vdd):
    """I(V_GS, V_DS) of every device group of the core, with its own extracted lines."""
    body, control = [], []
    rail = {"p": vdd, "n": 0.0}
    alone = [name for name in DEVICES if name not in REPLICA and name != BRANCH]
    for name in alone + list(REPLICA):
        body += [f".subckt dev_{name} d g s b", *device_lines(devices, name), f".ends dev_{name}"]
    for name in alone:
        gate, source, drain, polarity = DEVICES[name]
        if name in GATE_AT:
            body.append(f"vg_{name} g_{name} 0 {op[f'{GATE_AT[name]}_light']:.6f}")
        else:
            level = op[f"{SOURCE_AT[name]}_light"] if name in SOURCE_AT else rail[polarity]
            body.append(f"vs_{name} s_{name} 0 {level:.6f}")
        body.append(f"vb_{name} b_{name} 0 {rail[polarity]:.6f}")
        # sources from the source node outwards, so both polarities sweep upwards
        sign = "s_{0} {1}_{0}" if polarity == "p" else "{1}_{0} s_{0}"
        body.append(f"vds_{name} {sign.format(name, 'd')} 0")
        if gate == drain:
            body.append(f"x_{name} d_{name} d_{name} s_{name} b_{name} dev_{name}")
            control += [f"dc vds_{name} 0 {VGS_TOP} {VGS_STEP}", f"wrdata dev_{name}.txt i(vds_{name})"]
        else:
            body.append(f"vgs_{name} {sign.format(name, 'g')} 0")
            body.append(f"x_{name} d_{name} g_{name} s_{name} b_{name} dev_{name}")
            control += [f"dc vgs_{name} 0 {gate_top(name, op, vdd)} {VGS_STEP} vds_{name} 0 {VDS_TOP} {VDS_STEP}",
                        f"wrdata dev_{name}.txt i(vds_{name})"]

    # replica pair from VIN, MR1 over MR2, with VBH swept down from VIN
    upper, lower = REPLICA
    body += [f"vs_rep s_rep 0 {vdd:.6f}", "vds_rep s_rep d_rep 0",
             f"x_{upper} n1_rep n1_rep s_rep s_rep dev_{upper}",
             f"x_{lower} d_rep d_rep n1_rep s_rep dev_{lower}"]
    control += [f"dc vds_rep 0 {VDS_TOP} {VGS_STEP}", "wrdata dev_replica.txt i(vds_rep) v(n1_rep)"]
    runner.run("devices", runner.deck("device sweeps", body, control))

    laws, errors = {}, {}
    vgs, vds = grid(VGS_STEP, VGS_TOP), grid(VDS_STEP, VDS_TOP)
    for name in [name for name in alone if name not in DIODE_SHAPE] + [name for name in alone if name in DIODE_SHAPE]:
        gate, source, drain, polarity = DEVICES[name]
        if gate == drain:
            data = runner.table(f"dev_{name}.txt", rows=len(vgs))
            volts, current = data[:, 0], -data[:, 1]
            laws[name], errors[name] = fit.fit_device(volts, volts, current, shape=laws[DIODE_SHAPE[name]])
        else:
            gates = grid(VGS_STEP, gate_top(name, op, vdd))
            data = runner.table(f"dev_{name}.txt", rows=len(gates) * len(vds))
            laws[name], errors[name] = fit.fit_device(np.tile(gates, len(vds)), np.repeat(vds, len(gates)), -data[:, 1])

    data = runner.table("dev_replica.txt", columns=4, rows=len(grid(VGS_STEP, VDS_TOP)))
    current, n1 = -data[:, 1], data[:, 3]
    drops = {upper: vdd - n1, lower: n1 - (vdd - data[:, 0])}
    for name in REPLICA:
        laws[name], errors[name] = fit.fit_device(drops[name], drops[name], current, shape=laws[DIODE_SHAPE[name]])
    return laws, errors


# -----------------------------------------------------------------------------
# PD branch
# -----------------------------------------------------------------------------

PD_TOP = 1.2                            # V, PD in the branch run


def branch_run(runner, op, laws):
    """PD swept over MD and R_D in the core at rest, Y and VSENSE held, for the MD law and R_D."""
    extra = [f"vsn   SRC  0    {op['vout_light']:.6f}",
             f"vy    {probe('y')} 0 {op['y_light']:.6f}",
             f"vpd   {probe('pd')} 0 0"]
    control = [f"dc vpd 0 {PD_TOP} 0.02", f"wrdata branch.txt i(vpd) v({probe('sd')})"]
    runner.run("branch", runner.deck("PD branch", forced_core(op, extra), control))

    data = runner.table("branch.txt", columns=4)
    pd, sd = data[:, 0], data[:, 3]
    # MCG feeds its idle current into PD. At 0 V MD is off and all of it
    # flows into the source, and the MCG law scales it along the sweep.
    qh, vbh = op["qh_light"], op["vbh_light"]
    idle = data[0, 1] * fit.mos(laws["mcg"], qh - vbh, qh - pd) / fit.mos(laws["mcg"], qh - vbh, qh - pd[0])
    current = idle - data[:, 1]
    on = current > 0.2e-6
    if on.sum() < 4:
        raise BenchError("the PD branch carries too little current to fit R_D")
    r_d = float(np.sum(sd[on] * current[on]) / np.sum(current[on] ** 2))
    law, error = fit.fit_device(pd - sd, pd - sd, current, shape=laws[DIODE_SHAPE[BRANCH]])
    return law, error, r_d


# -----------------------------------------------------------------------------
# Mirror outputs
# -----------------------------------------------------------------------------

def sink_runs(runner, op, devices, vdd):
    """Every bias current of the core against its compliance, with the devices around it cut off.

    VOUT, VSENSE, VG and VCTRL share one source, so M1, M_LS and the droop
    copy (its gate on VG through R_GB) sit at zero V_GS. M2 is cut by holding
    its gate at 0 V, and the Y pull-down by holding PD at 0 V. The VBH sink is
    its own extracted lines beside the core, with its gate on the bias line.
    """
    # ND is held at 0 V, because with the copy off it floats on leakage and
    # the sweep's operating point near 0.1 V fell back to a transient op.
    extra = [
        "vsn   SRC  0    1.2",
        f"vnd   {probe('nd')} 0 0",
        f"vvg   {probe('vg')} SRC 0",
        f"vb2   {probe('vb2')} 0 0",
        f"vpd   {probe('pd')} 0 0",
        f"vx    {probe('x')} 0 0.2",
        f"vy    {probe('y')} 0 {vdd - 0.8:.4f}",
        ".subckt dev_sink d g s b", *device_lines(devices, "VBH sink", SINK), ".ends dev_sink",
        f"x_sink d_sink {SINK[0]} 0 0 dev_sink",
        "vsink d_sink 0 1",
    ]
    body = forced_core(op, extra)
    body = [line.replace(f"vctrl VCTRL 0  {VCTRL}", "vctrl VCTRL SRC 0") for line in body]
    control = [
        "dc vsn 0.05 1.3 0.05", "wrdata sink_vg.txt i(vvg)", "wrdata sink_ctrl.txt i(vctrl)",
        "dc vx 0.0 0.5 0.025", "wrdata sink_x.txt i(vx)",
        f"dc vy {vdd - 1.6:.4f} {vdd - 0.02:.4f} 0.02", "wrdata sink_y.txt i(vy)",
        "dc vsink 0.0 2.0 0.025", "wrdata sink_vbh.txt i(vsink)",
    ]
    runner.run("sinks", runner.deck("mirror outputs", body, control))

    params = {}
    data = runner.table("sink_vg.txt")
    i0, lam, knee = fit.fit_mirror(data[:, 0], -data[:, 1])
    params.update(ils_i0=i0 * (1 + lam * op["vg_light"]), ils_knee=knee)
    data = runner.table("sink_ctrl.txt")
    params["ils_src"] = float(np.interp(VCTRL, data[:, 0], data[:, 1]))
    data = runner.table("sink_x.txt")
    params.update(zip(("ib_i0", "ib_lam", "ib_knee"), fit.fit_mirror(data[:, 0], -data[:, 1])))
    data = runner.table("sink_y.txt")
    params.update(zip(("iup_i0", "iup_lam", "iup_knee"), fit.fit_mirror(vdd - data[:, 0], data[:, 1])))
    data = runner.table("sink_vbh.txt")
    params.update(zip(("irs_i0", "irs_lam", "irs_knee"), fit.fit_mirror(data[:, 0], -data[:, 1])))
    return params


# -----------------------------------------------------------------------------
# Node capacitances
# -----------------------------------------------------------------------------

# Every node of the model that holds charge, each driven in turn with the
# others free, so that the inverse of their transfer impedances gives each
# capacitance and coupling apart from the conductances and transconductances.
DRIVEN = ("x", "vg", "gb", "nd", "qh", "qf", "vbh", "n1", "pd", "sd", "line")

# coupling: the quiet node, the node that swings
# The transcapacitances of the kit's MOS model are not reciprocal, so each
# coupling is read as the charge that the swinging node puts on the quiet
# one. Read the other way, X to the bias line is three times larger.
COUPLINGS = {"c_gd1": ("vg", "x"), "c_xb": ("line", "x"), "c_gdc": ("gb", "nd"), "c_gdi": ("nd", "qh"),
             "c_gsg": ("vbh", "qh"), "c_ndp": ("nd", "pd"), "c_qhp": ("qh", "pd")}
Y_LEVELS = (0.3, 0.7, 0.8, 1.0, 1.3)     # V, V_SG of the pass device for C_Y
FAST = (20e6, 200e6)                    # Hz, band where every node is capacitive
SLOW = (10, 1e3)                        # Hz, band for the resistors and the bias line diode
LINE = "IBN_FVF"                        # FVF bias line, a pin of the core


def node(net):
    return LINE if net == "line" else probe(net)


def core_ac(runner, op, laws, vdd):
    """Admittance of Y and of every droop and FVF node, with VOUT, VSENSE and Y held at the resting point."""
    extra = [f"vsn   SRC  0    dc {op['vout_light']:.6f} ac 0",
             f"vy    {probe('y')} 0 dc {op['y_light']:.6f} ac 0"]
    extra += [f"i{net}   0 {probe(net)} dc 0 ac 0" for net in DRIVEN if net != "line"]
    body = forced_core(op, extra)
    voltages = " ".join(f"v({node(net)})" for net in DRIVEN)
    fast = f"ac dec 5 {FAST[0]:g} {FAST[1]:g}"
    control = ["op", "alter @vy[acmag] = 1", "ac dec 10 1k 1g", "wrdata ac_y.txt i(vy)"]
    for index, vsg in enumerate(Y_LEVELS):
        control += [f"alter vy dc = {vdd - vsg:.4f}", fast, f"wrdata ac_y{index}.txt i(vy)"]
    control += [f"alter vy dc = {op['y_light']:.6f}", fast, f"wrdata ac_from_y.txt {voltages}",
                "alter @vy[acmag] = 0", "alter @vsn[acmag] = 1", fast, f"wrdata ac_from_sn.txt {voltages}",
                "alter @vsn[acmag] = 0"]
    for net in DRIVEN:
        source = "ibnf" if net == "line" else f"i{net}"
        control += [f"alter @{source}[acmag] = 1", fast, f"wrdata ac_into_{net}.txt {voltages}",
                    f"ac dec 5 {SLOW[0]:g} {SLOW[1]:g}", f"wrdata ac_slow_{net}.txt {voltages}",
                    f"alter @{source}[acmag] = 0"]
    runner.run("core_ac", runner.deck("node admittances", body, control))

    def complex_table(name):
        data = runner.table(name, columns=3)
        return data[:, 0], data[:, 1] + 1j * data[:, 2]

    def responses(name):
        data = runner.table(name, columns=3 * len(DRIVEN))
        return data[:, 0], data[:, 1::3] + 1j * data[:, 2::3]

    params = {}
    freq, current = complex_table("ac_y.txt")
    network, error = fit.fit_y_network(freq, -current)
    rest = fit.conductance(laws["mz"], vdd - op["y_light"])
    if network["g_z"] <= rest:
        raise BenchError("the Y network fit leaves no conductance for R_Z beside M_Z")
    params.update(c_z=network["c_z"], c_zb=network["c_zb"], r_z=1 / (network["g_z"] - rest))

    # Above the resting V_SG, C_Y is read where C_Z already shorts Y to Z, less C_ZB.
    levels, values = [vdd - op["y_light"]], [network["c_y"]]
    for index, vsg in enumerate(Y_LEVELS):
        freq, current = complex_table(f"ac_y{index}.txt")
        levels.append(vsg)
        values.append(fit.node_capacitance(freq, -current, *FAST)[0] - network["c_zb"])
    params.update(fit.fit_gate_capacitance(levels, values))

    index = {net: place for place, net in enumerate(DRIVEN)}
    freq, _ = responses("ac_into_x.txt")
    impedance = np.stack([responses(f"ac_into_{net}.txt")[1] for net in DRIVEN], axis=2)
    capacitance, admittance = fit.capacitance_matrix(freq, impedance, *FAST)
    total = {net: capacitance[place, place] for net, place in index.items()}
    for name, (quiet, swinging) in COUPLINGS.items():
        params[name] = float(capacitance[index[quiet], index[swinging]])
    from_sense = fit.held_coupling(freq, admittance, responses("ac_from_sn.txt")[1], *FAST)
    from_y = fit.held_coupling(freq, admittance, responses("ac_from_y.txt")[1], *FAST)
    params.update(c_gs1=from_sense[index["vg"]], c_gsc=from_sense[index["gb"]], c_d=from_sense[index["nd"]],
                  c_gdp=from_y[index["pd"]])

    params["c_x"] = total["x"] - params["c_gd1"] - params["c_xb"]
    params["c_vg"] = total["vg"] - params["c_gs1"] - params["c_gd1"]
    params["c_gb"] = total["gb"] - params["c_gsc"] - params["c_gdc"]
    params["c_nd"] = total["nd"] - params["c_gdc"] - params["c_gdi"] - params["c_ndp"] - params["c_d"]
    params["c_qh"] = total["qh"] - params["c_gdi"] - params["c_gsg"] - params["c_qhp"]
    params["c_f"] = total["qf"]
    params["c_bh"] = total["vbh"] - params["c_gsg"]
    params["c_n1"] = total["n1"]
    params["c_pd"] = total["pd"] - params["c_gdp"] - params["c_ndp"] - params["c_qhp"]
    params["c_sd"] = total["sd"]
    params["c_ibn"] = total["line"] - params["c_xb"]
    nodes = ("c_x", "c_vg", "c_gb", "c_nd", "c_qh", "c_f", "c_bh", "c_n1", "c_pd", "c_sd", "c_ibn")
    if min(params[name] for name in nodes + tuple(COUPLINGS) + ("c_d",)) <= 0:
        raise BenchError("a node capacitance or coupling came out negative")

    # R_GB and R_F are the only paths from GB and QF at DC, and the bias line
    # diode is the only conductance of the line.
    freq, _ = responses("ac_slow_x.txt")
    slow = np.stack([responses(f"ac_slow_{net}.txt")[1] for net in DRIVEN], axis=2)
    lowest = np.linalg.inv(slow[0])
    params["r_gb"] = float(-1 / lowest[index["gb"], index["vg"]].real)
    params["r_f"] = float(-1 / lowest[index["qf"], index["qh"]].real)
    params["g_ibn"] = float(lowest[index["line"], index["line"]].real)
    params["ibn_gain"] = params["g_ibn"] / op["ibn_fvf_light"]
    return params, error


# -----------------------------------------------------------------------------
# Droop path
# -----------------------------------------------------------------------------

def droop_run(runner, op, params, vdd):
    """The droop nodes while VSENSE falls 100 mV in 20 ns with Y held, to fit C_QH and C_PD."""
    start, low = op["vout_light"], op["vout_light"] - RAMP
    extra = [f"vsn   SRC  0    pwl(0 {start:.6f} 20n {start:.6f} {20e-9 + RAMP_TIME:g} {low:.6f})",
             f"vy    {probe('y')} 0 {op['y_light']:.6f}"]
    body = forced_core(op, extra)
    nets = ("gb", "line") + fit.DROOP_NODES
    control = ["tran 0.2n 120n 0 0.2n", "wrdata droop_sn.txt v(SRC)"]
    control += [f"wrdata droop_{net}.txt v({node(net)})" for net in nets]
    runner.run("droop", runner.deck("droop path", body, control))

    sense = runner.table("droop_sn.txt")
    times = sense[:, 0]
    waves = {}
    for net in nets:
        column = runner.table(f"droop_{net}.txt")
        if len(column) != len(times):
            raise BenchError("the droop run's waveforms differ in length")
        waves[net] = column[:, 1]
    observed = {net: waves[net] for net in fit.DROOP_NODES}
    return fit.fit_droop_capacitances(params, times, vdd, sense[:, 1], waves["gb"], waves["line"], observed)


# -----------------------------------------------------------------------------
# Error amplifier
# -----------------------------------------------------------------------------

def ea_run(runner):
    """EA from the bias block with its output held at 1.2 V: transfer, output conductance and capacitance."""
    body = [
        "vsup  VIN  0    {vdd}",
        "xbias VIN 0 VIN ENB IBN_EA IBP_EA BSH BNF BPF dinlo_bias",
        "rbsh  BSH  0    1",
        "rbnf  BNF  0    1",
        "rbpf  BPF  VIN  1",
        "vref  REFS 0    dc 0.6",
        "rref  REFS INP  10k",
        "vtap  TAPS 0    0.6",
        "rtap  TAPS INN  150k",
        "xea   VIN 0 ENB INP INN OUT IBN_EA IBP_EA dinlo_ea",
        "xwire OUT  0    cparasitic c=40f",
        "vout  OUT  0    dc 1.2 ac 0",
    ]
    control = ["dc vref 0.45 0.75 0.002", "wrdata ea_dc.txt i(vout)",
               "alter @vout[acmag] = 1", "ac dec 10 0.01 10meg", "wrdata ea_ac.txt i(vout)"]
    runner.run("ea", runner.deck("error amplifier", body, control))

    data = runner.table("ea_dc.txt")
    params = fit.fit_ea(data[:, 0] - 0.6, data[:, 1])
    data = runner.table("ea_ac.txt", columns=3)
    freq, admittance = data[:, 0], -(data[:, 1] + 1j * data[:, 2])
    params["ea_gout"] = float(admittance[0].real)
    params["c_ctrl"] = fit.node_capacitance(freq, admittance, 100e3, 1e6)[0]
    params["ea_vout"] = 1.2
    if params["ea_gout"] <= 0:
        raise BenchError("the EA output conductance is not positive")
    return params


# -----------------------------------------------------------------------------
# Divider
# -----------------------------------------------------------------------------

def divider_run(runner, vdd):
    body = ["vsup  VIN  0    {vdd}", "vout  VOUT 0    1.2"]
    for bit in range(5):
        body += [f"vt{bit}   S{bit}   0    0", f"rt{bit}   S{bit}   TRIM{bit} 10k"]
    body.append("xdiv  VIN 0 VOUT TAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 dinlo_divider")
    control = []
    for code in range(fit.CODES):
        control += [f"alter vt{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5)]
        control += ["op", f"let tap_{code} = v(tap)", f"print tap_{code}"]
        if code == 16:
            control += ["let istring = -i(vout)", "print istring"]
    log = runner.run("divider", runner.deck("divider taps", body, control))
    found = runner.values("divider", log, [f"tap_{code}" for code in range(fit.CODES)] + ["istring"])
    taps = np.array([found[f"tap_{code}"] for code in range(fit.CODES)])
    params, residual = fit.fit_divider(np.arange(fit.CODES), taps / 1.2)
    if found["istring"] <= 0:
        raise BenchError("the divider string draws no current")
    params["div_r"] = 1.2 / found["istring"]
    return params, residual, taps / 1.2


# -----------------------------------------------------------------------------
# Load step
# -----------------------------------------------------------------------------

def step_deck(vdd, top, before_control=()):
    """benches/step.sp itself, with its includes made absolute and the corner's supply."""
    text = STEP.read_text()
    if ".include fixture.spice" not in text or ".include ../spice/dinlo.spice" not in text:
        raise BenchError("benches/step.sp no longer includes fixture.spice and ../spice/dinlo.spice")
    if f"wrdata {RECORD} v(vout) i(vload)" not in text:
        raise BenchError(f"benches/step.sp no longer writes v(vout) and i(vload) to {RECORD}")
    text = text.replace(".include fixture.spice", f'.include "{FIXTURE}"')
    text = text.replace(".include ../spice/dinlo.spice", "\n".join(top))
    text = re.sub(r"(?m)^(\.param vdd=\S+.*)$", rf"\1\n.param vdd={vdd}", text, count=1)
    text = text.replace(".control\n", ".control\n" + "".join(f"{line}\n" for line in before_control), 1)
    if "set num_threads=1" not in text:
        raise BenchError("benches/step.sp no longer sets num_threads=1")
    return text


def simulator_options(header_text):
    """The header's .option lines without its seed, so the model runs with the transistors' settings."""
    lines = [re.sub(r"\bseed=\S+\s*", "", line) for line in header_text.splitlines() if line.lower().startswith(".option")]
    if not lines:
        raise BenchError("the header holds no .option line")
    return lines


def step_run(runner, name, text):
    """Undershoot and ring figures of one load step, its record kept as NAME_vout.txt."""
    log = runner.run(name, text)
    found = runner.values(name, log, ["undershoot_mv"])
    record = runner.folder / RECORD
    if not record.is_file():
        raise BenchError(f"{name} wrote no {RECORD}")
    kept = record.replace(runner.folder / f"{name}_vout.txt")
    time, (vout, load) = ring.read_record(kept, 2)
    found.update(ring.figures(time, vout, load))
    return found


def model_parameters():
    """The parameter names that dinlo.va declares."""
    return set(re.findall(r"(?m)^\s*parameter\s+real\s+(\w+)", MODEL.read_text()))


def model_card(params, name="dinlo_fit"):
    words = [f"{key}={value:.8g}" for key, value in sorted(params.items())]
    lines, line = [f".model {name} dinlo_va"], "+"
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def wrapper(card_path, model="dinlo_fit"):
    return [f'.include "{card_path}"', f".subckt dinlo {PORTS}", f"nva {PORTS} {model}", ".ends dinlo"]


def compile_model(folder):
    target = folder / "dinlo.osdi"
    done = subprocess.run(["openvaf", str(MODEL), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise BenchError("openvaf did not compile model/dinlo.va; see openvaf.log")
    return target


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def fit_all(runner, netlist_text, vdd):
    devices = core_devices(netlist_text)
    params = ratios(devices)

    op = core_op(runner)
    params["vb2"] = op["vb2_light"]
    laws, law_errors = device_runs(runner, devices, op, vdd)
    laws[BRANCH], law_errors[BRANCH], params["r_d"] = branch_run(runner, op, laws)
    for name, law in laws.items():
        params.update({f"{name}_{key}": value for key, value in law.items()})
    params.update(sink_runs(runner, op, devices, vdd))
    capacitances, y_error = core_ac(runner, op, laws, vdd)
    params.update(capacitances)
    droop, droop_error = droop_run(runner, op, params, vdd)
    params.update(droop)
    params.update(ea_run(runner))
    divider, divider_residual, ratio = divider_run(runner, vdd)
    params.update(divider)

    quality = {"law_error": law_errors, "y_error": y_error, "droop_error_v": droop_error,
               "divider_residual": divider_residual, "op": op, "ratio": ratio.tolist(),
               "derived": derived(params, op, vdd)}
    return params, quality


def check_complete(params):
    declared = model_parameters()
    unset, unknown = sorted(declared - set(params)), sorted(set(params) - declared)
    if unset or unknown:
        raise BenchError(f"the fit and dinlo.va disagree: unset {', '.join(unset) or 'none'}, "
                         f"unknown {', '.join(unknown) or 'none'}")
    bad = [key for key, value in params.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"the fit gave no number for {', '.join(bad)}")


def derived(params, op, vdd):
    """Figures of the fitted model at the resting point, for the records."""
    law = {name: params[f"m1_{name}"] for name in fit.LAW}
    vsg, vsd = op["vout_light"] - op["vg_light"], op["vout_light"] - op["x_light"]
    guess = [op[f"{net}_light"] for net in fit.DROOP_NODES]
    threshold, limit = fit.droop_threshold(params, vdd, op["vout_light"], op["gb_light"], op["y_light"], guess)
    return {"i1_a": float(fit.mos(law, vsg, vsd)), "gm1_s": fit.transconductance(law, vsg, vsd),
            "droop_threshold_v": threshold, "droop_limit_a": limit,
            "slew_up_v_per_s": params["ea_isrc"] / params["c_ctrl"],
            "slew_down_v_per_s": params["ea_isnk"] / params["c_ctrl"]}


def write_records(folder, params, quality):
    (folder / "dinlo_params.spice").write_text(model_card(params) + "\n")
    lines = [f"{key:14s} {value:.6g}" for key, value in sorted(params.items())]
    lines += ["", "fit quality"]
    lines += [f"law {name:8s} rms {error:.4f}" for name, error in quality["law_error"].items()]
    lines += [f"y network rms {quality['y_error']:.4f}", f"droop path rms {quality['droop_error_v']:.4f} V",
              f"divider residual {quality['divider_residual']:.3g}"]
    lines += [f"{key:16s} {value:.6g}" for key, value in sorted(quality["op"].items())]
    lines += [f"{key:18s} {value:.6g}" for key, value in sorted(quality["derived"].items())]
    (folder / "fit.txt").write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run the bench through signoff") from None
    return folder, header, netlist, vdd


def main(argv):
    fit_only = argv == ["--fit-only"]
    if argv and not fit_only:
        raise BenchError("usage: python -m dinlo.model_bench [--fit-only]")
    folder, header, netlist, vdd = environment()
    runner = Runner(folder, header, netlist, vdd)

    params, quality = fit_all(runner, Path(netlist).read_text(), vdd)
    check_complete(params)
    write_records(folder, params, quality)
    if fit_only:
        for key, value in sorted(params.items()):
            print(f"{key} = {value:.8g}")
        return 0

    # The model takes the transistors' simulator options, because with the
    # default tolerances its few nodes let the time step pass over the minimum.
    compile_model(folder)
    top = simulator_options(Path(header).read_text()) + wrapper(folder / "dinlo_params.spice")
    model = step_run(runner, "step_model", step_deck(vdd, top, [f"pre_osdi {folder / 'dinlo.osdi'}"]))
    transistors = step_run(runner, "step_transistors",
                           step_deck(vdd, [f'.include "{header}"', f'.include "{netlist}"', f'.include "{TOP}"']))

    print(f"model_undershoot_mv = {model['undershoot_mv']:.4f}")
    print(f"undershoot_mv = {transistors['undershoot_mv']:.4f}")
    print(f"model_error_pct = {fit.error_pct(model['undershoot_mv'], transistors['undershoot_mv']):.4f}")
    print(f"model_ring_decay = {model['ring_decay']:.4f}")
    print(f"ring_decay = {transistors['ring_decay']:.4f}")
    print(f"model_ring_late_mv = {model['ring_late_mv']:.4f}")
    print(f"ring_late_mv = {transistors['ring_late_mv']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, FitError, RecordError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
