"""Sequencer in Icarus: the self-checking testbench around the channel model, and the reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/sequencer.sv"]
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# run name: (testbench and its other sources, the count it must print, the count of samples)
RUNS = {
    "bench": (["tb/sequencer_tb.sv", "model/channel_model.sv"], "failures", "checks"),
    "reset": (["tb/sequencer_reset_tb.sv"], "unknowns", "samples"),
}


class BenchError(Exception):
    pass


def count(log, name):
    """The one value printed as 'name = N' in a testbench log."""
    found = re.findall(rf"(?m)^{name} = (\S*)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"'{name} = N' printed {len(found)} times, once expected")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def design_sources(netlist):
    """The sequencer's RTL, or a routed netlist with the kit's functional cell models."""
    if netlist is None:
        return [], [str(ROOT / path) for path in RTL]
    models = Path(os.environ.get("PDK_ROOT", "")) / CELL_MODELS
    cells = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for path in [Path(netlist), *cells]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], [str(Path(netlist).resolve())] + [str(cell) for cell in cells]


def run(folder, name, netlist=None, timeout=600):
    """Compile one testbench from source in folder, run it, keep NAME.log, and return the log."""
    sources, figure, samples = RUNS[name]
    defines, design = design_sources(netlist)
    command = ["iverilog", "-g2012", *defines, "-o", f"{name}.vvp",
               *[str(ROOT / path) for path in sources], *design]
    try:
        built = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
        if built.returncode:
            (folder / f"{name}.compile.log").write_text(built.stdout + built.stderr)
            raise BenchError(f"iverilog failed on the {name} testbench; see {folder / name}.compile.log")
        done = subprocess.run(["vvp", "-n", f"{name}.vvp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError as error:
        raise BenchError(f"{error.filename} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"the {name} testbench ran past {timeout} s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        raise BenchError(f"vvp exited with {done.returncode} on the {name} testbench; see {folder / name}.log")
    if count(log, samples) == 0:
        raise BenchError(f"the {name} testbench checked nothing")
    return count(log, figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="routed netlist to run in place of the RTL")
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "sequencer")
    folder.mkdir(parents=True, exist_ok=True)

    failed = False
    for name in RUNS:
        try:
            value = run(folder, name, args.netlist)
        except BenchError as error:
            print(f"Error: {error}")
            failed = True
            continue
        print(f"{RUNS[name][1]} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
