"""Held-node figures against the time step (make convergence).

Each transient bench whose figure rests on C_IN or C_OUT runs twice at its worst corner: with
its own settings, and with its largest step cut by four and reltol 1e-5. A figure has
converged when it moves by less than a tenth of its distance to its limit, and a held offset
also by less than 0.05 mV input-referred.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import cputime
from .overload import CASES as OVERLOAD_CASES
from .datasheet import DatasheetError, fill, load_config, revision

CONFIG = "signoff/frame_null.toml"
TIGHT = {"step_cut": 4, "rel_tol": 1e-5}
SHARE_OF_MARGIN = 0.1
HELD_MV = 0.05


@dataclass(frozen=True)
class Figure:
    name: str
    row: str
    held: bool = False


@dataclass(frozen=True)
class Bench:
    name: str
    corner: str
    at: tuple
    figures: tuple
    samples: int = 0

    def folder(self, out):
        """The bench's own folder under out, one for each point."""
        return Path(out) / "_".join([self.name, self.corner] + [f"{value:g}" for _, value in self.at])

    def label(self):
        words = [self.corner] + [f"{value:g} {'C' if name == 'temp' else 'V'}" for name, value in self.at]
        if self.samples:
            words.append(f"{self.samples} samples")
        return " ".join(words)


# shift_mv and cm_mv are the worse of both modes; each case is judged in each mode
OVERLOAD_FIGURES = ((Figure("shift_mv", "overload_shift", held=True), Figure("cm_mv", "overload_cm"))
                    + tuple(Figure(f"shift_{case}{mode}_mv", "overload_shift", held=True)
                            for mode in ("", "_30") for case in OVERLOAD_CASES))

# The worst corner of each bench's rows in the last whole run, which the 30 dB figures of the
# same runs share. The overload bench runs at the worst point of its common mode and at that of
# its shift on the tolerance before this one. signoff sim runs no fewer than two mismatch
# samples, so the offset and droop benches judge two.
BENCHES = (
    Bench("offset", "ff", (("temp", 85),),
          (Figure("offset_mv", "offset", held=True), Figure("offset_30_mv", "offset_30", held=True)), samples=2),
    Bench("droop", "ff", (("temp", 85),), (Figure("droop_mv", "droop", held=True),), samples=2),
    Bench("settle", "ss", (("temp", -40), ("vdd", 1.89)),
          (Figure("settle_mv", "settling"), Figure("settle_30_mv", "settling_30"))),
    Bench("channel", "ff", (("temp", -40), ("vdd", 1.71)),
          (Figure("tone_db", "channel_tone"), Figure("null_mv", "channel_null", held=True),
           Figure("tone_30_db", "channel_tone_30"), Figure("null_30_mv", "channel_null_30", held=True))),
    Bench("overload", "ss", (("temp", -40), ("vdd", 1.71)), OVERLOAD_FIGURES),
    Bench("overload", "ff", (("temp", 85), ("vdd", 1.71)), OVERLOAD_FIGURES),
    Bench("cm_step", "ss", (("temp", -40), ("vdd", 1.71)),
          (Figure("cm_err_mv", "cm_step_cm"), Figure("settle_mv", "cm_step_settle"), Figure("gain_db", "cm_step_gain"))),
    Bench("startup", "ss", (("temp", -40), ("vdd", 1.71)),
          (Figure("cm_err_mv", "startup"), Figure("first_hold_db", "startup_gain"))),
    Bench("hd3", "tt", (), (Figure("hd3_dbc", "hd3"), Figure("hd3_30_dbc", "hd3_30"))),
)


class ConvergenceError(ValueError):
    """A run that gave no figure, or runs that can't be paired."""


def margin(value, spec):
    """Distance of value to the nearer limit of its row (negative outside)."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    if not distances:
        raise ConvergenceError(f"row {spec['name']} has no limit")
    return min(distances)


def verdict(figure, spec, base, tight):
    """(converged, allowed move) of one figure under both settings."""
    allowed = SHARE_OF_MARGIN * min(margin(base, spec), margin(tight, spec))
    if figure.held:
        allowed = min(allowed, HELD_MV)
    return allowed > 0 and abs(tight - base) < allowed, allowed


def printed(folder):
    """Every 'name = number' line of a run folder's post.log."""
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise ConvergenceError(f"{folder}: no post.log")
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log.read_text(errors="replace")):
        try:
            found[name] = float(value)
        except ValueError:
            raise ConvergenceError(f"{log}: {name} = {value} is no number") from None
    return found


def point_name(folder):
    """A run folder's name without the settings that the tight run adds."""
    return re.sub(r"_(step_cut|rel_tol)_[^_]+", "", Path(folder).name)


