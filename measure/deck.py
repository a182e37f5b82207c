"""Decks that the command benches write around the channel, and their ngspice runs."""

import re
import subprocess
from pathlib import Path

from .waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent


def around_channel(header, netlist, state):
    """Deck lines: models, the cells (as text or an .include), the channel in its fixture, a phase state and a quiet source."""
    return [".options klu", f'.include "{header}"', netlist, f'.include "{ROOT}/spice/channel.spice"',
            f'.include "{ROOT}/benches/supply.spice"', f'.include "{ROOT}/benches/fixture.spice"', state,
            ".param vcm_in=0.9", "vsource_p srcp 0 dc {vcm_in}", "vsource_n srcn 0 dc {vcm_in}"]


def run(folder, name, lines):
    """Write NAME.sp in folder, run it, keep NAME.log, and return what ngspice printed."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?m)^\s*(Error|error:)", log):
        raise WaveformError(f"ngspice failed; see {folder / name}.log")
    return done.stdout
