# =============================================================================
# step_deck.py              The nominal load step, read from the step deck
# =============================================================================
#
# The step deck and its fixture give the nominal step as parameters (istep,
# tedge, cload). The damping rows run the same deck at other steps and
# arrays, so each record or plot of the nominal step sets these back with
# --at. They are read here, so that no script spells them again.
#
#   python -m dinlo.step_deck     prints the --at words of the nominal step

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = (ROOT / "benches" / "fixture.spice", ROOT / "benches" / "step.sp")
NAMES = ("istep", "tedge", "cload")
PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.I)


class DeckError(Exception):
    pass


def params(paths=DECKS):
    """Every NAME=VALUE of the .param lines of the decks; a later one wins."""
    found = {}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            match = PARAM.match(line)
            if match:
                found.update(re.findall(r"(\w+)\s*=\s*(\S+)", match[1]))
    return found


def nominal(paths=DECKS):
    """The nominal step's parameters, each as the deck writes it."""
    found = params(paths)
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise DeckError("no default in the step deck for " + ", ".join(missing))
    return {name: found[name] for name in NAMES}


def at_words(paths=DECKS):
    words = []
    for name, value in nominal(paths).items():
        words += ["--at", f"{name}={value}"]
    return words


if __name__ == "__main__":
    try:
        print(" ".join(at_words()))
    except (DeckError, OSError) as error:
        print(f"step_deck: {error}", file=sys.stderr)
        sys.exit(1)
