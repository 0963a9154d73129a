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
from dinlo.model_fit import FitError

ROOT = Path.cwd()
MODEL = ROOT / "model" / "dinlo.va"
STEP = ROOT / "benches" / "step.sp"
FIXTURE = ROOT / "benches" / "fixture.spice"
TOP = ROOT / "spice" / "dinlo.spice"

PORTS = "VIN VSS VOUT VSENSE VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0"

# Nets of the extracted dinlo_core, as Magic names them from the layout labels
NETS = {"x": "x", "y": "y", "vg": "vg", "gb": "xfvf_gb", "q": "xfvf_q", "pd": "xfvf_pd",
        "z": "xfvf_z", "vb2": "xfvf_vb2", "pu": "xfvf_pu"}

# name: gate, source, drain, polarity (a diode has its gate on its drain)
DEVICES = {
    "pass":  ("y",       "VIN",    "VOUT",    "p"),
    "mz":    ("y",       "VIN",    "xfvf_z",  "p"),
    "m1":    ("vg",      "VSENSE", "x",       "p"),
    "copy":  ("xfvf_gb", "VSENSE", "xfvf_q",  "p"),
    "mq":    ("xfvf_q",  "VOUT",   "xfvf_pd", "p"),
    "mqd":   ("xfvf_q",  "VOUT",   "xfvf_q",  "p"),
    "m2":    ("xfvf_vb2", "x",     "y",       "n"),
    "mpd":   ("xfvf_pd", "VSS",    "y",       "n"),
    "md":    ("xfvf_pd", "VSS",    "xfvf_pd", "n"),
    "clamp": ("x",       "VSS",    "VOUT",    "n"),
    "mxd":   ("x",       "VSS",    "x",       "n"),
}

# A diode's sweep has V_DS = V_GS, so its n, lam and sigma come from the
# wider device that it mirrors into.
DIODE_SHAPE = {"mqd": "mq", "md": "mpd", "mxd": "clamp"}

VGS_STEP, VGS_TOP = 0.05, 1.8          # V, device sweeps
VDS_STEP, VDS_TOP = 0.1, 3.0           # V
VCTRL = 1.2                            # V, held in the core runs
RAMP = 0.1                             # V, droop run
RAMP_TIME = 20e-9                      # s, so VSENSE falls 5 mV/ns as in the load step

FAILURE = re.compile(r"(?im)timestep too small|no convergence|transient op|simulation\(s\) aborted|"
                     r"unrecognized parameter|model issue|"
                     r"^\s*error\b|^\s*fatal|singular matrix|\bfailed\b")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


class BenchError(RuntimeError):
    pass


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
        found = FAILURE.search(log)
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
    if not re.search(rf"\b{NETS['q']}\b", body):
        raise BenchError("dinlo_core is not the extracted core (no net xfvf_q); run the bench on the layout")
    devices = []
    for line in body.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5].startswith("sg13_hv_"):
            devices.append((words[0], *words[1:6], words[6:]))
    return devices


def device_lines(devices, name):
    gate, source, drain, polarity = DEVICES[name]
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

OP_NETS = ("x", "y", "vg", "gb", "q", "pd", "z", "vb2")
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
            node = "vout" if net == "vout" else probe(net)
            control.append(f"meas tran {net}_{state} find v({node}) at={time:g}")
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


