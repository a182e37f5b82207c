"""Settling of the common-mode loops after current kicks (cm_kick bench)."""

import sys
from pathlib import Path

import numpy as np

from . import loop, transient, waveform
from .post import need, report
from .waveform import WaveformError

# kicks in the deck's order: (node pair, current in A)
KICKS = [("ota", 20e-6), ("ota", 200e-6), ("ota", 1e-3), ("ota", -1e-3),
         ("sum", 20e-6), ("sum", 200e-6), ("sum", 1e-3), ("sum", -1e-3)]
# states in each mode, each a run of the deck
STATES = ("hold", "sample", "hold_30", "sample_30")
SIGNALS = ("ota_cm", "sum_cm", "ota_diff")
BAND = 1e-3
TAIL = 100e-9
# Each window ends this far ahead of the next kick, so no sample of that kick's edge falls in it.
GUARD = 2e-9


def settling_time(t, v, kick, stop, band):
    """Time after the kick at which v is back within band of its level before the kick, for good.

    The level is the mean over the TAIL before the kick. A waveform still outside the band at
    stop raises, so a loop that latches or rings on never reads as settled.
    """
    times, values = waveform.window(t, v, kick - TAIL, kick, least=4)
    level = float(np.mean(values[times < kick]))
    waveform.window(t, v, kick, stop, least=4)
    return transient.time_into_band(t, v, kick, stop, level, band)


def tail_pp(t, v, stop):
    """Peak-to-peak of v over the TAIL that ends at stop."""
    return float(np.ptp(waveform.window(t, v, stop - TAIL, stop, least=4)[1]))


def kick_figures(t, signals, first, gap):
    """Worst settling time and tail peak-to-peak of each kick window, over the signals."""
    if t[-1] < first + len(KICKS) * gap - 1e-12:
        raise WaveformError(f"the record ends at {t[-1]:.4g} s, before the last kick's window")
    for number, (pair, current) in enumerate(KICKS):
        kick = first + number * gap
        stop = kick + gap - GUARD
        times = [settling_time(t, v, kick, stop, BAND) for v in signals]
        spreads = [tail_pp(t, v, stop) for v in signals]
        yield pair, current, loop.worst(times, low_is_bad=False), loop.worst(spreads, low_is_bad=False)


def label(pair, current):
    sign = "neg" if current < 0 else ""
    return f"{pair}_{sign}{abs(current) * 1e6:.0f}ua"


def figures(folder, table):
    """Each kick in each state and mode, and the worst of all of them."""
    first, gap = need(table, "t_first", "t_gap")
    settle, spread = [], []
    for state in STATES:
        t, signals = waveform.read(Path(folder) / f"kick_{state}.txt")
        if len(signals) != len(SIGNALS):
            raise WaveformError(f"kick_{state}.txt holds {len(signals)} signals, not {len(SIGNALS)}")
        for pair, current, time, pp in kick_figures(t, signals, first, gap):
            yield f"settle_{state}_{label(pair, current)}_us", time * 1e6
            settle.append(time)
            spread.append(pp)
    yield "settle_us", loop.worst(settle, low_is_bad=False) * 1e6
    yield "tail_pp_mv", loop.worst(spread, low_is_bad=False) * 1e3


if __name__ == "__main__":
    sys.exit(report("cm_kick", figures))
