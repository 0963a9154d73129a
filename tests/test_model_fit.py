# =============================================================================
# test_model_fit.py         Model fits, bench helpers and pin decode
# =============================================================================

import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from dinlo import model_bench as bench
from dinlo import model_fit as fit
from dinlo import ring
from signals import REST, pulses, ring as damped, write_record

PMOS = {"k": 2.4e-5, "vt": 0.58, "s": 0.036, "n": 1.5, "lam": 0.09, "theta": 0.2, "sigma": 0.002}
NMOS = {"k": 1.1e-5, "vt": 0.63, "s": 0.033, "n": 1.5, "lam": 0.10, "theta": 0.15, "sigma": 0.018}


def sweep(law):
    vgs, vds = np.meshgrid(np.arange(0, 1.81, 0.05), np.arange(0, 3.01, 0.1))
    return vgs.ravel(), vds.ravel(), fit.mos(law, vgs.ravel(), vds.ravel())


# -----------------------------------------------------------------------------
# Device law
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("law", [PMOS, NMOS])
def test_device_law_recovered(law):
    vgs, vds, current = sweep(law)
    found, rms = fit.fit_device(vgs, vds, current)
    assert rms < 1e-3
    assert found["vt"] == pytest.approx(law["vt"], abs=5e-3)
    assert found["s"] == pytest.approx(law["s"], rel=0.02)
    points = (np.array([0.6, 0.8, 1.2]), np.array([0.2, 1.0, 2.0]))
    assert fit.mos(found, *points) == pytest.approx(fit.mos(law, *points), rel=0.01)


def test_device_law_distinguishes_a_doubled_device():
    vgs, vds, current = sweep(PMOS)
    found, _ = fit.fit_device(vgs, vds, 2 * current)
    assert fit.mos(found, 0.9, 1.0) == pytest.approx(2 * fit.mos(PMOS, 0.9, 1.0), rel=0.01)


def test_diode_takes_its_shape():
    volts = np.arange(0, 1.81, 0.05)
    diode = dict(NMOS, k=1.5e-6, vt=0.64)
    found, rms = fit.fit_device(volts, volts, fit.mos(diode, volts, volts), shape=NMOS)
    assert rms < 1e-3
    assert (found["n"], found["lam"], found["sigma"]) == (NMOS["n"], NMOS["lam"], NMOS["sigma"])
    assert found["vt"] == pytest.approx(0.64, abs=5e-3)


def test_device_sweep_without_current_fails():
    volts = np.linspace(0, 1, 20)
    with pytest.raises(fit.FitError, match="above"):
        fit.fit_device(volts, volts, np.zeros(20))


def test_device_sweep_with_a_gap_fails():
    vgs, vds, current = sweep(PMOS)
    current[7] = math.nan
    with pytest.raises(fit.FitError, match="not a number"):
        fit.fit_device(vgs, vds, current)


def test_conductance_at_zero_drain_voltage():
    strong = fit.conductance(PMOS, 1.3)
    assert strong > 0
    assert fit.conductance(PMOS, 0.3) < strong / 100


# -----------------------------------------------------------------------------
# Mirror outputs
# -----------------------------------------------------------------------------

def test_mirror_recovered():
    volts = np.arange(0.02, 1.6, 0.02)
    values = (45e-6, 0.3, 0.047)
    found = fit.fit_mirror(volts, fit.mirror(values, volts))
    assert found == pytest.approx(values, rel=0.01)


def test_mirror_without_current_fails():
    with pytest.raises(fit.FitError, match="no current"):
        fit.fit_mirror(np.linspace(0, 1, 10), np.zeros(10))


# -----------------------------------------------------------------------------
# Node admittances
# -----------------------------------------------------------------------------

def test_node_capacitance_of_an_rc():
    freq = np.logspace(6, 9, 31)
    found = fit.node_capacitance(freq, 25e-6 + 2j * math.pi * freq * 250e-15, 20e6, 200e6)
    assert found == pytest.approx((250e-15, 25e-6), rel=1e-6)


def test_node_capacitance_outside_the_sweep_fails():
    with pytest.raises(fit.FitError, match="no AC points"):
        fit.node_capacitance(np.logspace(3, 5, 10), np.ones(10), 20e6, 200e6)


