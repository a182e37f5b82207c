"""Recovery from source common-mode steps before a reset (cm_step bench)."""

import sys
from pathlib import Path

import numpy as np

from . import loop, stability, transient, waveform
from .post import first_fall, hold_start, in_mode, modes_held, need, report, step_gain
from .waveform import WaveformError

# cases in the deck's order: 1.5 to 0.3 V, 0.9 to 0.3 V, 0.9 to 1.5 V and 0.3 to 1.5 V
CASES = ["down12", "down06", "up06", "up12"]
# In the second chirp each channel steps back, so down12's channel makes the up12 step.
STEPPED_BACK = {"down12": "up12", "down06": "up06", "up06": "down06", "up12": "down12"}

# The check starts this long after the reset starts, as in the settling row.
CHECK = 1.0e-6
FINAL = 0.3e-6
# The final window ends this far ahead of the gain step, so no sample of its edge falls in it.
GUARD = 10e-9
GAIN_SETTLE = 0.25e-6
GAIN_SPAN = 0.1e-6
# The gain figure that picks the worst case is the one furthest from its mode's nominal gain,
# and it is printed on the 18 dB mode's scale.
NOMINAL_DB = 18.0
NOMINAL_30_DB = 30.0
# vgb has slewed once it stays within the wide band of its level before the step, and is back
# once it stays within the narrow one.
VGB_SLEWED = 100e-3
VGB_BACK = 10e-3
VGB_BEFORE = 0.1e-6


def case_figures(time, v_in, v_out, v_cm, t_reset, t_gain, stop):
    """(common-mode error up to stop, settling error, gain in dB) of one case."""
    check = t_reset + CHECK
    final_stop = t_gain - GUARD
    if final_stop - FINAL <= check:
        raise WaveformError(f"the gain step at {t_gain:g} s leaves no final window after the check at {check:g} s")
    _, cm = waveform.window(time, v_cm, check, stop, least=4)
    cm_err = float(cm[np.argmax(np.abs(cm))]) * 1e3
    settle = transient.settling_error_mv(time, v_out, check, final_stop - FINAL, final_stop)
    gain = step_gain(time, v_in, v_out, t_gain, GAIN_SETTLE, GAIN_SPAN)
    if gain <= 0:
        raise WaveformError(f"the gain step comes out with gain {gain:.3g}")
    return cm_err, settle, 20 * float(np.log10(gain))


def sample_start(folder, table, shift=0.0):
    """S_IN closing: phi1a rising after the reset pulse starts, from the recorded phase."""
    time, (phi1a,) = waveform.read(Path(folder) / "phase1a.txt")
    t_reset, = need(table, "t_reset")
    # a rising edge of phi1a is a falling edge of its negative
    return first_fall(time, -phi1a, t_reset + shift, -table.get("vdd", 1.8) / 2)


def vgb_return(time, vgb, t_dc, start, stop, band):
    """Time after start at which vgb stays within band of its level before the step at t_dc."""
    level = transient.mean(time, vgb, t_dc - VGB_BEFORE, t_dc)
    return transient.time_into_band(time, vgb, start, stop, level, band)


def figures(folder, table):
    """Each case in each mode, and the worst of both modes: the first chirp holds the 18 dB mode,
    the second, t_period later, the 30 dB mode."""
    t_period, = need(table, "t_period")
    modes_held(folder, table)
    errors, settles, deviations, slews, returns = [], [], [], [], []
    for suffix, shift, nominal in (("", 0.0, NOMINAL_DB), ("_30", t_period, NOMINAL_30_DB)):
        figure = dict(chirp_figures(folder, table, shift))
        for name, value in figure.items():
            yield in_mode(name, suffix), value
        errors += [figure[f"cm_err_{name}_mv"] for name in CASES]
        settles += [figure[f"settle_{name}_mv"] for name in CASES]
        deviations += [figure[f"gain_{name}_db"] - nominal for name in CASES]
        slews.append(figure["vgb_slew_us"])
        returns.append(figure["vgb_return_us"])
    yield "vgb_slew_us", max(slews)
    yield "vgb_return_us", max(returns)
    yield "cm_err_mv", abs(loop.worst(errors, low_is_bad=False))
    yield "settle_mv", abs(loop.worst(settles, low_is_bad=False))
    yield "gain_db", NOMINAL_DB + max(deviations, key=abs)


def chirp_figures(folder, table, shift):
    """Each case of the chirp whose reset starts shift after t_reset, named by the step that it makes."""
    t_dc, t_reset, t_gain, t_chirp = (value + shift for value in need(table, "t_dc", "t_reset", "t_gain", "t_chirp"))
    held = hold_start(folder, table, shift)
    if held > t_reset + CHECK:
        raise WaveformError(f"the hold starts at {held:g} s, after the check at {t_reset + CHECK:g} s")
    sample = sample_start(folder, table, shift)
    gains, slews, returns = [], [], []
    for channel in CASES:
        name = STEPPED_BACK[channel] if shift else channel
        time, signals = waveform.read(Path(folder) / f"{channel}.txt")
        if len(signals) != 4:
            raise WaveformError(f"{channel}.txt holds {len(signals)} signals, not 4")
        if time[-1] < t_chirp - 1e-12:
            raise WaveformError(f"{channel}.txt ends at {time[-1]:.4g} s, before {t_chirp:.4g} s")
        v_in, v_out, v_cm, vgb = signals
        cm_err, settle, gain = case_figures(time, v_in, v_out, v_cm, t_reset, t_gain, t_chirp)
        yield f"cm_err_{name}_mv", cm_err
        yield f"settle_{name}_mv", settle
        yield f"gain_{name}_db", gain
        slews.append(vgb_return(time, vgb, t_dc, sample, t_gain, VGB_SLEWED) * 1e6)
        returns.append(vgb_return(time, vgb, t_dc, sample, t_gain, VGB_BACK) * 1e6)
        yield f"vgb_slew_{name}_us", slews[-1]
        yield f"vgb_return_{name}_us", returns[-1]
        gains.append(gain)
    yield "vgb_slew_us", max(slews)
    yield "vgb_return_us", max(returns)
    yield "gain_low_db", min(gains)
    yield "gain_high_db", max(gains)


# The loops that the sample leans on, each broken at the gate of its feedback input: XB1 of the
# vgb buffer (the only gate on vgb) and the replica follower XMR1 of the vref amplifier (the
# only gate on vref).
BIAS_LOOPS = {
    "vgb": ("pm_vgb_deg", [(("gate", "vgb"), 1)]),
    "vref": ("pm_vref_deg", [(("gate", "vref"), 1)]),
}


def loops():
    """Phase margins of the vgb buffer and the vref amplifier in the sample and the hold state."""
    stability.PROBES.update(BIAS_LOOPS)
    return stability.main(["stability", *BIAS_LOOPS])


if __name__ == "__main__":
    if sys.argv[1:] == ["loops"]:
        sys.exit(loops())
    if sys.argv[1:]:
        print("usage: python3 -m measure.cm_step [loops]", file=sys.stderr)
        sys.exit(2)
    sys.exit(report("cm_step", figures))
