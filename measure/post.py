"""Figures of one bench run, printed as 'name = number' for the sign-off tool."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import bandwidth, loop, transient, waveform
from .waveform import WaveformError


def parameters(folder):
    """The .param values of the deck that ran; the last definition wins, as in ngspice."""
    found = {}
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise WaveformError(f"{deck}: no deck")
    for line in re.findall(r"(?im)^\.param\s+(.*)$", deck.read_text()):
        for name, value in re.findall(r"(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?=\s|$)", line):
            found[name.lower()] = float(value)
    return found


def need(table, *names):
    missing = [name for name in names if name not in table]
    if missing:
        raise WaveformError(f"the deck sets no .param {', '.join(missing)}")
    return [table[name] for name in names]


def first_fall(time, logic, after, level):
    """Time of the first falling crossing of level after the given time."""
    for k in np.nonzero(time > after)[0]:
        if logic[k - 1] >= level > logic[k]:
            return float(time[k - 1] + (logic[k - 1] - level) / (logic[k - 1] - logic[k]) * (time[k] - time[k - 1]))
    raise WaveformError(f"no falling edge after {after:g} s")


def step_gain(time, v_in, v_out, at, settle, span):
    """Linear gain from the change of a DC step: means over span before it and after it has settled."""
    before_in, before_out = (transient.mean(time, v, at - span, at) for v in (v_in, v_out))
    after_in, after_out = (transient.mean(time, v, at + settle, at + settle + span) for v in (v_in, v_out))
    if abs(after_in - before_in) < 1e-6:
        raise WaveformError("the input step is missing")
    return (after_out - before_out) / (after_in - before_in)


def hold_start(folder, table, shift=0.0):
    """The end of the sample: phi1 falling after the reset pulse at t_reset plus shift, from the recorded phase."""
    time, (phi1,) = waveform.read(Path(folder) / "phase.txt")
    return first_fall(time, phi1, need(table, "t_reset")[0] + shift, table.get("vdd", 1.8) / 2)


def ac(folder, table):
    """Bandwidth of each mode, the gain step between them, and each pinned gain against a real hold."""
    sweep, (gain_db,) = waveform.read(Path(folder) / "ac.txt")
    sweep_30, (gain_30_db,) = waveform.read(Path(folder) / "ac_30.txt")
    time, signals = waveform.read(Path(folder) / "tone.txt")
    if len(signals) != 4:
        raise WaveformError(f"tone.txt holds {len(signals)} signals, not 4")
    start, stop, freq = need(table, "t_tone", "t_stop", "f_tone")
    yield "bw_mhz", bandwidth.bandwidth(sweep, gain_db, reference=1e6) / 1e6
    yield "bw_30_mhz", bandwidth.bandwidth(sweep_30, gain_30_db, reference=1e6) / 1e6
    yield "gain_step_db", bandwidth.gain_at(sweep_30, gain_30_db, 1e6) - bandwidth.gain_at(sweep, gain_db, 1e6)
    modes = (("", sweep, gain_db, signals[:2]), ("_30", sweep_30, gain_30_db, signals[2:]))
    for suffix, mode_sweep, mode_gain_db, (v_in, v_out) in modes:
        tran_db = transient.tone_gain_db(time, v_in, v_out, freq, start + 1 / freq, stop)
        yield f"gain_tran{suffix}_db", tran_db
        yield f"gain_gap{suffix}_db", bandwidth.gain_at(mode_sweep, mode_gain_db, freq) - tran_db


UNITS = ("mv", "v", "vppd", "db", "dbc", "us", "ns", "nv", "mhz")


def in_mode(name, suffix):
    """A figure's name in the 30 dB mode: the suffix goes before the unit (settle_mv, settle_30_mv)."""
    head, _, unit = name.rpartition("_")
    return f"{head}{suffix}_{unit}" if head and unit in UNITS else f"{name}{suffix}"


def both_modes(figures, folder, table):
    """The figures of the first chirp (18 dB mode) and of the second (30 dB mode), t_period later."""
    modes_held(folder, table)
    yield from figures(folder, table, 0.0)
    shift, = need(table, "t_period")
    for name, value in figures(folder, table, shift):
        yield in_mode(name, "_30"), value


def modes_held(folder, table):
    """Raise unless gain_hi is low through the first chirp's sample and hold and high through the second's."""
    t_reset, t_chirp, t_period, t_stop, vdd = need(table, "t_reset", "t_chirp", "t_period", "t_stop", "vdd")
    time, (gain_hi,) = waveform.read(Path(folder) / "mode.txt")
    # gain_hi is loaded as phi1a rises, within 0.2 us of the reset's start
    for start, stop, high in ((t_reset + 0.2e-6, t_chirp, False), (t_reset + t_period + 0.2e-6, t_stop, True)):
        _, levels = waveform.window(time, gain_hi, start, stop, least=2)
        if np.any((levels > vdd / 2) != high):
            raise WaveformError(f"gain_hi is not {'high' if high else 'low'} from {start:.4g} to {stop:.4g} s")


