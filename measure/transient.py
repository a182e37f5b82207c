"""Offset, settling and tone figures from transient waveforms."""

import numpy as np

from .waveform import WaveformError, resample, window


def mean(t, v, start, stop):
    return float(np.mean(window(t, v, start, stop)[1]))


def input_offset_mv(t, v_diff, gain, start, stop):
    """Mean differential output over the window, referred to the input by a linear gain."""
    if not np.isfinite(gain) or gain <= 0:
        raise WaveformError(f"gain {gain!r} can't refer an offset to the input")
    return mean(t, v_diff, start, stop) / gain * 1e3


def settling_error_mv(t, v, check, final_start, final_stop):
    """Signed worst distance from the final value at or after check, in mV.

    The final value is the mean over the final window. The sign is that of v minus its final
    value at the worst point, so a rising edge that is still short of its end reads negative.
    """
    final = mean(t, v, final_start, final_stop)
    times, values = window(t, v, check, final_stop, least=2)
    values = np.concatenate(([np.interp(check, t, v)], values))
    error = values - final
    return float(error[np.argmax(np.abs(error))] * 1e3)


def settling_time(t, v, start, final_start, final_stop, band):
    """Time after start at which v enters its band about the final value for good.

    The final value is the mean over the final window. A waveform that is inside the band from
    start on reads 0; one that is outside it at the end of the record raises.
    """
    return time_into_band(t, v, start, final_stop, mean(t, v, final_start, final_stop), band)


def time_into_band(t, v, start, stop, level, band):
    """Time after start at which v comes within band of level for good, up to stop."""
    times, values = window(t, v, start, stop, least=2)
    outside = np.nonzero(np.abs(values - level) > band)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(values) - 1:
        raise WaveformError(f"still {abs(values[-1] - level) * 1e3:.3g} mV away from {level:.4g} V at {times[-1]:.4g} s")
    # the crossing into the band, interpolated between the last sample out and the first in
    before, after = abs(values[last] - level), abs(values[last + 1] - level)
    share = (before - band) / (before - after) if before != after else 0.0
    return float(times[last] + share * (times[last + 1] - times[last]) - start)


def _fit(t, v, freq, start, stop, harmonics):
    cycles = np.floor((stop - start) * freq + 1e-9)
    if cycles < 1:
        raise WaveformError(f"window {start:g} to {stop:g} holds no whole cycle of {freq:g} Hz")
    stop = start + cycles / freq
    grid, values = resample(t, v, start, stop, int(64 * harmonics * cycles))
    basis = [np.ones_like(grid)]
    for k in range(1, harmonics + 1):
        basis += [np.cos(2 * np.pi * k * freq * grid), np.sin(2 * np.pi * k * freq * grid)]
    weights = np.linalg.lstsq(np.array(basis).T, values, rcond=None)[0]
    return [float(np.hypot(weights[2 * k - 1], weights[2 * k])) for k in range(1, harmonics + 1)]


def amplitude(t, v, freq, start, stop):
    """Peak amplitude of the fundamental, fitted over the whole cycles of the window."""
    return _fit(t, v, freq, start, stop, 1)[0]


def tone_gain_db(t, v_in, v_out, freq, start, stop):
    a_in, a_out = amplitude(t, v_in, freq, start, stop), amplitude(t, v_out, freq, start, stop)
    if a_in <= 0 or a_out <= 0:
        raise WaveformError("no tone found")
    return float(20 * np.log10(a_out / a_in))


def hd3_dbc(t, v, freq, start, stop):
    first, _, third, *_ = _fit(t, v, freq, start, stop, 5)
    if first <= 0:
        raise WaveformError("no fundamental found")
    return float(20 * np.log10(max(third, 1e-12 * first) / first))