def test_capacitance_matrix_recovered():
    freq = np.logspace(6, 9, 31)
    s = 2j * math.pi * freq[:, None, None]
    # two nodes with conductances, a coupling and a transconductance from the first into the second
    conductance = np.array([[20e-6, 0.0], [40e-6, 10e-6]])
    capacitance = np.array([[105e-15, -5e-15], [-5e-15, 55e-15]])
    admittance = conductance + s * capacitance
    found, _ = fit.capacitance_matrix(freq, np.linalg.inv(admittance), 20e6, 200e6)
    assert found == pytest.approx(np.array([[105e-15, 5e-15], [5e-15, 55e-15]]), rel=1e-6)

    # a held node with 7 fF to the first
    response = np.linalg.solve(admittance, (s[:, :, 0] * np.array([7e-15, 0.0]))[..., None])[..., 0]
    held = fit.held_coupling(freq, admittance, response, 20e6, 200e6)
    assert held == pytest.approx([7e-15, 0.0], abs=1e-21)


def test_y_network_recovered():
    freq = np.logspace(3, 9, 61)
    values = (0.70e-12, 0.25e-6, 30e-12, 55e-6, 0.07e-12)
    found, rms = fit.fit_y_network(freq, fit.y_network(values, freq))
    assert rms < 1e-4
    assert [found[name] for name in ("c_y", "g0", "c_z", "g_z", "c_zb")] == pytest.approx(values, rel=0.01)


def test_gate_capacitance_recovered():
    vsg = np.array([0.3, 0.56, 0.7, 0.8, 1.0, 1.3])
    values = (0.6e-12, 0.92e-12, 0.64, 0.1)
    found = fit.fit_gate_capacitance(vsg, fit.gate_capacitance(values, vsg))
    assert [found[name] for name in ("c_y0", "c_y1", "c_y_mid", "c_y_width")] == pytest.approx(values, rel=0.01)


# -----------------------------------------------------------------------------
# Error amplifier
# -----------------------------------------------------------------------------

EA = (19.4e-6, 10.9e-6, 10.6e-6, -60e-6)


def test_ea_recovered():
    vd = np.arange(-0.15, 0.15, 0.002)
    found = fit.fit_ea(vd, fit.ea_current(EA, vd))
    assert [found[name] for name in ("ea_gm", "ea_isrc", "ea_isnk")] == pytest.approx(EA[:3], rel=0.01)
    assert found["ea_voff"] == pytest.approx(EA[3], abs=2e-6)


def test_ea_with_its_inputs_swapped_fails():
    vd = np.arange(-0.15, 0.15, 0.002)
    with pytest.raises(fit.FitError, match="swapped"):
        fit.fit_ea(vd, -fit.ea_current(EA, vd))


def test_ea_that_never_crosses_zero_fails():
    vd = np.arange(-0.15, 0.15, 0.002)
    with pytest.raises(fit.FitError, match="sign"):
        fit.fit_ea(vd, fit.ea_current(EA, vd) + 20e-6)


# -----------------------------------------------------------------------------
# Divider
# -----------------------------------------------------------------------------

def test_divider_recovered():
    codes = np.arange(32)
    ratios = 1 / (1.92 + 0.005 * codes - 1e-6 * codes ** 2)
    found, residual = fit.fit_divider(codes, ratios)
    assert residual < 1e-12
    assert (found["div_g0"], found["div_g1"], found["div_g2"]) == pytest.approx((1.92, 0.005, -1e-6), rel=1e-6)


def test_divider_codes_in_either_order_agree():
    codes = np.arange(32)
    ratios = 1 / (1.92 + 0.005 * codes)
    forward, _ = fit.fit_divider(codes, ratios)
    backward, _ = fit.fit_divider(codes[::-1], ratios[::-1])
    assert forward == pytest.approx(backward)


def test_divider_with_a_missing_code_fails():
    codes = np.arange(31)
    with pytest.raises(fit.FitError, match="every code"):
        fit.fit_divider(codes, 1 / (1.92 + 0.005 * codes))


