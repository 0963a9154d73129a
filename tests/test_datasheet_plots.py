# =============================================================================
# test_datasheet_plots.py   Parsers and drawing of the datasheet plots
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from scripts.datasheet_plots import (SIZE_LIMIT, PlotError, draw_cload, draw_loop, draw_step, figures,
                                     folded_phase, load_edges, netlist_note, patch_deck, read_cload,
                                     read_wrdata, rising_edge, run_figures, spice_number)

CASES = Path(__file__).parent / "cases"


# -----------------------------------------------------------------------------
# Logs and decks
# -----------------------------------------------------------------------------

def test_figures_of_an_ngspice_log():
    found = figures((CASES / "plots_run.log").read_text())
    assert found["vpre"] == pytest.approx(1.2006)
    assert found["undershoot_mv"] == pytest.approx(85.65)
    assert "vend" not in found
    assert "TEMP" not in found


def test_signoff_line_with_figures():
    text = (CASES / "plots_signoff.log").read_text()
    assert run_figures(text, "step") == {"vpre": 1.2006, "vmin": 1.115, "undershoot_mv": 85.65}
    assert run_figures(text, "trim")["trim_code"] == 16


def test_signoff_line_with_a_fault():
    text = (CASES / "plots_signoff.log").read_text()
    assert run_figures(text, "loop") is None
    assert run_figures(text, "psrr") is None


def test_patch_places_saves_and_writes():
    deck = (CASES / "plots_run.sp").read_text()
    lines = patch_deck(deck, ["save v(en)"], ["wrdata step.txt v(vout)"]).splitlines()
    assert lines[lines.index(".control") + 1] == "save v(en)"
    end = lines.index(".endc")
    assert lines[end - 1] == "wrdata step.txt v(vout)"
    assert "set wr_singlescale" in lines[lines.index(".control"):end]
    assert lines[-1] == ".end"


def test_patch_needs_a_control_block():
    with pytest.raises(PlotError, match="control"):
        patch_deck("title\nr1 a 0 1k\n.end\n", [], ["wrdata a.txt v(a)"])


def test_spice_numbers():
    assert spice_number("5m") == pytest.approx(5e-3)
    assert spice_number("40.01u") == pytest.approx(40.01e-6)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("240") == 240
    with pytest.raises(PlotError):
        spice_number("fast")


def test_load_edges_of_the_step_deck():
    step, release = load_edges((CASES / "plots_run.sp").read_text())
    assert step == pytest.approx(40e-6)
    assert release == pytest.approx(50e-6)


def test_load_edges_read_the_step_size_from_its_parameter():
    deck = (CASES / "plots_run.sp").read_text().replace("40.01u 5m 50u 5m", "40.01u {istep} 50u {istep}")
    deck = ".param vdd=3.3 istep=2.5m\n" + deck
    assert load_edges(deck) == (pytest.approx(40e-6), pytest.approx(50e-6))
    with pytest.raises(PlotError):
        load_edges(deck.replace("istep=2.5m", "other=2.5m"))


def test_load_edges_read_an_edge_time_parameter():
    deck = (CASES / "plots_run.sp").read_text().replace(
        "40u 10u 40.01u 5m 50u 5m 50.01u 10u", "40u 10u {40u+tedge} {istep} 50u {istep} {50u+tedge} 10u")
    assert "{40u+tedge}" in deck
    deck = ".param vdd=3.3 istep=5m tedge=30n\n" + deck
    assert load_edges(deck) == (pytest.approx(40e-6), pytest.approx(50e-6))
    with pytest.raises(PlotError):
        load_edges(deck.replace("tedge=30n", "other=30n"))


def test_netlist_note():
    assert netlist_note("* The cells\n* dinlo_core, extracted by Magic\n.subckt dinlo_core").startswith("extracted")
    assert netlist_note(".subckt dinlo_core VIN VSS") == "dinlo_core schematic"


# -----------------------------------------------------------------------------
# Data files
# -----------------------------------------------------------------------------

def test_wrdata_columns_by_name():
    data = read_wrdata(CASES / "plots_step.txt")
    assert set(data) == {"time", "v(vout)"}
    assert len(data["time"]) == len(data["v(vout)"]) == 82
    assert data["time"][0] == pytest.approx(39e-6)
    assert 1.12 < data["v(vout)"].min() < 1.15


def test_missing_wrdata_fails():
    with pytest.raises(PlotError, match="no data file"):
        read_wrdata(CASES / "absent.txt")


def test_rising_edge_interpolates():
    time_s = np.array([0.0, 1.0, 2.0, 3.0])
    assert rising_edge(time_s, np.array([0.0, 0.0, 3.3, 3.3]), 1.65) == pytest.approx(1.5)
    with pytest.raises(PlotError):
        rising_edge(time_s, np.zeros(4), 1.65)


def test_phase_folds_to_the_margin():
    data = read_wrdata(CASES / "plots_loop_fast.txt")
    phase = folded_phase(data["frequency"], data["pfast"], 0.912e6, 65.5)
    assert np.interp(np.log10(0.912e6), np.log10(data["frequency"]), phase) == pytest.approx(-114.5, abs=2)
    assert phase[0] == pytest.approx(data["pfast"][0] - 360)


def test_cload_rows_by_corner():
    corners = read_cload(CASES / "plots_cload.csv")
    assert list(corners) == ["tt", "slow"]
    assert corners["slow"] == [(0.5, 131.0), (1.0, 97.0), (2.0, 71.0)]


def test_cload_missing_file_names_the_target(tmp_path):
    with pytest.raises(PlotError, match="make model-records"):
        read_cload(tmp_path / "cload.csv")


def test_cload_missing_column(tmp_path):
    path = tmp_path / "cload.csv"
    path.write_text("corner,cload_nf\ntt,1\n")
    with pytest.raises(PlotError, match="undershoot_mv"):
        read_cload(path)


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def test_step_plot(tmp_path):
    data = read_wrdata(CASES / "plots_step.txt")
    traces = [(("tt, step", "tt, release"), "#1f5fa8", data["time"], data["v(vout)"], 40e-6, 50e-6)]
    size = draw_step(traces, tmp_path / "step.png", "test input")
    assert 0 < size < SIZE_LIMIT


def test_loop_plot(tmp_path):
    data = read_wrdata(CASES / "plots_loop_fast.txt")
    phase = folded_phase(data["frequency"], data["pfast"], 0.912e6, 65.5)
    curves = [("fast loop, 5 mA", "#1f5fa8", "-", data["frequency"], data["gfast"], phase, 0.912e6, 65.5)]
    size = draw_loop(curves, tmp_path / "loop.png", "test input")
    assert 0 < size < SIZE_LIMIT


def test_cload_plot(tmp_path):
    size = draw_cload(read_cload(CASES / "plots_cload.csv"), tmp_path / "cload.png", "test input")
    assert 0 < size < SIZE_LIMIT
