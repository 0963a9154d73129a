#!/usr/bin/env python3
# =============================================================================
# bench_cpu.py              CPU time of each bench's runs
# =============================================================================

import argparse
import sys
from pathlib import Path

DECKS = ("*.sp", "*.cmd")
LOGS  = ("*.log",)


class RunError(Exception):
    pass


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def modification_times(folder, patterns):
    return [path.stat().st_mtime for pattern in patterns for path in folder.glob(pattern) if path.is_file()]


def run_seconds(folder):
    """Seconds from the run's first deck or command file to its last log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunError(f"{folder}: no run folder")
    starts = modification_times(folder, DECKS)
    ends = modification_times(folder, LOGS)
    if not starts or not ends:
        raise RunError(f"{folder}: no deck, command or log")
    span = max(ends) - min(starts)
    if span < 0:
        raise RunError(f"{folder}: last log older than the first deck")
    return span


def bench_runs(root):
    """Run times keyed by (configuration, bench), in sorted order."""
    signoff = Path(root) / "build" / "signoff"
    if not signoff.is_dir():
        raise RunError(f"{signoff}: no sign-off output")
    runs = {}
    for bench in sorted(signoff.glob("*/spec/*/")):
        folders = sorted(path for path in bench.iterdir() if path.is_dir())
        if not folders:
            raise RunError(f"{bench}: no run folder")
        configuration = bench.parent.parent.name
        runs[(configuration, bench.name)] = [run_seconds(folder) for folder in folders]
    if not runs:
        raise RunError(f"{signoff}: no bench run")
    return runs


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def table(runs):
    header = f"{'configuration':16s} {'bench':14s} {'runs':>5s} {'CPU min':>8s} {'s a run':>8s}"
    lines = [header, "-" * len(header)]
    count = 0
    seconds = 0.0
    for (configuration, bench), times in runs.items():
        total = sum(times)
        lines.append(f"{configuration:16s} {bench:14s} {len(times):5d} {total / 60:8.1f} {total / len(times):8.1f}")
        count += len(times)
        seconds += total
    lines.append("-" * len(header))
    lines.append(f"{'total':16s} {'':14s} {count:5d} {seconds / 60:8.1f} {seconds / count:8.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of each bench's runs under build/signoff")
    parser.add_argument("root", nargs="?", default=".", help="project root")
    args = parser.parse_args(argv)
    try:
        print(table(bench_runs(args.root)))
    except RunError as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
