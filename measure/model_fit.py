"""Block responses and model runs reduced to the model's parameters: pole fits, tone amplitudes, held values."""

import math
import re

import numpy as np

from .waveform import WaveformError

# the fits work in units of 100 MHz, so the normal equations stay well scaled
SCALE = 2 * math.pi * 1e8


def low_frequency_gain(freq, response, at=1e6):
    """The response at one frequency, made real: its magnitude with the sign of its real part."""
    if not freq[0] <= at <= freq[-1]:
        raise WaveformError(f"the response ({freq[0]:g} to {freq[-1]:g} Hz) does not reach {at:g} Hz")
    value = response[int(np.argmin(np.abs(np.log(freq / at))))]
    if not np.isfinite(value) or value == 0:
        raise WaveformError(f"the response at {at:g} Hz is {value}")
    return math.copysign(abs(value), value.real)


def fit_denominator(freq, response, order, top, bottom=1e6):
    """(gain, [a1, ..., an]) with response = gain / (1 + a1 s + ... + an s^n), s in units of SCALE.

    The gain is fixed at its low-frequency value and the denominator found by linear least
    squares on H D(s) = gain, weighted by 1/|H| so that each point counts by its relative error.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.shape != response.shape or not np.all(np.isfinite(response)):
        raise WaveformError("the response is garbled: wrong length or not finite")
    gain = low_frequency_gain(freq, response, bottom)
    inside = (freq >= bottom) & (freq <= top)
    if inside.sum() < 2 * order + 2:
        raise WaveformError(f"{inside.sum()} points between {bottom:g} and {top:g} Hz are too few for {order} poles")
    s = 1j * freq[inside] / SCALE * 2 * math.pi
    h = response[inside]
    columns = np.array([s ** k * h for k in range(1, order + 1)]).T
    weight = 1 / np.abs(h)
    rows = np.vstack([columns.real, columns.imag]) * np.concatenate([weight, weight])[:, None]
    target = np.concatenate([(gain - h).real, (gain - h).imag]) * np.concatenate([weight, weight])
    coefficients, *_ = np.linalg.lstsq(rows, target, rcond=None)
    return gain, list(coefficients)


def poles_hz(coefficients):
    """The poles of 1 + a1 s + ... in Hz, as positive numbers for the left half plane.

    A pole in the right half plane means a fit that is no model of a stable block, so it raises.
    """
    roots = np.roots(list(reversed(coefficients)) + [1]) * SCALE / (2 * math.pi)
    if len(roots) != len(coefficients) or np.any(roots.real >= 0):
        raise WaveformError(f"the fit gives poles {roots} outside the left half plane")
    return -roots


def single_pole(freq, response, top, bottom=1e6):
    """(gain, pole in Hz) of a block that one pole describes."""
    gain, coefficients = fit_denominator(freq, response, 1, top, bottom)
    (pole,) = poles_hz(coefficients)
    return gain, float(pole.real)


def pole_and_pair(freq, response, top, bottom=1e6):
    """(gain, real pole in Hz, pair's natural frequency in Hz, pair's Q) of a three-pole block.

    With three real poles the lowest stays single and the other two form the pair, whose Q is
    then under 0.5.
    """
    gain, coefficients = fit_denominator(freq, response, 3, top, bottom)
    poles = poles_hz(coefficients)
    real = poles[np.abs(poles.imag) < 1e-6 * np.abs(poles)]
    if len(real) == 3:
        single, *others = sorted(real.real)
        natural = math.sqrt(others[0] * others[1])
        return gain, single, natural, natural / (others[0] + others[1])
    (single,) = real.real
    pair = poles[np.abs(poles.imag) >= 1e-6 * np.abs(poles)][0]
    natural = abs(pair)
    return gain, float(single), natural, natural / (2 * pair.real)


def response_of(freq, gain, coefficients):
    s = 1j * np.asarray(freq) / SCALE * 2 * math.pi
    return gain / (1 + sum(a * s ** (k + 1) for k, a in enumerate(coefficients)))


def tone(time, signal, freq, start, periods):
    """(amplitude, mean) of a tone of known frequency over whole periods from start, by correlation.

    The samples must be evenly spaced with a whole number of them in a period, and the window
    is counted in samples, because a window bounded by times can gain or lose one sample to
    rounding and so bias the mean by a fraction of the tone.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or len(time) < 2 or not np.all(np.isfinite(signal)):
        raise WaveformError("the record is garbled: wrong length or not finite")
    spacing = np.diff(time)
    step = float(np.median(spacing))
    if step <= 0 or np.any(np.abs(spacing - step) > 1e-3 * step):
        raise WaveformError("the record is not evenly spaced")
    per_period = 1 / (freq * step)
    if abs(per_period - round(per_period)) > 1e-3 or round(per_period) < 8:
        raise WaveformError(f"the record's step of {step:g} s does not divide the tone's period in 8 or more")
    first = int(np.searchsorted(time, start - 1e-3 * step))
    count = round(per_period) * periods
    if first + count > len(time):
        raise WaveformError(f"the record does not hold {periods} whole periods at {freq:g} Hz from {start:g} s")
    phase = 2 * math.pi * freq * time[first:first + count]
    y = signal[first:first + count]
    in_phase = 2 * np.mean(y * np.sin(phase))
    quadrature = 2 * np.mean(y * np.cos(phase))
    return math.hypot(in_phase, quadrature), float(np.mean(y))


def sweep(text, count, label="tone"):
    """(freq, amplitude) from the model sweep's lines 'LABEL FREQ AMPLITUDE'; exactly count of them."""
    rows = re.findall(rf"(?m)^{re.escape(label)}\s+(\S+)\s+(\S+)\s*$", text)
    try:
        values = np.array([[float(freq), float(amplitude)] for freq, amplitude in rows])
    except ValueError:
        raise WaveformError("a tone line of the model sweep is not a pair of numbers") from None
    if len(rows) != count or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise WaveformError(f"the model sweep gave {len(rows)} valid tone lines, not {count}")
    order = np.argsort(values[:, 0])
    return values[order, 0], values[order, 1]


def held(time, signal, at, span=20e-9):
    """Mean of a signal over span ending at a time, inside the record."""
    inside = (time > at - span) & (time <= at)
    if at > time[-1] or at - span < time[0] or inside.sum() < 2:
        raise WaveformError(f"the record ({time[0]:g} to {time[-1]:g} s) does not hold {at:g} s")
    return float(np.mean(signal[inside]))


def drift_per_us(time, signal, start, stop):
    """Slope of a held signal, least squares from start to stop, in units a microsecond."""
    inside = (time >= start) & (time <= stop)
    if stop > time[-1] or inside.sum() < 8:
        raise WaveformError(f"the record does not cover {start:g} to {stop:g} s")
    slope, _ = np.polyfit(time[inside] * 1e6, signal[inside], 1)
    return float(slope)