def settle(folder, table):
    yield from both_modes(settle_chirp, folder, table)


def settle_chirp(folder, table, shift):
    """Worst distance from the final value, of the differential output and of each side."""
    time, outputs = waveform.read(Path(folder) / "tran.txt")
    t_reset, t_chirp = need(table, "t_reset", "t_chirp")
    t_reset, t_chirp = t_reset + shift, t_chirp + shift
    errors = [transient.settling_error_mv(time, v, t_reset + 1.0e-6, t_chirp - 0.3e-6, t_chirp) for v in outputs]
    for name, error in zip(("diff", "p", "n"), errors):
        yield f"settle_{name}_mv", error
    yield "settle_mv", abs(loop.worst(errors, low_is_bad=False))

    # time from the reset's start into the 5 mV band for good, at the driver and the OTA outputs
    times = []
    for stage, path in (("out", "tran.txt"), ("ota", "ota.txt")):
        time, nodes = waveform.read(Path(folder) / path)
        for name, v in zip(("diff", "p", "n"), nodes):
            found = transient.settling_time(time, v, t_reset, t_chirp - 0.3e-6, t_chirp, 5e-3) * 1e6
            yield f"settle_time_{stage}_{name}_us", found
            if stage == "out":
                times.append(found)
    yield "settle_time_us", max(times)

    # each output against vdd/2 over the check window, where a held common-mode error shows
    vdd, = need(table, "vdd")
    time, (_, v_p, v_n) = waveform.read(Path(folder) / "tran.txt")
    errors = output_cm_mv(time, (v_p, v_n), vdd, t_reset + 1.0e-6, t_chirp)
    yield "out_cm_p_mv", errors[0]
    yield "out_cm_n_mv", errors[1]
    yield "out_cm_mv", loop.worst(errors, low_is_bad=False)


def output_cm_mv(time, outputs, vdd, start, stop):
    """Signed worst distance of each output from vdd/2 over the window, in mV."""
    errors = []
    for v in outputs:
        _, values = waveform.window(time, v, start, stop, least=2)
        errors.append(loop.worst((values - vdd / 2) * 1e3, low_is_bad=False))
    return errors


def offset(folder, table):
    yield from both_modes(offset_chirp, folder, table)


def offset_chirp(folder, table, shift):
    time, (v_in, v_out, v_ota) = waveform.read(Path(folder) / "tran.txt")
    held = hold_start(folder, table, shift)
    t_step, = need(table, "t_step")
    gain = step_gain(time, v_in, v_out, t_step + shift, 0.25e-6, 0.1e-6)
    core_gain = step_gain(time, v_in, v_ota, t_step + shift, 0.25e-6, 0.1e-6)
    yield "gain_step", gain
    yield "offset_mv", transient.input_offset_mv(time, v_out, gain, held + 0.95e-6, held + 1.05e-6)
    # before auto-zero: the OTA output late in the sample, while S_IN still holds the gates
    yield "offset_pre_mv", transient.input_offset_mv(time, v_ota, core_gain, held - 110e-9, held - 70e-9)


def droop(folder, table):
    time, (v_in, v_out) = waveform.read(Path(folder) / "tran.txt")
    held = hold_start(folder, table)
    t_step, = need(table, "t_step")
    gain = step_gain(time, v_in, v_out, t_step, 0.25e-6, 0.2e-6)
    early = transient.mean(time, v_out, held + 0.9e-6, held + 1.1e-6)
    late = transient.mean(time, v_out, held + 99.9e-6, held + 100.1e-6)
    yield "droop_mv", (late - early) / gain * 1e3


NOISE_GROUPS = [
    ("input", r"xdut\.xgm\.xm[12]$"),
    ("rs", r"xdut\.xgm\.xrs[pn]$"),
    ("rl", r"xdut\.xgm\.xrl[pn]$"),
    ("gm_cm", r"xdut\.xgm\."),
    ("r2", r"xdut\.xcore\.xota\.xr2[pn]\d*[ab]?\d*$"),
    ("ota", r"xdut\.xcore\.xota\."),
    ("switches", r"xdut\.xcore\.xaz\."),
    ("core", r"xdut\.xcore\."),
    ("driver", r"xdut\.xdriver\."),
    ("bias", r"xdut\.xbias\."),
    ("bench", r""),
]


