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


def runs(root):
    """[(group, seconds)] for every folder under root that holds a run.sp or a run.log."""
    root = Path(root)
    found = []
    for marker in sorted(set(root.rglob("run.sp")) | set(root.rglob("run.log"))):
        folder = marker.parent
        if any(entry[0] == folder for entry in found):
            continue
        # links into the checkout (the co-simulated sequencer) carry their target's time
        times = [path.lstat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
        parts = folder.relative_to(root).parts
        group = "/".join(parts[:-1]) if len(parts) > 1 else parts[0]
        found.append((folder, group, max(times) - min(times)))
    if not found:
        raise RunFolderError(f"{root}: no run folders")
    return [(group, seconds) for _, group, seconds in found]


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
