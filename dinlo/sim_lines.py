# =============================================================================
# sim_lines.py              Run lines that signoff sim prints, and rst tables
# =============================================================================

import re
import subprocess
import sys

# BENCH CORNER NAME=VALUE ...: FIGURE=VALUE, FIGURE=VALUE, ...
LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+) (?P<point>[^:]*): (?P<body>.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")


def runs(text, bench):
    """Each run line of one bench, as (point, figures).

    The point maps each NAME=VALUE word of the run's point to its text. A
    line whose body is not all figures (an ngspice error, a missing file)
    gives {"error": body}, so that a table shows it as a failure.
    """
    found = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        point = dict(word.split("=", 1) for word in match["point"].split() if "=" in word)
        point["corner"] = match["corner"]
        figures = {}
        for item in match["body"].split(", "):
            pair = PAIR.match(item.strip())
            try:
                figures[pair[1]] = float(pair[2])
            except (TypeError, ValueError):
                figures = {}
                break
        found.append((point, figures if figures else {"error": match["body"].strip()}))
    return found


def table(header, rows):
    """A simple rst table, its columns as wide as their widest cell."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule]


def failed_runs(failures, header, row):
    """The lines of a records file's section on runs that printed no figure."""
    if not failures:
        return ["Every run printed its figures."]
    return ["The following runs printed no figure.", ""] + table(header, [row(entry) for entry in failures])


def checked(figures, expected, done):
    """The figures of one run that a sweep expects, or an error in their place.

    figures is the run's entry from runs() or None when signoff printed no
    line for it; expected names the figures that the record needs; done is
    the finished signoff process, whose last line says why a run is missing.
    """
    if figures is None:
        tail = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        return {"error": f"no run line (exit {done.returncode}): {tail[0]}"}
    absent = [name for name in expected if name not in figures]
    if absent and "error" not in figures:
        return {**figures, "error": "not printed: " + ", ".join(absent)}
    return figures


def reported(failures, output, root):
    """The exit status of a records script once it has written its file."""
    print(f"wrote {output.relative_to(root)}")
    if failures:
        print(f"{len(failures)} runs gave no figure", file=sys.stderr)
        return 1
    return 0


def revision(root, paths):
    """The last commit that touched the paths, and whether they have changed since."""
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *paths], cwd=root,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return commit + (" with uncommitted changes" if dirty else "")