def test_divider_with_a_repeated_code_fails():
    codes = np.r_[np.arange(31), 30]
    with pytest.raises(fit.FitError, match="every code"):
        fit.fit_divider(codes, 1 / (1.92 + 0.005 * codes))


# -----------------------------------------------------------------------------
# Droop path
# -----------------------------------------------------------------------------

def droop_params():
    params = {"irs_i0": 0.9e-6, "irs_lam": 0.07, "irs_knee": 0.06, "r_f": 1.17e6, "r_d": 16e3,
              "c_nd": 40e-15, "c_d": 430e-15, "c_gdc": 3e-15, "c_gdi": 5e-15, "c_qh": 50e-15, "c_f": 2.2e-12, "c_gsg": 6e-15,
              "c_bh": 0.55e-12, "c_n1": 36e-15, "c_pd": 50e-15, "c_gdp": 4e-15, "c_ndp": 4e-15, "c_qhp": 4e-15,
              "c_sd": 12e-15, "ibn_gain": 18.6}
    laws = {"copy": dict(PMOS, k=2.4e-6), "nd": dict(NMOS, k=4.4e-7, vt=0.6), "mni": dict(NMOS, k=1.3e-6, vt=0.6),
            "msh": dict(PMOS, k=1.6e-6), "mcd": dict(PMOS, k=4e-7), "mcg": dict(PMOS, k=8e-7),
            "mr1": dict(PMOS, k=4e-7), "mr2": dict(PMOS, k=1.6e-6), "md": dict(NMOS, k=1.5e-6, vt=0.64),
            "mpd": dict(NMOS, k=9e-6)}
    for name, law in laws.items():
        params.update({f"{name}_{key}": value for key, value in law.items()})
    return params


VIN = 3.3
GUESS = [0.7, 2.5, 2.5, 1.7, 2.6, 0.5, 0.0]


def droop_waveforms(params):
    times = np.arange(0, 80e-9, 0.5e-9)
    vsense = np.interp(times, [0, 10e-9, 30e-9, 80e-9], [1.19, 1.19, 1.09, 1.09])
    gate = np.full_like(times, 0.556)
    line = np.interp(times, [0, 10e-9, 30e-9, 80e-9], [0.645, 0.645, 0.634, 0.640])
    rest = fit.droop_rest(params, VIN, 1.19, 0.556, GUESS)
    states = fit.droop_path(params, times, VIN, vsense, gate, line, rest)
    return times, vsense, gate, line, dict(zip(fit.DROOP_NODES, states))


def test_droop_rest_splits_the_sink():
    params = droop_params()
    laws = fit.droop_laws(params)
    nd, qh, qf, vbh, n1, pd, sd = fit.droop_rest(params, VIN, 1.19, 0.556, GUESS)
    assert qf == pytest.approx(qh, abs=1e-6)
    diode = fit.mos(laws["mcd"], VIN - qh, VIN - qh)
    held = fit.mos(laws["msh"], VIN - qf, VIN - qh)
    assert held / diode == pytest.approx(4.0, rel=0.1)
    assert fit.mos(laws["mcg"], qh - vbh, qh - pd) < diode / 10


def test_droop_capacitances_recovered():
    params = droop_params()
    times, vsense, gate, line, observed = droop_waveforms(params)
    assert observed["pd"][-1] > observed["pd"][0] + 0.3 and observed["qh"][-1] > observed["qh"][0]
    guess = dict(params, c_qh=30e-15, c_pd=80e-15)
    fitted, rms = fit.fit_droop_capacitances(guess, times, VIN, vsense, gate, line, observed)
    assert rms < 1e-3
    assert (fitted["c_qh"], fitted["c_pd"]) == pytest.approx((50e-15, 50e-15), rel=0.02)


def test_sense_slope_pulls_nd_through_c_d():
    params = droop_params()
    times, vsense, gate, line, observed = droop_waveforms(params)
    rest = [observed[name][0] for name in fit.DROOP_NODES]
    without = fit.droop_path(dict(params, c_d=1e-18), times, VIN, vsense, gate, line, rest)
    nd, qh = fit.DROOP_NODES.index("nd"), fit.DROOP_NODES.index("qh")
    early = (times > 10e-9) & (times <= 14e-9)
    assert np.all(observed["nd"][early] < without[nd][early])
    assert np.all(observed["qh"][early] > without[qh][early])


