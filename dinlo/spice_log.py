# =============================================================================
# spice_log.py              Printed figures of an ngspice log
# =============================================================================

import re

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def figures(text):
    """Every "name = number" line of an ngspice log; a later line wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            continue
    return found