def device_runs(runner, devices, op):
    """I(V_GS, V_DS) of every device group of the core, with its own extracted lines."""
    body, control = [], []
    source_level = {"p": 3.0, "n": 0.0}
    for name, (gate, source, drain, polarity) in DEVICES.items():
        body.append(f".subckt dev_{name} d g s b")
        body += device_lines(devices, name)
        body.append(f".ends dev_{name}")
        level = op["x_light"] if name == "m2" else source_level[polarity]
        body += [f"vs_{name} s_{name} 0 {level:.6f}", f"vb_{name} b_{name} 0 0"]
        # sources from the source node outwards, so both polarities sweep upwards
        sign = "s_{0} {1}_{0}" if polarity == "p" else "{1}_{0} s_{0}"
        body.append(f"vds_{name} {sign.format(name, 'd')} 0")
        if gate == drain:
            body.append(f"x_{name} d_{name} d_{name} s_{name} b_{name} dev_{name}")
            control += [f"dc vds_{name} 0 {VGS_TOP} {VGS_STEP}", f"wrdata dev_{name}.txt i(vds_{name})"]
        else:
            body.append(f"vgs_{name} {sign.format(name, 'g')} 0")
            body.append(f"x_{name} d_{name} g_{name} s_{name} b_{name} dev_{name}")
            control += [f"dc vgs_{name} 0 {VGS_TOP} {VGS_STEP} vds_{name} 0 {VDS_TOP} {VDS_STEP}",
                        f"wrdata dev_{name}.txt i(vds_{name})"]
    runner.run("devices", runner.deck("device sweeps", body, control))

    laws, errors = {}, {}
    vgs, vds = grid(VGS_STEP, VGS_TOP), grid(VDS_STEP, VDS_TOP)
    for name in [name for name in DEVICES if name not in DIODE_SHAPE] + list(DIODE_SHAPE):
        gate, source, drain, polarity = DEVICES[name]
        if gate == drain:
            data = runner.table(f"dev_{name}.txt", rows=len(vgs))
            volts, current = data[:, 0], -data[:, 1]
            laws[name], errors[name] = fit.fit_device(volts, volts, current, shape=laws[DIODE_SHAPE[name]])
        else:
            data = runner.table(f"dev_{name}.txt", rows=len(vgs) * len(vds))
            laws[name], errors[name] = fit.fit_device(np.tile(vgs, len(vds)), np.repeat(vds, len(vgs)), -data[:, 1])
    return laws, errors


# -----------------------------------------------------------------------------
# Mirror outputs
# -----------------------------------------------------------------------------

def sink_runs(runner, op, laws, vdd):
    """Every bias current of the core against its compliance, with the devices around it cut off.

    VOUT, VSENSE, VG, VCTRL and Q share one source, so M1, the droop copy, M_LS
    and the Q diode all sit at zero V_GS. M2 is cut by holding its gate at 0 V.
    """
    extra = [
        "vsn   SRC  0    1.2",
        f"vvg   {probe('vg')} SRC 0",
        f"vq    {probe('q')} SRC 0",
        f"vb2   {probe('vb2')} 0 0",
        f"vx    {probe('x')} 0 0.2",
        f"vy    {probe('y')} 0 {vdd - 0.8:.4f}",
        f"vpd   {probe('pd')} 0 0.3",
    ]
    body = forced_core(op, extra)
    body = [line.replace(f"vctrl VCTRL 0  {VCTRL}", "vctrl VCTRL SRC 0") for line in body]
    control = [
        "dc vsn 0.05 1.3 0.05", "wrdata sink_q.txt i(vq)", "wrdata sink_vg.txt i(vvg)", "wrdata sink_ctrl.txt i(vctrl)",
        "dc vx 0.0 0.5 0.025", "wrdata sink_x.txt i(vx)",
        f"dc vy {vdd - 1.6:.4f} {vdd - 0.02:.4f} 0.02", "wrdata sink_y.txt i(vy)",
        "dc vpd 0.0 0.4 0.02", "wrdata sink_pd.txt i(vpd)",
    ]
    runner.run("sinks", runner.deck("mirror outputs", body, control))

    params = {}
    data = runner.table("sink_q.txt")
    params.update(zip(("iq_i0", "iq_lam", "iq_knee"), fit.fit_mirror(data[:, 0], -data[:, 1])))
    data = runner.table("sink_vg.txt")
    i0, lam, knee = fit.fit_mirror(data[:, 0], -data[:, 1])
    params.update(ils_i0=i0 * (1 + lam * op["vg_light"]), ils_knee=knee)
    data = runner.table("sink_ctrl.txt")
    params["ils_src"] = float(np.interp(VCTRL, data[:, 0], data[:, 1]))
    data = runner.table("sink_x.txt")
    params.update(zip(("ib_i0", "ib_lam", "ib_knee"), fit.fit_mirror(data[:, 0], -data[:, 1])))
    data = runner.table("sink_y.txt")
    params.update(zip(("iup_i0", "iup_lam", "iup_knee"), fit.fit_mirror(vdd - data[:, 0], data[:, 1])))
    data = runner.table("sink_pd.txt")
    reset = -data[:, 1] - fit.mos(laws["md"], data[:, 0], data[:, 0])
    params.update(zip(("ir_i0", "ir_lam", "ir_knee"), fit.fit_mirror(data[:, 0], reset)))
    return params


