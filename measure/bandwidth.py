"""-3 dB bandwidth of a frequency response."""

import numpy as np

from .waveform import WaveformError


def gain_at(freq, gain_db, at):
    if not freq[0] <= at <= freq[-1]:
        raise WaveformError(f"the response ({freq[0]:g} to {freq[-1]:g} Hz) does not reach {at:g} Hz")
    return float(np.interp(np.log10(at), np.log10(freq), gain_db))


def bandwidth(freq, gain_db, reference=1e6, drop=3.0):
    """First frequency above the reference where the gain falls drop dB below its value there.

    The crossing is interpolated in log frequency. A response that never falls that far raises,
    because the bandwidth then lies beyond the sweep.
    """
    level = gain_at(freq, gain_db, reference) - drop
    above = np.nonzero(freq >= reference)[0]
    for k in above[1:]:
        if gain_db[k] <= level:
            low, high = gain_db[k - 1], gain_db[k]
            share = (low - level) / (low - high)
            return float(10 ** (np.log10(freq[k - 1]) + share * (np.log10(freq[k]) - np.log10(freq[k - 1]))))
    raise WaveformError(f"the gain never falls {drop:g} dB below its value at {reference:g} Hz within the sweep")