def read_raw(path):
    """{vector: value} of a one-point ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", text)
    match = re.search(r"(?ms)^Values:\n\s*0\s+(.*)", text)
    if not names or not match:
        raise WaveformError(f"{path}: not an ASCII raw file")
    try:
        values = [float(word) for word in match[1].split()]
    except ValueError:
        raise WaveformError(f"{path}: garbled values") from None
    if len(values) != len(names):
        raise WaveformError(f"{path}: {len(names)} vectors but {len(values)} values")
    return dict(zip(names, values))


def noise(folder, table):
    yield from noise_groups(Path(folder) / "noise.raw", "")
    yield from noise_groups(Path(folder) / "noise_30.raw", "_30")


def noise_groups(path, suffix):
    """Input-referred noise of each device group at the one frequency of the run, in nV/rtHz."""
    vectors = read_raw(path)
    if "onoise_spectrum" in vectors and "inoise_spectrum" in vectors:
        gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    else:
        gain = 10 ** (vectors[f"gain_noise{suffix}_db"] / 20)
    power = {name: 0.0 for name, _ in NOISE_GROUPS}
    for vector, density in vectors.items():
        device = re.fullmatch(r"onoise\.m\.(\S+)\.msky130_fd_pr__\w+|onoise_r\.(\S+)\.r(?:body|head)", vector)
        if device:
            path = device[1] or device[2]
            group = next(name for name, pattern in NOISE_GROUPS if re.search(pattern, path))
            power[group] += density ** 2
    for group, value in power.items():
        yield f"noise_{group}{suffix}_nv", np.sqrt(value) / gain * 1e9
    yield f"noise_groups{suffix}_nv", np.sqrt(sum(power.values())) / gain * 1e9


def hd3(folder, table):
    yield from both_modes(hd3_chirp, folder, table)


def hd3_chirp(folder, table, shift):
    time, (v_out,) = waveform.read(Path(folder) / "tran.txt")
    start, stop, freq = need(table, "t_tone", "t_chirp", "f_tone")
    start, stop = start + shift, stop + shift
    start = stop - np.floor((stop - start) * freq - 1) / freq
    yield "out_vppd", 2 * transient.amplitude(time, v_out, freq, start, stop)
    yield "hd3_dbc", transient.hd3_dbc(time, v_out, freq, start, stop)


def channel(folder, table):
    yield from both_modes(channel_chirp, folder, table)


def channel_chirp(folder, table, shift):
    time, (v_in, v_out) = waveform.read(Path(folder) / "tran.txt")
    held = hold_start(folder, table, shift)
    start, stop, freq = need(table, "t_tone", "t_chirp", "f_tone")
    start, stop = start + shift, stop + shift
    gain_db = transient.tone_gain_db(time, v_in, v_out, freq, start + 2 / freq, stop)
    yield "tone_db", gain_db
    null = transient.input_offset_mv(time, v_out, 10 ** (gain_db / 20), held + 0.6e-6, min(start, held + 1.0e-6))
    yield "null_mv", null


def startup(folder, table):
    """Worst common-mode error at the end of each start, and the tone gain in each first hold."""
    fast, slow, tone_start, tone_stop, freq = need(table, "t_ramp_fast", "t_ramp_slow", "tone_start", "tone_stop", "f_tone")
    errors, gains, outputs = [], [], []
    for name in ("fast", "slow", "rail"):
        time, nodes = waveform.read(Path(folder) / f"cm_{name}.txt")
        end = time[-1]
        errors += [transient.mean(time, v, end - 0.5e-6, end) * 1e3 for v in nodes]
        time, (v_in, v_out) = waveform.read(Path(folder) / f"tone_{name}.txt")
        gains.append(transient.tone_gain_db(time, v_in, v_out, freq, slow + tone_start + 1 / freq, slow + tone_stop))
        yield f"first_hold_{name}_db", gains[-1]

        # each output against vdd/2 over the same window, where a held common-mode error shows
        time, sides = waveform.read(Path(folder) / f"out_{name}.txt")
        end = time[-1]
        outputs.append(loop.worst([transient.mean(time, v, end - 0.5e-6, end) * 1e3 for v in sides], low_is_bad=False))
        yield f"out_cm_{name}_mv", outputs[-1]
    yield "cm_err_mv", abs(loop.worst(errors, low_is_bad=False))
    yield "out_cm_mv", loop.worst(outputs, low_is_bad=False)
    yield "first_hold_db", loop.worst(gains)
    outside = [gain for gain in gains if not 16.5 <= gain <= 19.5]
    if outside:
        raise WaveformError(f"a first hold after start-up amplifies by {outside[0]:.2f} dB, outside 16.5 to 19.5 dB")


BENCHES = {"ac": ac, "noise": noise, "settle": settle, "offset": offset, "droop": droop, "hd3": hd3, "channel": channel, "startup": startup}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return report(argv[1], BENCHES[argv[1]])


def report(bench, figures):
    """Print the figures of the run in SIGNOFF_DIR; 1 if a waveform is missing or garbled."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = parameters(folder)
        for name, value in figures(folder, table):
            print(f"{name} = {value:.6g}")
    except WaveformError as error:
        print(f"Error: {bench}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
