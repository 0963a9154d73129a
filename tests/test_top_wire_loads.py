# =============================================================================
# test_top_wire_loads.py    Wire loads between leaves from the top cell
# =============================================================================

import pytest

from scripts import top_wire_loads as loads


def test_capacitance_of_each_net_is_summed_over_its_capacitors():
    caps = loads.net_caps(open("tests/cases/wire_loads_flat.spice").read())
    assert caps["N"] == pytest.approx(30e-15)
    assert caps["XA_INNER"] == pytest.approx(14e-15)
    assert caps["VSS"] == pytest.approx(24e-15)


def test_the_leaves_own_capacitance_is_taken_off(monkeypatch):
    monkeypatch.setattr(loads, "NETS", {"N": ("N", [("a", "P"), ("b", "Q")])})
    flat = loads.net_caps(open("tests/cases/wire_loads_flat.spice").read())
    leaves = {"a": {"P": 10e-15}, "b": {"Q": 5e-15}}
    assert loads.loads(flat, leaves)["N"] == pytest.approx(15e-15)


def test_a_missing_net_or_port_fails(monkeypatch):
    monkeypatch.setattr(loads, "NETS", {"N": ("M", [("a", "P")])})
    with pytest.raises(KeyError):
        loads.loads({"N": 1e-15}, {"a": {"P": 1e-15}})
    monkeypatch.setattr(loads, "NETS", {"N": ("N", [("a", "R")])})
    with pytest.raises(KeyError):
        loads.loads({"N": 1e-15}, {"a": {"P": 1e-15}})


def test_a_netlist_without_capacitors_or_with_a_garbled_value_fails():
    with pytest.raises(ValueError):
        loads.net_caps(".subckt top A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(ValueError):
        loads.net_caps("C1 A B tenfemto\n")