def run_folders(out, bench):
    folders = sorted(path for path in (Path(out) / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise ConvergenceError(f"{out}: no run folder of {bench}")
    return folders


def command(bench, out, tight):
    words = ["signoff", "sim", CONFIG, bench.name, "--corner", bench.corner, "--out", str(out), "-j", "1"]
    for name, value in bench.at:
        words += ["--at", f"{name}={value:g}"]
    if bench.samples:
        words += ["--samples", str(bench.samples)]
    if tight:
        for name, value in TIGHT.items():
            words += ["--at", f"{name}={value:g}"]
    return words


def simulate(bench, out, tight):
    """One signoff sim into out, its output in out.log. Its exit code is not read, because the
    rows of other benches and those not built yet fail it; the figures are read from the runs."""
    out.parent.mkdir(parents=True, exist_ok=True)
    with Path(f"{out}.log").open("w") as stream:
        subprocess.run(command(bench, out, tight), stdout=stream, stderr=subprocess.STDOUT)


def judge(bench, base_out, tight_out, specs):
    """Table rows of one bench: a row per run folder and figure."""
    base_folders, tight_folders = run_folders(base_out, bench.name), run_folders(tight_out, bench.name)
    if [point_name(path) for path in base_folders] != [point_name(path) for path in tight_folders]:
        raise ConvergenceError(f"{bench.name}: the two runs hold different points")
    seconds = [sum(span for _, span in cputime.runs(out / "spec" / bench.name)) for out in (base_out, tight_out)]
    rows = []
    for base_folder, tight_folder in zip(base_folders, tight_folders):
        base, tight = printed(base_folder), printed(tight_folder)
        for figure in bench.figures:
            if figure.row not in specs:
                raise ConvergenceError(f"no row {figure.row} in {CONFIG}")
            if figure.name not in base or figure.name not in tight:
                raise ConvergenceError(f"{base_folder.name}: {bench.name} printed no {figure.name}")
            converged, allowed = verdict(figure, specs[figure.row], base[figure.name], tight[figure.name])
            rows.append((bench.name, point_name(base_folder), figure.name, base[figure.name], tight[figure.name],
                         allowed, converged))
    return rows, seconds


def table(results, stamp):
    """Markdown of every figure under both settings, with its verdict and each run's CPU seconds."""
    lines = [
        f"Written by `make convergence` (python3 -m measure.convergence) on {stamp}, extracted amp_core and the "
        "other blocks as schematics. Own settings against the largest step cut by four and reltol 1e-5. "
        "CPU s is the span of each bench's run folders, summed over its samples, with several runs sharing "
        "the machine.",
        "",
        "| Bench | Point | Figure | Own settings | Step / 4, reltol 1e-5 | Move | Allowed | Converged | CPU s own | CPU s tight |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    failed = 0
    for bench, outcome in results:
        if isinstance(outcome, str):
            failed += 1
            lines.append(f"| {bench.name} | {bench.label()} | | | | | | no: {outcome} | | |")
            continue
        rows, seconds = outcome
        for k, (name, point, figure, base, tight, allowed, converged) in enumerate(rows):
            failed += not converged
            cpu = (f"{seconds[0]:.1f} | {seconds[1]:.1f}") if k == 0 else " | "
            lines.append(f"| {name} | {point} | {figure} | {base:.6g} | {tight:.6g} | {tight - base:+.3g} "
                         f"| {allowed:.3g} | {'yes' if converged else 'no'} | {cpu} |")
    total = sum(len(outcome[0]) if not isinstance(outcome, str) else 1 for _, outcome in results)
    lines += ["", f"Result: {total - failed} of {total} figures converged."]
    return "\n".join(lines) + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.convergence")
    parser.add_argument("--out", default="build/convergence", help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=4, help="runs at once, each on one core")
    parser.add_argument("--notes", default="doc/design_notes.md", help="document whose convergence table is rewritten")
    parser.add_argument("--bench", action="append", help="only these benches (the notes are then left alone)")
    arguments = parser.parse_args(argv)
    chosen = [bench for bench in BENCHES if not arguments.bench or bench.name in arguments.bench]
    specs, _ = load_config(CONFIG)
    stamp = revision(Path("."))

    out = Path(arguments.out)
    jobs = [(bench, tight) for bench in chosen for tight in (False, True)]
    # the longest runs first, so the pool ends together
    jobs.sort(key=lambda job: job[0].name not in ("overload", "startup", "hd3"))
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        list(pool.map(lambda job: simulate(job[0], job[0].folder(out) / ("tight" if job[1] else "own"), job[1]), jobs))

    results = []
    for bench in chosen:
        try:
            results.append((bench, judge(bench, bench.folder(out) / "own", bench.folder(out) / "tight", specs)))
        except (ConvergenceError, cputime.RunFolderError) as error:
            results.append((bench, str(error)))

    text, failed = table(results, stamp)
    (out / "table.md").write_text(text)
    print(text)
    if not arguments.bench:
        notes = Path(arguments.notes)
        try:
            notes.write_text(fill(notes.read_text(), "convergence", text))
        except DatasheetError as error:
            print(f"Error: {error}", file=sys.stderr)
            return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
