"""PNG of the channel bench: differential input and output through a reset and a tone."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import waveform


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m measure.plot RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    folder, target = Path(argv[1]), Path(argv[2])
    time, (v_in, v_out) = waveform.read(folder / "tran.txt")
    phase_time, (phi1,) = waveform.read(folder / "phase.txt")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    top.plot(phase_time * 1e6, phi1, color="tab:gray")
    top.set_ylabel("phi1 (V)")
    bottom.plot(time * 1e6, v_in * 1e3, label="source, differential")
    bottom.plot(time * 1e6, v_out * 1e3, label="output, differential")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("mV")
    bottom.legend(loc="upper left", fontsize=8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.suptitle(f"channel bench, extracted amp_core with schematic blocks, {folder.name}", fontsize=10)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
