"""Sequencer through the stock OpenROAD flow: routing violations, then setup and hold slack at each corner."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
FINAL = ["6_final.v", "6_final.sdc", "6_final.spef", "6_final.odb", "6_final.gds"]

# The synchronisers' first stages take chirp_rst and gain_sel, which are false paths, so their
# D pins are the only endpoints that may stay unconstrained.
UNCONSTRAINED = re.compile(r"(sync_first|gain_first)\S*/D")


class FlowError(Exception):
    pass


def corner_libraries(config):
    """{corner: Liberty file name} from flow/config.mk's SLOW_LIB_FILES and FAST_LIB_FILES."""
    found = {}
    for corner in ("slow", "fast"):
        match = re.search(rf"(?m)^export {corner.upper()}_LIB_FILES\s*=\s*\$\(LIBERTY_DIR\)/(\S+)\s*$", config)
        if not match:
            raise FlowError(f"flow/config.mk names no {corner.upper()}_LIB_FILES in the kit's Liberty folder")
        found[corner] = match.group(1)
    return found


def route_violations(report):
    """Detailed routing's DRC errors and antenna violations, from the flow's 5_2_route.json."""
    try:
        metrics = json.loads(report)
        return int(metrics["detailedroute__route__drc_errors"]) + \
            int(metrics["detailedroute__antenna__violating__nets"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"the routing report holds no violation counts ({error})") from error


def derate(sdc):
    """Check that the constraints carry the 5% derate, early 0.95 and late 1.05."""
    for side, factor in (("early", 0.95), ("late", 1.05)):
        values = re.findall(rf"(?m)^set_timing_derate\s+-{side}\s+(\S+)\s*$", sdc)
        if len(values) != 1 or abs(float(values[0]) - factor) > 1e-6:
            raise FlowError(f"the SDC does not derate {side} paths by {factor}")


def setup_problems(log):
    """check_setup's warnings in an OpenSTA log, less the synchroniser's own endpoint."""
    match = re.search(r"(?ms)^begin check_setup\n(.*?)^end check_setup$", log)
    if not match:
        raise FlowError("check_setup did not run")
    problems = []
    warning = None
    for line in match.group(1).splitlines():
        if line.startswith("Warning:"):
            warning = line
            if "unconstrained endpoint" not in line:
                problems.append(line)
        elif line.strip() and warning and "unconstrained endpoint" in warning:
            if not UNCONSTRAINED.fullmatch(line.strip()):
                problems.append(f"unconstrained endpoint {line.strip()}")
        elif line.strip():
            problems.append(line.strip())
    return problems


def slack(log):
    """(worst setup slack, worst hold slack) in ns from report_worst_slack in an OpenSTA log."""
    found = []
    for side in ("max", "min"):
        values = re.findall(rf"(?m)^worst slack {side} (\S+)\s*$", log)
        if len(values) != 1:
            raise FlowError(f"worst {side} slack printed {len(values)} times, once expected")
        try:
            value = float(values[0])
        except ValueError as error:
            raise FlowError(f"worst {side} slack '{values[0]}' is not a number") from error
        if value != value or abs(value) > 1e6:
            raise FlowError(f"worst {side} slack '{values[0]}' is not a timed path")
        found.append(value)
    return tuple(found)


def run_flow(work, log):
    with open(log, "w") as output:
        done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT, stdout=output,
                              stderr=subprocess.STDOUT, timeout=1800)
    if done.returncode:
        raise FlowError(f"the flow exited with {done.returncode}; see {log}")


def corner_slack(folder, results, corner, library):
    path = Path(os.environ.get("PDK_ROOT", "")) / LIBERTY / library
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    environment = dict(os.environ, LIBERTY=str(path), RESULTS=str(results))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "slack.tcl")],
                          cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"sta_{corner}.log").write_text(log)
    if done.returncode or re.search(r"(?m)^Error", log):
        raise FlowError(f"OpenSTA failed at the {corner} corner; see {folder}/sta_{corner}.log")
    problems = setup_problems(log)
    if problems:
        raise FlowError(f"constraints incomplete at the {corner} corner: {'; '.join(problems)}")
    return slack(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--reuse", action="store_true", help="time a finished flow in the work folder")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    base = "sky130hd/sequencer/base"
    results = work / "results" / base

    try:
        libraries = corner_libraries((ROOT / "flow" / "config.mk").read_text())
        if not args.reuse:
            start = time.monotonic()
            run_flow(work, folder / "flow.log")
            print(f"# flow: {time.monotonic() - start:.0f} s wall time")
        for name in FINAL:
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {name}")
        route = work / "logs" / base / "5_2_route.json"
        if not route.is_file():
            raise FlowError(f"the flow wrote no {route.name}")
        derate((results / "6_final.sdc").read_text())
        figures = {"violations": route_violations(route.read_text())}
        for corner, library in libraries.items():
            setup, hold = corner_slack(folder, results, corner, library)
            figures[f"setup_{corner}_ns"] = setup
            figures[f"hold_{corner}_ns"] = hold
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"Error: {error}")
        return 1

    print(f"violations = {figures.pop('violations')}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
