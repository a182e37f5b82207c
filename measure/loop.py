"""Phase margin of a loop gain, and picking the worse of two states."""

import numpy as np

from .waveform import WaveformError


def phase_margin(freq, loop):
    """Phase margin in degrees: the least distance in phase from -1 at any unity crossing.

    loop is the complex loop gain T, with the loop's own inversion taken out, so that T is
    positive at DC and the closed loop goes as 1/(1 + T). The phase at a crossing is taken
    between -180 and 180 degrees, because a loop whose other half is open (two coupled
    common-mode loops) can turn more than half a circle before it crosses.
    """
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise WaveformError(f"the loop gain starts at {magnitude[0]:.3g}, below unity")
    if np.real(loop[0]) <= 0:
        raise WaveformError("the loop gain is not positive at the lowest frequency: wrong sign of the probe")
    margins = []
    for k in range(1, len(freq)):
        if (magnitude[k - 1] > 1) != (magnitude[k] > 1):
            share = np.log10(magnitude[k - 1]) / (np.log10(magnitude[k - 1]) - np.log10(magnitude[k]))
            crossing = loop[k - 1] * (loop[k] / loop[k - 1]) ** share
            margins.append(180 + float(np.degrees(np.angle(crossing))))
    if not margins:
        raise WaveformError("the loop gain never falls to unity within the sweep")
    return min(margins)


def worst(values, low_is_bad=True):
    """The worse of several figures: the lowest margin, or with low_is_bad false the largest magnitude."""
    values = list(values)
    if not values or not all(np.isfinite(values)):
        raise WaveformError(f"no figures to compare: {values!r}")
    return min(values) if low_is_bad else max(values, key=abs)


def double_injection(source_voltage, probe_current):
    """Loop gain from a probe of a voltage source Vi (plus side toward the loop's input) and a current source into its minus side.

    source_voltage is v(minus side) with Vi = 1 and no current injected; probe_current is i(Vi)
    with 1 A injected into the minus side and Vi = 0. Middlebrook's combination of the two
    return ratios is exact for a loop with loading in both directions.
    """
    voltage_ratio = -source_voltage / (source_voltage + 1)
    current_ratio = -(1 + probe_current) / probe_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
