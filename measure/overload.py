"""Held offset and output common mode across overloads in the hold (overload bench)."""

import sys
from pathlib import Path

import numpy as np

from . import loop, transient, waveform
from .post import need, report, step_gain
from .waveform import WaveformError

# cases in the deck's order, each file with the differential input and output, the output
# common mode and the higher of the two held driver gates
CASES = ("step_1", "step_2", "step_3", "step_4", "burst_5")
SIGNALS = ("in", "out", "cm", "held")

# quiet windows in s, from the start of the overload (BEFORE) and from its end (AFTER, CM)
BEFORE = (-0.3e-6, -0.1e-6)
AFTER = (1.0e-6, 1.2e-6)
CM = (0.9e-6, 1.1e-6)
# gain step, means over the span before it and after it once settled
GAIN_SETTLE = 0.25e-6
GAIN_SPAN = 0.2e-6


def valid_through(folder, start, stop, vdd):
    """Raise unless valid is high from start to stop, so every window lies in one chirp's hold."""
    time, (_, valid) = waveform.read(Path(folder) / "phase.txt")
    times, levels = waveform.window(time, valid, start, stop, least=2)
    if np.any(levels < vdd / 2) or np.interp(start, time, valid) < vdd / 2:
        raise WaveformError(f"valid is low between {start:.4g} and {stop:.4g} s")


def case_figures(time, signals, t_over, t_length, t_gain, vdd):
    """Offset shift (mV, input-referred), output common mode (mV off vdd/2) and held peak (V)."""
    v_in, v_out, v_cm, v_held = signals
    t_end = t_over + t_length
    if t_end + AFTER[1] > t_gain:
        raise WaveformError("the gain step falls inside the window after the overload")
    gain = step_gain(time, v_in, v_out, t_gain, GAIN_SETTLE, GAIN_SPAN)
    if not np.isfinite(gain) or gain <= 1:
        raise WaveformError(f"gain {gain:.4g} is no gain of the channel")
    before = transient.mean(time, v_out, t_over + BEFORE[0], t_over + BEFORE[1])
    after = transient.mean(time, v_out, t_end + AFTER[0], t_end + AFTER[1])
    cm = transient.mean(time, v_cm, t_end + CM[0], t_end + CM[1]) - vdd / 2
    peak = float(np.max(waveform.window(time, v_held, t_over, t_end + AFTER[1])[1]))
    return (after - before) / gain * 1e3, cm * 1e3, peak, gain


def figures(folder, table):
    t_over, t_length, t_gain, t_stop, vdd = need(table, "t_over", "t_length", "t_gain", "t_stop", "vdd")
    valid_through(folder, t_over + BEFORE[0], t_gain + GAIN_SETTLE + GAIN_SPAN, vdd)
    shifts, errors, peaks = [], [], []
    for name in CASES:
        time, signals = waveform.read(Path(folder) / f"case{name[-1]}.txt")
        if len(signals) != len(SIGNALS):
            raise WaveformError(f"case{name[-1]}.txt holds {len(signals)} signals, not {len(SIGNALS)}")
        if time[-1] < t_stop * (1 - 1e-6):
            raise WaveformError(f"case{name[-1]}.txt ends at {time[-1]:.4g} s, before {t_stop:.4g} s")
        shift, cm, peak, gain = case_figures(time, signals, t_over, t_length, t_gain, vdd)
        yield f"shift_{name}_mv", shift
        yield f"cm_{name}_mv", cm
        yield f"held_peak_{name}_v", peak
        yield f"gain_{name}", gain
        shifts.append(shift)
        errors.append(cm)
        peaks.append(peak)
    yield "shift_mv", loop.worst(shifts, low_is_bad=False)
    yield "cm_mv", abs(loop.worst(errors, low_is_bad=False))
    yield "held_margin_mv", (vdd - max(peaks)) * 1e3


if __name__ == "__main__":
    sys.exit(report("overload", figures))