def test_bias_line_moves_the_replica_gate():
    params = droop_params()
    times = np.arange(0, 120e-9, 0.5e-9)
    vsense = np.full_like(times, 1.19)
    gate = np.full_like(times, 0.556)
    still = np.full_like(times, 0.645)
    raised = np.interp(times, [0, 20e-9, 40e-9, 120e-9], [0.645, 0.645, 0.655, 0.655])
    rest = fit.droop_rest(params, VIN, 1.19, 0.556, GUESS)
    vbh = fit.DROOP_NODES.index("vbh")
    held = fit.droop_path(params, times, VIN, vsense, gate, still, rest)
    pulled = fit.droop_path(params, times, VIN, vsense, gate, raised, rest)
    assert held[vbh][-1] == pytest.approx(rest[vbh], abs=1e-4)
    assert pulled[vbh][-1] < held[vbh][-1] - 5e-3


def test_droop_threshold_and_limit():
    params = droop_params()
    rest = 1.19
    threshold, limit = fit.droop_threshold(params, VIN, rest, 0.556, 2.7, GUESS)
    assert 0 < threshold < 0.1
    state = fit.droop_rest(params, VIN, rest, 0.556, GUESS)
    qf = state[fit.DROOP_NODES.index("qf")]
    before = fit.droop_rest(params, VIN, rest - threshold + 1e-3, 0.556, state, held=qf)
    at = fit.droop_rest(params, VIN, rest - threshold, 0.556, state, held=qf)
    assert fit.droop_pulldown(params, 2.7, before) < 10e-6
    assert limit > fit.droop_pulldown(params, 2.7, at)


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def test_error_pct_known_answer():
    assert fit.error_pct(82.0, 100.0) == pytest.approx(18.0)
    assert fit.error_pct(118.0, 100.0) == pytest.approx(18.0)


def test_error_pct_is_relative_to_the_transistors():
    assert fit.error_pct(80.0, 100.0) == pytest.approx(20.0)
    assert fit.error_pct(100.0, 80.0) == pytest.approx(25.0)


@pytest.mark.parametrize("model, transistors", [(None, 85.0), (85.0, None), (math.nan, 85.0), (85.0, 0.0)])
def test_error_pct_without_both_figures_fails(model, transistors):
    with pytest.raises(fit.FitError):
        fit.error_pct(model, transistors)


# -----------------------------------------------------------------------------
# Bench helpers
# -----------------------------------------------------------------------------

CORE = """.subckt dinlo_core VIN VSS VOUT VSENSE VCTRL EN IBN_SH IBN_FVF IBP_FVF
X1 VIN y VOUT VIN sg13_hv_pmos ad=1p w=10u l=0.4u
X2 VOUT y VIN VIN sg13_hv_pmos ad=1p w=10u l=0.4u
X3 VSENSE vg x VSENSE sg13_hv_pmos w=8u l=0.45u
X4 x vg VSENSE VSENSE sg13_hv_pmos w=8u l=0.45u
X5 vg vg VCTRL VCTRL sg13_hv_pmos w=8u l=0.45u
X6 xfvf_qh xfvf_qh VIN VIN sg13_hv_pmos w=8u l=1u
X7 VSS x x VSS sg13_hv_nmos w=2u l=0.45u
X8 xfvf_pu x VSS VSS sg13_hv_nmos w=4u l=0.45u
X9 xfvf_pu xfvf_pu VIN VIN sg13_hv_pmos w=5u l=0.45u
X10 y xfvf_pu VIN VIN sg13_hv_pmos w=20u l=0.45u
C1 y VSS 1f
.ends dinlo_core
"""


def test_device_lines_renamed_to_the_sweep_ports():
    devices = bench.core_devices(CORE)
    lines = bench.device_lines(devices, "pass")
    assert lines == ["X1 s g d s sg13_hv_pmos ad=1p w=10u l=0.4u", "X2 d g s s sg13_hv_pmos ad=1p w=10u l=0.4u"]
    assert bench.device_lines(devices, "mcd") == ["X6 d d s s sg13_hv_pmos w=8u l=1u"]
    assert bench.device_lines(devices, "mxd") == ["X7 s d d s sg13_hv_nmos w=2u l=0.45u"]


