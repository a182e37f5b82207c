"""Timing diagram of the sequencer through the testbench's first change of gain mode, from its VCD."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SCOPE = "sequencer_tb.dut"
TRACES = [("clk", "clk"), ("gain_sel", "gain_sel"), ("gain_sync", "gain_sel, synchronised"),
          ("chirp_rst", "chirp_rst"), ("reset_sync", "chirp_rst, synchronised"),
          ("phi1a", "phi1a"), ("phi1", "phi1"), ("phi2", "phi2"), ("valid", "valid"), ("gain_hi", "gain_hi")]
CAPTION = ("Sequencer RTL in its testbench, 0.6 us reset with gain_sel raised four clocks ahead "
           "(case mode_setup_met), make sequencer-timing")


def read_vcd(path, scope, names):
    """{name: [(time in ns, value 0 or 1), ...]} for one-bit signals of scope."""
    codes, changes, stack, time_ns, timescale_ns = {}, {}, [], 0.0, None
    with open(path) as vcd:
        words = iter(vcd.read().split())
    for word in words:
        if word == "$timescale":
            unit = next(words)
            if unit in ("1", "10", "100"):
                unit += next(words)
            scale = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
            number = unit.rstrip("afmnpsu")
            timescale_ns = float(number) * scale[unit[len(number):]]
        elif word == "$scope":
            next(words)
            stack.append(next(words))
        elif word == "$upscope":
            stack.pop()
        elif word == "$var":
            _, width, code, name = next(words), next(words), next(words), next(words)
            if ".".join(stack) == scope and name in names and width == "1":
                codes.setdefault(code, []).append(name)
                changes[name] = []
        elif word[0] in "bBrR":
            next(words)
        elif word.startswith("#"):
            time_ns = int(word[1:]) * timescale_ns
        elif word[0] in "01xz" and word[1:] in codes:
            for name in codes[word[1:]]:
                changes[name].append((time_ns, 1 if word[0] == "1" else 0))
    missing = [name for name in names if not changes.get(name)]
    if timescale_ns is None or missing:
        raise ValueError(f"{path} lacks a timescale or the signals {missing}")
    return changes


def level(changes, at):
    value = 0
    for time_ns, new in changes:
        if time_ns > at:
            break
        value = new
    return value


def main(argv):
    if len(argv) != 3:
        print("usage: timing_plot.py SEQUENCER_TB.vcd OUT.png", file=sys.stderr)
        return 2
    changes = read_vcd(argv[1], SCOPE, [name for name, _ in TRACES])

    # First rise of gain_hi, from the gain_sel change ahead of its reset up to valid
    mode = next(time for time, value in changes["gain_hi"] if value and time > 0)
    reset = max(time for time, value in changes["chirp_rst"] if value and time < mode)
    start = max(time for time, value in changes["gain_sel"] if value and time < reset)
    end = next(time for time, value in changes["valid"] if value and time > mode)
    low, high = start - 60.0, end + 80.0

    figure, axes = plt.subplots(figsize=(10, 4.6))
    for row, (name, label) in enumerate(TRACES):
        base = (len(TRACES) - 1 - row) * 1.5
        times = [low] + [time for time, _ in changes[name] if low < time < high] + [high]
        values = [level(changes[name], time) for time in times]
        axes.step(times, [base + value for value in values], where="post", linewidth=0.8 if name == "clk" else 1.4)
        axes.text(low - 15.0, base + 0.3, label, ha="right", va="center", fontsize=8)
    axes.set_xlim(low, high)
    axes.set_yticks([])
    axes.set_xlabel("time, ns")
    axes.set_title(CAPTION, fontsize=9)
    for side in ("left", "right", "top"):
        axes.spines[side].set_visible(False)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=130)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