# -----------------------------------------------------------------------------
# Node capacitances
# -----------------------------------------------------------------------------

INJECTED = ("x", "vg", "gb", "q", "pd")
Y_LEVELS = (0.3, 0.7, 0.8, 1.0, 1.3)     # V, V_SG of the pass device for C_Y
FAST = (20e6, 200e6)                    # Hz, band where every node is capacitive
LINE = "IBN_FVF"                        # FVF bias line, a pin of the core


def core_ac(runner, op, laws, vdd):
    """Admittance of Y, X, VG, GB, Q and PD with VOUT, VSENSE and Y held at the resting point."""
    extra = [f"vsn   SRC  0    dc {op['vout_light']:.6f} ac 0",
             f"vy    {probe('y')} 0 dc {op['y_light']:.6f} ac 0"]
    extra += [f"i{net}   0 {probe(net)} dc 0 ac 0" for net in INJECTED]
    body = forced_core(op, extra)
    # Each injection also writes the node across its gate-drain capacitance,
    # and the FVF bias line, which the drains of the three sinks kick.
    across = {"x": ("vg", "ibn"), "q": ("gb", "ibn"), "pd": ("ibn",)}
    control = ["op", "alter @vy[acmag] = 1", "ac dec 10 1k 1g", "wrdata ac_y.txt i(vy)",
               f"wrdata ac_y_pd.txt v({probe('pd')})"]
    for index, vsg in enumerate(Y_LEVELS):
        control += [f"alter vy dc = {vdd - vsg:.4f}", f"ac dec 5 {FAST[0]:g} {FAST[1]:g}", f"wrdata ac_y{index}.txt i(vy)"]
    control += [f"alter vy dc = {op['y_light']:.6f}", "alter @vy[acmag] = 0"]
    for net in INJECTED:
        start = 1e3 if net == "gb" else FAST[0]
        control += [f"alter @i{net}[acmag] = 1", f"ac dec 5 {start:g} {FAST[1]:g}", f"wrdata ac_{net}.txt v({probe(net)})"]
        control += [f"wrdata ac_{net}_{other}.txt v({LINE if other == 'ibn' else probe(other)})"
                    for other in across.get(net, ())]
        control.append(f"alter @i{net}[acmag] = 0")
    control += ["alter @vsn[acmag] = 1", f"ac dec 5 {FAST[0]:g} {FAST[1]:g}",
                f"wrdata ac_sn_vg.txt v({probe('vg')})", f"wrdata ac_sn_gb.txt v({probe('gb')})",
                "alter @vsn[acmag] = 0", "alter @ibnf[acmag] = 1", f"ac dec 5 1k {FAST[1]:g}",
                f"wrdata ac_ibn.txt v({LINE})"]
    runner.run("core_ac", runner.deck("node admittances", body, control))

    def complex_table(name):
        data = runner.table(name, columns=3)
        return data[:, 0], data[:, 1] + 1j * data[:, 2]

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

    total, drive = {}, {}
    for net in INJECTED:
        freq, drive[net] = complex_table(f"ac_{net}.txt")
        total[net] = fit.node_capacitance(freq, 1 / drive[net], *FAST)[0]

    def share(name, driven=None):
        freq, response = complex_table(name)
        return fit.coupling(freq, response if driven is None else response / drive[driven], *FAST)

    # A node's response to a drive at its neighbour splits the neighbour's
    # capacitance, because at these frequencies every other node is held.
    params["c_gs1"] = share("ac_sn_vg.txt") * total["vg"]
    params["c_gd1"] = share("ac_x_vg.txt", "x") * total["vg"]
    params["c_vg"] = total["vg"] - params["c_gs1"] - params["c_gd1"]
    params["c_gsc"] = share("ac_sn_gb.txt") * total["gb"]
    params["c_gdc"] = share("ac_q_gb.txt", "q") * total["gb"]
    params["c_gb"] = total["gb"] - params["c_gsc"] - params["c_gdc"]
    freq, response = complex_table("ac_y_pd.txt")
    params["c_gdp"] = fit.coupling(freq, response, *FAST) * total["pd"]

    freq, line = complex_table("ac_ibn.txt")
    line_total = fit.node_capacitance(freq, 1 / line, *FAST)[0]
    params["c_xb"] = share("ac_x_ibn.txt", "x") * line_total
    params["c_qb"] = share("ac_q_ibn.txt", "q") * line_total
    params["c_pdb"] = share("ac_pd_ibn.txt", "pd") * line_total
    params["c_ibn"] = line_total - params["c_xb"] - params["c_qb"] - params["c_pdb"]
    params["g_ibn"] = float(np.real(1 / line[0]))
    params["ibn_gain"] = params["g_ibn"] / op["ibn_fvf_light"]

    params["c_x"] = total["x"] - params["c_gd1"] - params["c_xb"]
    params["c_q"] = total["q"] - params["c_gdc"] - params["c_qb"]
    params["c_pd"] = total["pd"] - params["c_gdp"] - params["c_pdb"]
    if min(params[name] for name in ("c_vg", "c_gb", "c_x", "c_q", "c_pd", "c_ibn")) <= 0:
        raise BenchError("a node capacitance came out negative after its couplings were split off")
    freq, volts = complex_table("ac_gb.txt")
    params["r_gb"] = float(1 / np.real(1 / volts[0]))
    return params, error