def test_missing_device_fails():
    with pytest.raises(bench.BenchError, match="no device mz"):
        bench.device_lines(bench.core_devices(CORE), "mz")


def test_schematic_core_is_refused():
    with pytest.raises(bench.BenchError, match="extracted"):
        bench.core_devices(".subckt dinlo_core A B\nxfvf A B dinlo_fvf\n.ends\n")


def test_width_ratios():
    found = bench.ratios(bench.core_devices(CORE))
    assert found["ls_ratio"] == pytest.approx(0.5)
    assert found["pu_ratio"] == pytest.approx(8.0)


def test_values_missing_and_garbled_fail(tmp_path):
    runner = bench.Runner(tmp_path, "h", "n", 3.3)
    assert runner.values("x", "undershoot_mv = 8.5e+01\n", ["undershoot_mv"]) == {"undershoot_mv": 85.0}
    with pytest.raises(bench.BenchError, match="undershoot_mv"):
        runner.values("x", "settle_mv = 4.0\n", ["undershoot_mv"])
    with pytest.raises(bench.BenchError, match="undershoot_mv"):
        runner.values("x", "undershoot_mv = failed\n", ["undershoot_mv"])


def test_table_with_too_few_rows_fails(tmp_path):
    (tmp_path / "a.txt").write_text("0 1\n1 2\n")
    runner = bench.Runner(tmp_path, "h", "n", 3.3)
    assert runner.table("a.txt", rows=2).shape == (2, 2)
    with pytest.raises(bench.BenchError, match="rows"):
        runner.table("a.txt", rows=3)
    with pytest.raises(bench.BenchError, match="not written"):
        runner.table("b.txt")


def test_step_deck_keeps_the_bench_and_sets_the_corner():
    text = bench.step_deck(2.7, ['.include "model.spice"'], ["pre_osdi /x/dinlo.osdi"])
    assert text.splitlines()[0] == bench.STEP.read_text().splitlines()[0]
    assert f'.include "{bench.FIXTURE}"' in text and '.include "model.spice"' in text
    assert text.index(".param vdd=3.3") < text.index(".param vdd=2.7")
    assert text.index("pre_osdi /x/dinlo.osdi") < text.index("tran ")
    assert "iload" in text and "set num_threads=1" in text


def test_step_deck_without_its_record_fails(tmp_path, monkeypatch):
    deck = tmp_path / "step.sp"
    deck.write_text(bench.STEP.read_text().replace(f"wrdata {bench.RECORD}", "wrdata other.txt"))
    monkeypatch.setattr(bench, "STEP", deck)
    with pytest.raises(bench.BenchError, match=bench.RECORD):
        bench.step_deck(3.3, ['.include "model.spice"'])


def test_step_runs_keep_their_records_and_read_the_ring(tmp_path, monkeypatch):
    time = np.arange(0, 60e-6, 5e-9)
    load = pulses(time, [40e-6], [50e-6])
    rings = {"step_model": 0.3, "step_transistors": 0.1}

    def fake(name, text):
        vout = REST + damped(time - 40e-6, rings[name], 0.08) - damped(time - 50e-6, rings[name], 0.05)
        write_record(tmp_path / bench.RECORD, time, vout, load)
        return "undershoot_mv = 80.0\n"

    runner = bench.Runner(tmp_path, "h", "n", 3.3)
    monkeypatch.setattr(runner, "run", fake)
    found = {name: bench.step_run(runner, name, "") for name in rings}
    for name, zeta in rings.items():
        time_read, (vout, load_read) = ring.read_record(tmp_path / f"{name}_vout.txt", 2)
        assert found[name] == dict(ring.figures(time_read, vout, load_read), undershoot_mv=80.0)
    assert found["step_model"]["ring_decay"] < found["step_transistors"]["ring_decay"]
    assert not (tmp_path / bench.RECORD).exists()


