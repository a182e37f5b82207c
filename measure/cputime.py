"""Runs and seconds per bench of a whole sign-off run, read from the time stamps of its run folders.

Each ngspice run has one thread and its own folder, so the span from the first file written
in a folder to the last is the CPU time of that run, or a little more where runs share a core.
"""

import argparse
import statistics
import sys
from pathlib import Path


class RunFolderError(ValueError):
    """A run tree with no run folders in it."""


MARKERS = ("run.sp", "run.log", "command.log")


def group_of(parts):
    """spec/BENCH/POINT is BENCH, faults/NAME/run/spec/BENCH/POINT is the fault's run of BENCH."""
    if len(parts) >= 3 and parts[0] == "spec":
        return parts[1]
    if len(parts) >= 6 and parts[0] == "faults" and parts[3] == "spec":
        return f"fault {parts[1]}: {parts[4]}"
    return "/".join(parts[:-1]) or parts[0]


def runs(root):
    """[(group, seconds)] for every run folder under root: one that holds a deck's or a command's
    log and no other run folder below it (a fault's folder holds a whole run of its own)."""
    root = Path(root)
    folders = {marker.parent for name in MARKERS for marker in root.rglob(name)}
    leaves = [folder for folder in folders if not any(other != folder and folder in other.parents for other in folders)]
    if not leaves:
        raise RunFolderError(f"{root}: no run folders")
    found = []
    for folder in sorted(leaves):
        # links into the checkout (the co-simulated sequencer) carry their target's time
        times = [path.lstat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
        found.append((group_of(folder.relative_to(root).parts), max(times) - min(times)))
    return found


def table(entries):
    groups = {}
    for group, seconds in entries:
        groups.setdefault(group, []).append(seconds)
    lines = ["| Bench | Runs | Median s a run | CPU min |", "|---|---|---|---|"]
    total = 0.0
    for group in sorted(groups, key=lambda name: -sum(groups[name])):
        seconds = groups[group]
        total += sum(seconds)
        lines.append(f"| {group} | {len(seconds)} | {statistics.median(seconds):.1f} | {sum(seconds) / 60:.1f} |")
    lines.append(f"| total | {sum(len(value) for value in groups.values())} | | {total / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.cputime")
    parser.add_argument("root", nargs="+", help="a whole run's folder, such as build/signoff/frame_null")
    arguments = parser.parse_args(argv)
    try:
        for root in arguments.root:
            print(f"{root}\n\n{table(runs(root))}\n")
    except RunFolderError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
