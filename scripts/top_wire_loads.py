#!/usr/bin/env python3
# =============================================================================
# top_wire_loads.py         Wire loads between the leaves, from the top cell
# =============================================================================

# Reads the flat extraction of the top cell and the extractions of the four
# leaves (signoff extract), and gives for each net between blocks the
# capacitance that the top cell's wiring adds: the net's whole capacitance
# in the flat netlist, less what each leaf's own extraction holds on the
# port that the net joins. The figures go by hand into the wrapper
# dinlo_loops of spice/dinlo.spice, with this run named beside them.
#
#   make wire-loads

import collections
import re
import sys
from pathlib import Path

EXTRACTED = Path("build/extracted")

# net of the wrapper: (net of the flat netlist, [(leaf, port), ...]); FB is
# one wire in the macro and two nets in the wrapper, which split it evenly
NETS = {
    "VCTRL":   ("VCTRL",   [("dinlo_ea", "OUT"), ("dinlo_core", "VCTRL")]),
    "FB":      ("FB",      [("dinlo_ea", "INN"), ("dinlo_divider", "TAP")]),
    "VREF":    ("VREF",    [("dinlo_ea", "INP")]),
    "ENB":     ("ENB",     [("dinlo_bias", "ENB"), ("dinlo_ea", "ENB")]),
    "IBN_EA":  ("IBN_EA",  [("dinlo_bias", "IBN_EA"), ("dinlo_ea", "IBN")]),
    "IBP_EA":  ("IBP_EA",  [("dinlo_bias", "IBP_EA"), ("dinlo_ea", "IBP")]),
    "IBN_SH":  ("IBN_SH",  [("dinlo_bias", "IBN_SH"),
                            ("dinlo_core", "IBN_SH")]),
    "IBN_FVF": ("IBN_FVF", [("dinlo_bias", "IBN_FVF"),
                            ("dinlo_core", "IBN_FVF")]),
    "IBP_FVF": ("IBP_FVF", [("dinlo_bias", "IBP_FVF"),
                            ("dinlo_core", "IBP_FVF")]),
    "VOUT":    ("VOUT",    [("dinlo_core", "VOUT"),
                            ("dinlo_divider", "VOUT")]),
}

CAP = re.compile(r"^\s*C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE number, with or without a scale letter."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower())
    if match is None:
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def net_caps(text):
    """Whole capacitance of each net, in F, keyed by the net's upper name."""
    caps = collections.Counter()
    seen = 0
    for line in text.splitlines():
        match = CAP.match(line)
        if not match or line.lstrip().lower().startswith(".control"):
            continue
        a, b, c = match.groups()
        c = value(c)
        seen += 1
        for net in {a.upper(), b.upper()}:
            caps[net] += c
    if seen == 0:
        raise ValueError("no capacitor in the netlist")
    return caps


def loads(flat, leaves):
    """Capacitance that the top cell's wiring adds to each wrapper net, F."""
    result = {}
    for name, (net, ports) in NETS.items():
        if net not in flat:
            raise KeyError(f"net {net} is not in the flat extraction")
        inside = 0.0
        for leaf, port in ports:
            if port not in leaves[leaf]:
                raise KeyError(f"port {port} is not in {leaf}")
            inside += leaves[leaf][port]
        result[name] = flat[net] - inside
    return result


def main():
    flat = net_caps((EXTRACTED / "dinlo.spice").read_text())
    leaves = {leaf: net_caps((EXTRACTED / f"{leaf}.spice").read_text())
              for leaf in ("dinlo_bias", "dinlo_ea", "dinlo_core",
                           "dinlo_divider")}
    print(f"{'net':10s} {'flat fF':>10s} {'leaves fF':>10s} {'wiring fF':>10s}")
    for name, added in loads(flat, leaves).items():
        net = NETS[name][0]
        print(f"{name:10s} {flat[net] * 1e15:10.1f} "
              f"{(flat[net] - added) * 1e15:10.1f} {added * 1e15:10.1f}")
        if added < 0:
            print(f"{name}: the leaves hold more than the macro", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