def test_simulator_options_without_the_seed():
    header = "* tt\n.lib x mos_tt\n.option seed=3 method=gear reltol=1e-4\n.temp 27\n"
    assert bench.simulator_options(header) == [".option method=gear reltol=1e-4"]
    with pytest.raises(bench.BenchError, match="option"):
        bench.simulator_options(".lib x mos_tt\n")


def test_fit_and_model_agree_on_parameters():
    declared = bench.model_parameters()
    assert {"pass_k", "c_y0", "ea_gm", "div_g0", "vb2"} <= declared
    bench.check_complete({name: 1.0 for name in declared})
    with pytest.raises(bench.BenchError, match="unset pass_k"):
        bench.check_complete({name: 1.0 for name in declared - {"pass_k"}})
    with pytest.raises(bench.BenchError, match="unknown c_y"):
        bench.check_complete({name: 1.0 for name in declared | {"c_y"}})
    with pytest.raises(bench.BenchError, match="no number"):
        bench.check_complete({name: math.nan if name == "r_z" else 1.0 for name in declared})


def test_model_card_holds_every_value():
    card = bench.model_card({"a_b": 1.5, "c": 2e-12})
    assert card.startswith(".model dinlo_fit dinlo_va")
    assert "a_b=1.5" in card and "c=2e-12" in card


# -----------------------------------------------------------------------------
# Pin decode of the compiled model
# -----------------------------------------------------------------------------

def decode_deck(osdi, codes, vdd=3.3):
    """One model per code, each regulating into its own array, with the trim pins at 0 or VIN."""
    lines = ["dinlo model trim decode", f"vsup VIN 0 {vdd}", "vref VREF 0 0.6"]
    for code in codes:
        pins = " ".join(f"P{code}_{bit}" for bit in range(4, -1, -1))
        lines += [f"vp{code}_{bit} P{code}_{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5)]
        lines += [f"n{code} VIN 0 OUT{code} OUT{code} VREF VIN {pins} dinlo_default",
                  f"c{code} OUT{code} 0 1n", f"i{code} OUT{code} 0 10u"]
    lines += [".model dinlo_default dinlo_va", ".control", f"pre_osdi {osdi}", "set num_threads=1",
              "tran 0.1u 60u 0 0.1u uic"]
    lines += [f"meas tran out_{code} avg v(OUT{code}) from=55u to=60u" for code in codes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def test_trim_pins_step_the_output_by_the_divider_ratio(tmp_path):
    assert shutil.which("openvaf") and shutil.which("ngspice"), "openvaf and ngspice are needed"
    osdi = bench.compile_model(tmp_path)
    codes = list(range(32))
    (tmp_path / "decode.sp").write_text(decode_deck(osdi, codes))
    done = subprocess.run(["ngspice", "-b", "decode.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    runner = bench.Runner(tmp_path, "h", "n", 3.3)
    found = runner.values("decode", done.stdout, [f"out_{code}" for code in codes])
    vout = np.array([found[f"out_{code}"] for code in codes])

    # The model's defaults are its fit at tt, so the steps follow its own divider.
    text = bench.MODEL.read_text()
    default = {name: float(value) for name, value in
               re.findall(r"parameter real (div_g\d)\s*=\s*(\S+);", text)}
    expected = 0.6 * fit.divider_gain(default, np.array(codes))
    assert np.max(np.abs(vout - expected)) < 2e-3
    steps = np.diff(vout)
    assert np.all(steps > 2e-3) and np.all(steps < 4e-3)


# -----------------------------------------------------------------------------
# Run logs
# -----------------------------------------------------------------------------

def test_gmin_stepping_that_source_stepping_rescues_is_no_failure():
    log = ("Warning: Dynamic gmin stepping failed\n"
           "Warning: True gmin stepping failed\n"
           "Note: Starting source stepping\n"
           "Note: Source stepping completed\n"
           "undershoot_mv = 7.8807000000e+01\n")
    assert bench.failure(log) is None


def test_failed_source_stepping_and_aborted_runs_are_failures():
    assert bench.failure("Warning: source stepping failed\n")
    assert bench.failure("doAnalyses: TRAN:  Timestep too small; time = 4.3e-05\n"
                         "tran simulation(s) aborted\n")
    assert bench.failure("Warning: Dynamic gmin stepping failed\nError: no convergence\n")