# -----------------------------------------------------------------------------
# Droop path
# -----------------------------------------------------------------------------

def droop_run(runner, op, params):
    """Q and PD while VSENSE falls 100 mV in 20 ns with Y held, to fit C_Q and C_PD."""
    start, low = op["vout_light"], op["vout_light"] - RAMP
    extra = [f"vsn   SRC  0    pwl(0 {start:.6f} 20n {start:.6f} {20e-9 + RAMP_TIME:g} {low:.6f})",
             f"vy    {probe('y')} 0 {op['y_light']:.6f}"]
    body = forced_core(op, extra)
    control = ["tran 0.2n 120n 0 0.2n", "wrdata droop_sn.txt v(SRC)", f"wrdata droop_gb.txt v({probe('gb')})",
               f"wrdata droop_ibn.txt v({LINE})", f"wrdata droop_q.txt v({probe('q')})",
               f"wrdata droop_pd.txt v({probe('pd')})"]
    runner.run("droop", runner.deck("droop path", body, control))
    columns = [runner.table(f"droop_{name}.txt") for name in ("sn", "gb", "ibn", "q", "pd")]
    times = columns[0][:, 0]
    if any(len(column) != len(times) for column in columns):
        raise BenchError("the droop run's waveforms differ in length")
    c_q, c_pd, error = fit.fit_droop_capacitances(params, times, *(column[:, 1] for column in columns))
    return {"c_q": c_q, "c_pd": c_pd}, error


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


def undershoot(runner, name, text):
    log = runner.run(name, text)
    return runner.values(name, log, ["undershoot_mv"])["undershoot_mv"]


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
    laws, law_errors = device_runs(runner, devices, op)
    for name, law in laws.items():
        params.update({f"{name}_{key}": value for key, value in law.items()})
    params.update(sink_runs(runner, op, laws, vdd))
    capacitances, y_error = core_ac(runner, op, laws, vdd)
    params.update(capacitances)
    droop, droop_error = droop_run(runner, op, params)
    params.update(droop)
    params.update(ea_run(runner))
    divider, divider_residual, ratio = divider_run(runner, vdd)
    params.update(divider)

    quality = {"law_error": law_errors, "y_error": y_error, "droop_error_v": droop_error,
               "divider_residual": divider_residual, "op": op, "ratio": ratio.tolist(),
               "derived": derived(params, op)}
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


def derived(params, op):
    """Figures of the fitted model at the resting point, for the records."""
    law = {name: params[f"m1_{name}"] for name in fit.LAW}
    vsg, vsd = op["vout_light"] - op["vg_light"], op["vout_light"] - op["x_light"]
    threshold, limit = fit.droop_threshold(params, op["vout_light"], op["gb_light"], op["y_light"])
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
    model = undershoot(runner, "step_model", step_deck(vdd, top, [f"pre_osdi {folder / 'dinlo.osdi'}"]))
    transistors = undershoot(runner, "step_transistors",
                             step_deck(vdd, [f'.include "{header}"', f'.include "{netlist}"', f'.include "{TOP}"']))

    print(f"model_undershoot_mv = {model:.4f}")
    print(f"undershoot_mv = {transistors:.4f}")
    print(f"model_error_pct = {fit.error_pct(model, transistors):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, FitError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
