"""Held offset and output common mode across overloads in the hold (overload bench)."""

import sys
from pathlib import Path

import numpy as np

from . import loop, transient, waveform
from .post import in_mode, modes_held, need, report, step_gain
from .waveform import WaveformError

# overloads in the deck's order, t_spacing apart from t_first; overload.txt holds the
# differential input and output, the output common mode and the higher of the two held gates
CASES = ("step_1", "step_2", "step_3", "step_4", "burst_5", "burst_6")
SIGNALS = ("in", "out", "cm", "held")

# quiet windows in s, from the start of the overload (BEFORE) and from its end (AFTER, CM)
BEFORE = (-0.3e-6, -0.1e-6)
AFTER = (1.0e-6, 1.2e-6)
CM = (0.9e-6, 1.1e-6)
# gain step, means over the span before it and after it once settled
GAIN_SETTLE = 0.25e-6
GAIN_SPAN = 0.2e-6
# held gates count as above the rail from this far over vdd, where S_OUT's PMOS starts to leak
ABOVE_RAIL = 0.1


def valid_through(folder, start, stop, vdd):
    """Raise unless valid is high from start to stop, so every window lies in one chirp's hold."""
    time, (_, valid) = waveform.read(Path(folder) / "phase.txt")
    times, levels = waveform.window(time, valid, start, stop, least=2)
    if np.any(levels < vdd / 2) or np.interp(start, time, valid) < vdd / 2:
        raise WaveformError(f"valid is low between {start:.4g} and {stop:.4g} s")


def time_above(time, signal, level, start, stop):
    """Time in s that signal spends above level between start and stop, by linear interpolation."""
    times, values = waveform.window(time, signal, start, stop, least=2)
    span = np.diff(times)
    high = values - level
    both = (high[:-1] > 0) & (high[1:] > 0)
    total = float(np.sum(span[both]))
    for k in np.nonzero((high[:-1] > 0) != (high[1:] > 0))[0]:
        fraction = max(high[k], high[k + 1]) / abs(high[k + 1] - high[k])
        total += float(span[k] * fraction)
    return total


def case_figures(time, signals, t_over, t_length, gain, vdd):
    """Offset shift (mV, input-referred), output common mode (mV off vdd/2), held peak (V) and
    time of the held node above vdd + ABOVE_RAIL (s) of the overload that starts at t_over."""
    _, v_out, v_cm, v_held = signals
    t_end = t_over + t_length
    before = transient.mean(time, v_out, t_over + BEFORE[0], t_over + BEFORE[1])
    after = transient.mean(time, v_out, t_end + AFTER[0], t_end + AFTER[1])
    cm = transient.mean(time, v_cm, t_end + CM[0], t_end + CM[1]) - vdd / 2
    peak = float(np.max(waveform.window(time, v_held, t_over, t_end + AFTER[1])[1]))
    above = time_above(time, v_held, vdd + ABOVE_RAIL, t_over, t_end + AFTER[1])
    return (after - before) / gain * 1e3, cm * 1e3, peak, above


def figures(folder, table):
    """Each case in each mode, and the worst of both modes: the first chirp holds the 18 dB mode,
    the second, t_period later, the 30 dB mode."""
    t_reset, t_chirp, t_period, t_stop, vdd = need(table, "t_reset", "t_chirp", "t_period", "t_stop", "vdd")
    modes_held(folder, table)
    time, signals = waveform.read(Path(folder) / "overload.txt")
    if len(signals) != len(SIGNALS):
        raise WaveformError(f"overload.txt holds {len(signals)} signals, not {len(SIGNALS)}")
    if time[-1] < t_stop * (1 - 1e-6):
        raise WaveformError(f"overload.txt ends at {time[-1]:.4g} s, before {t_stop:.4g} s")

    shifts, errors, peaks = [], [], []
    for mode, suffix, shift in (("18db", "", 0.0), ("30db", "_30", t_period)):
        found = list(chirp_figures(folder, table, time, signals, shift))
        for name, value in found:
            yield in_mode(name, suffix), value
        figure = dict(found)
        mode_shifts = [figure[f"shift_{name}_mv"] for name in CASES]
        mode_errors = [figure[f"cm_{name}_mv"] for name in CASES]
        yield f"shift_{mode}_mv", loop.worst(mode_shifts, low_is_bad=False)
        yield f"cm_{mode}_mv", abs(loop.worst(mode_errors, low_is_bad=False))
        shifts += mode_shifts
        errors += mode_errors
        peaks += [figure[f"held_peak_{name}_v"] for name in CASES]
    yield "shift_mv", loop.worst(shifts, low_is_bad=False)
    yield "cm_mv", abs(loop.worst(errors, low_is_bad=False))
    yield "held_margin_mv", (vdd - max(peaks)) * 1e3


def chirp_figures(folder, table, time, signals, shift):
    """The gain and each case of the chirp whose overloads start shift after t_first."""
    t_first, t_spacing, t_length, t_gain, t_chirp, vdd = need(table, "t_first", "t_spacing", "t_length", "t_gain",
                                                              "t_chirp", "vdd")
    starts = [shift + t_first + k * t_spacing for k in range(len(CASES))]
    t_gain += shift
    # each case's windows must end before the next overload and before the gain step
    if t_length + AFTER[1] > t_spacing + BEFORE[0] + 1e-12 or starts[-1] + t_length + AFTER[1] > t_gain:
        raise WaveformError("the windows of one overload run into the next overload or the gain step")
    if t_gain + GAIN_SETTLE + GAIN_SPAN > t_chirp + shift + 1e-12:
        raise WaveformError("the gain step's windows run past the end of the chirp")
    valid_through(folder, starts[0] + BEFORE[0], t_gain + GAIN_SETTLE + GAIN_SPAN, vdd)

    gain = step_gain(time, signals[0], signals[1], t_gain, GAIN_SETTLE, GAIN_SPAN)
    if not np.isfinite(gain) or gain <= 1:
        raise WaveformError(f"gain {gain:.4g} is no gain of the channel")
    yield "gain", gain
    for name, start in zip(CASES, starts):
        shift_mv, cm, peak, above = case_figures(time, signals, start, t_length, gain, vdd)
        yield f"shift_{name}_mv", shift_mv
        yield f"cm_{name}_mv", cm
        yield f"held_peak_{name}_v", peak
        yield f"held_above_{name}_ns", above * 1e9


if __name__ == "__main__":
    sys.exit(report("overload", figures))
