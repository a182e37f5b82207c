import math
from pathlib import Path

import numpy as np
import pytest

from measure import bandwidth, kick, loop, post, stability, transient, waveform
from measure.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def case(name, complex_values=False):
    return waveform.read(CASES / name, complex_values)


# bandwidth

def test_rc_pole_bandwidth():
    freq, (gain,) = case("rc_pole.txt")
    corner = 1 / (2 * math.pi * 1e3 * 1e-9)
    assert bandwidth.bandwidth(freq, gain, reference=100) == pytest.approx(corner, rel=0.01)


def test_bandwidth_catches_a_factor_of_two():
    freq, (gain,) = case("rc_pole.txt")
    found = bandwidth.bandwidth(freq, gain, reference=100)
    assert not 0.8e5 * 0.5 < found < 0.8e5 * 1.5
    assert not 3.2e5 * 0.75 < found < 3.2e5 * 1.5


def test_bandwidth_beyond_the_sweep_raises():
    freq, (gain,) = case("rc_pole.txt")
    with pytest.raises(WaveformError):
        bandwidth.bandwidth(freq[:40], gain[:40], reference=100)


def test_reference_outside_the_sweep_raises():
    freq, (gain,) = case("rc_pole.txt")
    with pytest.raises(WaveformError):
        bandwidth.bandwidth(freq, gain, reference=1)


# offset

def test_known_offset_and_its_sign():
    time, (positive,) = case("offset_positive.txt")
    assert transient.input_offset_mv(time, positive, 10, 0.4e-6, 1.6e-6) == pytest.approx(2.5, abs=0.02)
    time, (negative,) = case("offset_negative.txt")
    assert transient.input_offset_mv(time, negative, 10, 0.4e-6, 1.6e-6) == pytest.approx(-0.7, abs=0.02)


def test_offset_needs_a_real_gain():
    time, (positive,) = case("offset_positive.txt")
    with pytest.raises(WaveformError):
        transient.input_offset_mv(time, positive, 0, 0.4e-6, 1.6e-6)


def test_offset_window_outside_the_record_raises():
    time, (positive,) = case("offset_positive.txt")
    with pytest.raises(WaveformError):
        transient.input_offset_mv(time, positive, 10, 1.5e-6, 2.5e-6)


# settling

def test_known_rising_edge():
    time, (rising,) = case("edge_rising.txt")
    error = transient.settling_error_mv(time, rising, 300e-9, 1.5e-6, 2e-6)
    assert error == pytest.approx(-1e3 * math.exp(-3), rel=0.01)


def test_known_falling_edge_has_the_other_sign():
    time, (falling,) = case("edge_falling.txt")
    error = transient.settling_error_mv(time, falling, 300e-9, 1.5e-6, 2e-6)
    assert error == pytest.approx(1e3 * math.exp(-3), rel=0.01)


def test_settling_catches_a_factor_of_two_in_time():
    time, (rising,) = case("edge_rising.txt")
    assert abs(transient.settling_error_mv(time, rising, 150e-9, 1.5e-6, 2e-6)) > 4 * abs(math.exp(-3)) * 1e3


def test_known_settling_time_of_both_edges():
    # a 100 ns edge of 1 V enters a 5 mV band after 100 ns times ln(200)
    expected = 100e-9 * math.log(200)
    for name in ("edge_rising.txt", "edge_falling.txt"):
        time, (edge,) = case(name)
        assert transient.settling_time(time, edge, 0, 1.5e-6, 2e-6, 5e-3) == pytest.approx(expected, rel=0.005)


def test_settling_time_counts_from_its_start_and_catches_a_factor_of_two():
    time, (rising,) = case("edge_rising.txt")
    found = transient.settling_time(time, rising, 100e-9, 1.5e-6, 2e-6, 5e-3)
    assert found == pytest.approx(100e-9 * math.log(200) - 100e-9, rel=0.005)
    assert transient.settling_time(time, rising, 0, 1.5e-6, 2e-6, 10e-3) < 0.9 * 100e-9 * math.log(200)


def test_settling_time_inside_the_band_from_the_start_is_zero():
    time, (rising,) = case("edge_rising.txt")
    assert transient.settling_time(time, rising, 1.2e-6, 1.5e-6, 2e-6, 5e-3) == 0


def test_settling_time_of_a_waveform_that_never_settles_raises():
    time, (tone, _) = case("tone.txt")
    with pytest.raises(WaveformError):
        transient.settling_time(time, tone, 0, 2e-6, 2.9e-6, 5e-3)


# tone

def test_known_tone_gain_and_hd3():
    time, (tone_in, tone_out) = case("tone.txt")
    assert transient.tone_gain_db(time, tone_in, tone_out, 2e6, 0.5e-6, 2.5e-6) == pytest.approx(20 * math.log10(8), abs=0.01)
    assert transient.hd3_dbc(time, tone_out, 2e6, 0.5e-6, 2.5e-6) == pytest.approx(-40, abs=0.05)


def test_tone_gain_swapped_reads_negative():
    time, (tone_in, tone_out) = case("tone.txt")
    assert transient.tone_gain_db(time, tone_out, tone_in, 2e6, 0.5e-6, 2.5e-6) == pytest.approx(-20 * math.log10(8), abs=0.01)


def test_tone_window_shorter_than_a_cycle_raises():
    time, (tone_in, _) = case("tone.txt")
    with pytest.raises(WaveformError):
        transient.amplitude(time, tone_in, 2e6, 1e-6, 1.2e-6)


# loop

def test_two_pole_phase_margin():
    freq, (gain,) = case("loop_two_pole.txt", complex_values=True)
    low, high = 1e5, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = 1e3 / math.sqrt((1 + (middle / 1e4) ** 2) * (1 + (middle / 1e7) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / 1e4)) - math.degrees(math.atan(low / 1e7))
    assert loop.phase_margin(freq, gain) == pytest.approx(expected, abs=0.5)


def test_inverted_probe_raises():
    freq, (gain,) = case("loop_two_pole.txt", complex_values=True)
    with pytest.raises(WaveformError):
        loop.phase_margin(freq, -gain)


def test_worst_in_both_orders():
    assert loop.worst([72.0, 61.5]) == 61.5
    assert loop.worst([61.5, 72.0]) == 61.5
    assert loop.worst([-12.0, 4.0], low_is_bad=False) == -12.0
    assert loop.worst([4.0, -12.0], low_is_bad=False) == -12.0
    with pytest.raises(WaveformError):
        loop.worst([])
    with pytest.raises(WaveformError):
        loop.worst([1.0, float("nan")])


# missing and garbled input

@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt", "empty.txt", "ragged.txt"])
def test_bad_waveforms_raise(name):
    with pytest.raises(WaveformError):
        case(name)


def test_complex_reading_of_a_real_file_raises():
    with pytest.raises(WaveformError):
        case("rc_pole.txt", complex_values=True)


def test_non_increasing_scale_raises(tmp_path):
    path = tmp_path / "backwards.txt"
    path.write_text("2e-9 0.1\n1e-9 0.2\n")
    with pytest.raises(WaveformError):
        waveform.read(path)


def test_not_finite_raises(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("1e-9 0.1\n2e-9 nan\n")
    with pytest.raises(WaveformError):
        waveform.read(path)


def test_double_injection_recovers_a_loaded_loop():
    freq = np.logspace(3, 9, 61)
    s = 2j * np.pi * freq
    forward = 500 / (1 + s / (2 * np.pi * 1e5))
    source, load = 2e3 / (1 + s * 2e3 * 1e-13), 5e3 / (1 + s * 5e3 * 1e-12)
    expected = forward * load / (source + load)
    ratio = forward + source / load
    source_voltage = -ratio / (1 + ratio)
    node = 1 / (1 / load + (1 + forward) / source)
    probe_current = -node / load
    found = loop.double_injection(source_voltage, probe_current)
    assert np.allclose(found, expected, rtol=1e-9)
    assert not np.allclose(loop.double_injection(source_voltage, -probe_current), expected, rtol=0.1)


def test_phase_margin_is_the_worst_crossing():
    freq = np.logspace(3, 10, 141)
    s = 2j * np.pi * freq
    single = 1e3 / (1 + s / (2 * np.pi * 1e4))
    assert loop.phase_margin(freq, single) == pytest.approx(90, abs=0.5)
    # a loop whose phase turns past 180 degrees at high gain and crosses unity at -90
    turning = single * (1 + s / (2 * np.pi * 1e5)) ** 2 / (1 + s / (2 * np.pi * 3e5)) ** 2 * np.exp(-s * 1e-12)
    assert 0 < loop.phase_margin(freq, turning) < 180


# common-mode kicks

SLOW_SETTLE = 100e-9 * math.log(100)


def kick_folder(path, hold, sample, hold_30="kick_fast.txt", sample_30="kick_fast.txt"):
    for state, name in (("hold", hold), ("sample", sample), ("hold_30", hold_30), ("sample_30", sample_30)):
        (path / f"kick_{state}.txt").write_text((CASES / name).read_text())
    return path


def test_kick_settling_and_tail_known_answer(tmp_path):
    figures = dict(kick.figures(kick_folder(tmp_path, "kick_slow.txt", "kick_fast.txt"), {"t_first": 0.3e-6, "t_gap": 1.2e-6}))
    assert figures["settle_us"] == pytest.approx(SLOW_SETTLE * 1e6, rel=0.01)
    assert figures["settle_hold_ota_20ua_us"] == pytest.approx(50e-9 * math.log(500) * 1e6, rel=0.01)
    assert figures["settle_sample_ota_20ua_us"] == pytest.approx(10e-9 * math.log(500) * 1e6, rel=0.02)
    assert figures["tail_pp_mv"] == pytest.approx(0.040, rel=0.01)


def test_kick_worst_in_both_orders(tmp_path):
    table = {"t_first": 0.3e-6, "t_gap": 1.2e-6}
    one = dict(kick.figures(kick_folder(tmp_path, "kick_slow.txt", "kick_fast.txt"), table))
    other = dict(kick.figures(kick_folder(tmp_path, "kick_fast.txt", "kick_slow.txt"), table))
    for figures in (one, other):
        assert figures["settle_us"] == pytest.approx(SLOW_SETTLE * 1e6, rel=0.01)
        assert figures["tail_pp_mv"] == pytest.approx(0.040, rel=0.01)
    assert one["settle_sample_sum_1000ua_us"] == pytest.approx(20e-9 * math.log(100) * 1e6, rel=0.02)
    assert other["settle_hold_sum_1000ua_us"] == pytest.approx(20e-9 * math.log(100) * 1e6, rel=0.02)


def test_kick_worst_of_both_modes(tmp_path):
    table = {"t_first": 0.3e-6, "t_gap": 1.2e-6}
    slow_30 = dict(kick.figures(kick_folder(tmp_path, "kick_fast.txt", "kick_fast.txt", "kick_slow.txt"), table))
    slow_18 = dict(kick.figures(kick_folder(tmp_path, "kick_slow.txt", "kick_fast.txt", "kick_fast.txt"), table))
    for figures in (slow_30, slow_18):
        assert figures["settle_us"] == pytest.approx(SLOW_SETTLE * 1e6, rel=0.01)
        assert figures["tail_pp_mv"] == pytest.approx(0.040, rel=0.01)
    assert slow_30["settle_hold_30_sum_1000ua_us"] == pytest.approx(SLOW_SETTLE * 1e6, rel=0.01)
    assert slow_30["settle_hold_sum_1000ua_us"] == pytest.approx(20e-9 * math.log(100) * 1e6, rel=0.02)


def test_kick_that_never_returns_raises(tmp_path):
    with pytest.raises(WaveformError, match="still 5 mV"):
        dict(kick.figures(kick_folder(tmp_path, "kick_fast.txt", "kick_latched.txt"), {"t_first": 0.3e-6, "t_gap": 1.2e-6}))


def test_kick_record_too_short_raises(tmp_path):
    with pytest.raises(WaveformError, match="before the last kick"):
        dict(kick.figures(kick_folder(tmp_path, "kick_slow.txt", "kick_fast.txt"), {"t_first": 0.3e-6, "t_gap": 1.3e-6}))


@pytest.mark.parametrize("state", ["sample", "hold_30"])
@pytest.mark.parametrize("broken", ["garbled.txt", "empty.txt", "ragged.txt", None])
def test_kick_missing_or_garbled_raises(tmp_path, broken, state):
    kick_folder(tmp_path, "kick_slow.txt", "kick_fast.txt")
    if broken:
        (tmp_path / f"kick_{state}.txt").write_text((CASES / broken).read_text())
    else:
        (tmp_path / f"kick_{state}.txt").unlink()
    with pytest.raises(WaveformError):
        dict(kick.figures(tmp_path, {"t_first": 0.3e-6, "t_gap": 1.2e-6}))


# probe placement by nets and terminals

def probed_lines(name, key):
    netlist = (CASES / name).read_text()
    probed, subcircuit, sources = stability.insert_probe(netlist, key)
    return netlist, probed.split("\n"), subcircuit, sources


def device(lines, first_word):
    return next(line.split() for line in lines if line.split()[:1] == [first_word])


def test_cmfb_break_moves_load_gates_and_keeps_the_diode():
    netlist, lines, subcircuit, sources = probed_lines("loop_schematic.spice", "cmfb")
    assert (subcircuit, sources) == ("ota", ["cmfb"])
    assert device(lines, "XM3")[2] == device(lines, "XM4")[2] == "cmfb_loop0"
    assert device(lines, "XM11")[1:3] == ["cmfb", "cmfb"]
    assert device(lines, "XM10")[1] == "cmfb"
    assert "vloop0 cmfb_loop0 cmfb dc 0 ac {probe_v}" in lines
    assert stability.instance_path(netlist, subcircuit) == "xdut.xcore.xota"


def test_cmfb_break_in_the_flat_netlist():
    netlist, lines, subcircuit, sources = probed_lines("loop_flat.spice", "cmfb")
    assert (subcircuit, sources) == ("amp_core", ["XOTA_cmfb"])
    assert [device(lines, name)[2] for name in ("X0", "X9", "X1")] == ["XOTA_cmfb_loop0"] * 3
    assert device(lines, "X2")[1:3] == ["XOTA_cmfb", "XOTA_cmfb"]
    assert device(lines, "X7")[1] == "XOTA_cmfb"
    assert device(lines, "C1")[1] == "XOTA_cmfb"
    assert stability.instance_path(netlist, subcircuit) == "xdut.xcore"


@pytest.mark.parametrize("name, expected", [
    ("loop_schematic.spice", {"XR2P": 1, "XC2P": 2, "XR2N": 1, "XC2N": 2}),
    ("loop_flat.spice", {"X4": 1, "X3": 2, "C0": 1, "X5": 1, "X6": 2})])
def test_differential_break_has_opposite_signs(name, expected):
    _, lines, _, sources = probed_lines(name, "diff")
    assert sources == ["op", "on"]
    for element, position in expected.items():
        words = device(lines, element)
        assert words[position] in ("op_loop0", "on_loop1")
    assert "vloop0 op_loop0 op dc 0 ac {probe_v}" in lines
    assert "vloop1 on_loop1 on dc 0 ac {-probe_v}" in lines
    assert device(lines, "XRS1" if name == "loop_schematic.spice" else "X8")[1] == "on"
    assert "XOTA sp sn op on vdd vss ota" in lines or name == "loop_flat.spice"


def test_missing_break_net_raises():
    netlist = (CASES / "loop_flat.spice").read_text()
    with pytest.raises(WaveformError, match="no device terminal"):
        stability.insert_probe(netlist, "gm_cm")
    with pytest.raises(WaveformError, match="no device terminal"):
        stability.insert_probe(netlist.replace("XOTA_cmfb", "XOTA_cmfx"), "cmfb")


def test_break_on_two_nets_raises():
    netlist = (CASES / "loop_flat.spice").read_text().replace("X1 XOTA_x2 XOTA_cmfb", "X1 XOTA_x2 XAZ_cmfb")
    with pytest.raises(WaveformError, match="not on one net"):
        stability.insert_probe(netlist, "cmfb")


def test_garbled_netlist_raises():
    with pytest.raises(WaveformError):
        stability.insert_probe("* nothing but a title\n.subckt amp_core a b\n.ends\n", "diff")


# outputs against vdd/2

SETTLE_TABLE = {"t_reset": 0.4e-6, "t_chirp": 2.2e-6, "t_period": 2.3e-6, "t_stop": 4.5e-6, "vdd": 1.8}


def settle_folder(path, swapped=False, swapped_30=None):
    """The known record as the first chirp (18 dB mode) and again t_period later (30 dB mode),
    each with its sides swapped if asked."""
    time, (diff, out_p, out_n) = case("settle_cm.txt")
    period = SETTLE_TABLE["t_period"]
    rows = []
    for shift, swap in ((0.0, swapped), (period, swapped if swapped_30 is None else swapped_30)):
        sides = (out_n, out_p) if swap else (out_p, out_n)
        rows.append(np.array([time + shift, diff, time + shift, sides[0], time + shift, sides[1]]).T)
    rows = np.concatenate(rows)
    text = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
    for name in ("tran.txt", "ota.txt"):
        (path / name).write_text(text)
    mode = np.where(rows[:, 0] > period, SETTLE_TABLE["vdd"], 0.0)
    (path / "mode.txt").write_text("".join(f"{t:.9e} {level:g}\n" for t, level in zip(rows[:, 0], mode)))
    return path


def test_settle_output_cm_known_answer(tmp_path):
    figures = dict(post.settle(settle_folder(tmp_path), SETTLE_TABLE))
    assert figures["out_cm_p_mv"] == pytest.approx(12, abs=0.01)
    assert figures["out_cm_n_mv"] == pytest.approx(-40, abs=0.01)
    assert figures["out_cm_mv"] == pytest.approx(-40, abs=0.01)


def test_settle_output_cm_in_both_orders(tmp_path):
    figures = dict(post.settle(settle_folder(tmp_path, swapped=True), SETTLE_TABLE))
    assert figures["out_cm_p_mv"] == pytest.approx(-40, abs=0.01)
    assert figures["out_cm_n_mv"] == pytest.approx(12, abs=0.01)
    assert figures["out_cm_mv"] == pytest.approx(-40, abs=0.01)


def test_settle_30_db_figures_come_from_the_second_chirp(tmp_path):
    figures = dict(post.settle(settle_folder(tmp_path, swapped=False, swapped_30=True), SETTLE_TABLE))
    assert figures["out_cm_p_mv"] == pytest.approx(12, abs=0.01)
    assert figures["out_cm_p_30_mv"] == pytest.approx(-40, abs=0.01)
    assert figures["out_cm_n_30_mv"] == pytest.approx(12, abs=0.01)
    assert figures["settle_30_mv"] == pytest.approx(figures["settle_mv"], rel=1e-4)


def test_settle_without_the_30_db_mode_raises(tmp_path):
    settle_folder(tmp_path)
    (tmp_path / "mode.txt").write_text("".join(f"{t:.9e} 0\n" for t in np.linspace(0, 4.5e-6, 451)))
    with pytest.raises(WaveformError, match="gain_hi is not high"):
        dict(post.settle(tmp_path, SETTLE_TABLE))


def test_settle_output_cm_needs_vdd(tmp_path):
    table = {name: value for name, value in SETTLE_TABLE.items() if name != "vdd"}
    with pytest.raises(WaveformError, match="vdd"):
        dict(post.settle(settle_folder(tmp_path), table))


STARTUP_TABLE = {"t_ramp_fast": 1e-6, "t_ramp_slow": 0.0, "tone_start": 0.2e-6, "tone_stop": 1.7e-6, "f_tone": 2e6}


def startup_folder(path, outputs):
    for start, name in zip(("fast", "slow", "rail"), outputs):
        (path / f"cm_{start}.txt").write_text((CASES / "startup_cm.txt").read_text())
        (path / f"tone_{start}.txt").write_text((CASES / "startup_tone.txt").read_text())
        (path / f"out_{start}.txt").write_text((CASES / f"startup_out_{name}.txt").read_text())
    return path


def test_startup_output_cm_known_answer(tmp_path):
    figures = dict(post.startup(startup_folder(tmp_path, "abc"), STARTUP_TABLE))
    assert figures["out_cm_fast_mv"] == pytest.approx(5, abs=0.1)
    assert figures["out_cm_slow_mv"] == pytest.approx(-20, abs=0.1)
    assert figures["out_cm_rail_mv"] == pytest.approx(12, abs=0.1)
    assert figures["out_cm_mv"] == pytest.approx(-20, abs=0.1)
    assert figures["cm_err_mv"] == pytest.approx(6, abs=0.01)
    assert figures["first_hold_db"] == pytest.approx(20 * math.log10(8), abs=0.01)


def test_startup_output_cm_in_both_orders(tmp_path):
    figures = dict(post.startup(startup_folder(tmp_path, "cba"), STARTUP_TABLE))
    assert figures["out_cm_fast_mv"] == pytest.approx(12, abs=0.1)
    assert figures["out_cm_rail_mv"] == pytest.approx(5, abs=0.1)
    assert figures["out_cm_mv"] == pytest.approx(-20, abs=0.1)


@pytest.mark.parametrize("broken", ["garbled.txt", "ragged.txt", None])
def test_startup_missing_or_garbled_output_raises(tmp_path, broken):
    startup_folder(tmp_path, "abc")
    if broken:
        (tmp_path / "out_rail.txt").write_text((CASES / broken).read_text())
    else:
        (tmp_path / "out_rail.txt").unlink()
    with pytest.raises(WaveformError):
        dict(post.startup(tmp_path, STARTUP_TABLE))


# ac bench in both modes

AC_TABLE = {"t_tone": 1.6e-6, "t_stop": 4.6e-6, "f_tone": 1e6}


def ac_folder(path, poles=(40e6, 35e6), gains_db=(18.0, 30.0), tone_gains=(8.0, 32.0)):
    """Pinned responses of one pole in each mode, and a 1 MHz tone through each sampled channel."""
    freq = np.logspace(4, 9, 201)
    for name, pole, gain_db in zip(("ac.txt", "ac_30.txt"), poles, gains_db):
        response = 20 * np.log10(abs(10 ** (gain_db / 20) / (1 + 1j * freq / pole)))
        (path / name).write_text("".join(f"{f:.9e} {g:.9e}\n" for f, g in zip(freq, response)))
    time = np.linspace(0, AC_TABLE["t_stop"], 4601)
    tone = 0.01 * np.sin(2 * np.pi * 1e6 * time)
    columns = [tone, tone_gains[0] * tone, tone / 4, tone_gains[1] * tone / 4]
    rows = np.array([value for column in columns for value in (time, column)]).T
    (path / "tone.txt").write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


def test_ac_figures_of_both_modes(tmp_path):
    found = dict(post.ac(ac_folder(tmp_path), AC_TABLE))
    assert found["bw_mhz"] == pytest.approx(40, rel=0.01)
    assert found["bw_30_mhz"] == pytest.approx(35, rel=0.01)
    # both poles sit far above 1 MHz, so the step is the 12 dB between the flat gains
    assert found["gain_step_db"] == pytest.approx(12.0, abs=0.01)
    assert found["gain_tran_db"] == pytest.approx(20 * math.log10(8), abs=0.01)
    assert found["gain_tran_30_db"] == pytest.approx(20 * math.log10(32), abs=0.01)


def test_ac_gain_step_in_both_orders(tmp_path):
    found = dict(post.ac(ac_folder(tmp_path, poles=(35e6, 40e6), gains_db=(30.0, 18.0)), AC_TABLE))
    assert found["gain_step_db"] == pytest.approx(-12.0, abs=0.01)
    assert found["bw_mhz"] == pytest.approx(35, rel=0.01)


@pytest.mark.parametrize("name", ["ac_30.txt", "tone.txt"])
def test_ac_without_a_mode_raises(tmp_path, name):
    ac_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(WaveformError):
        dict(post.ac(tmp_path, AC_TABLE))


def test_ac_tone_of_one_mode_only_raises(tmp_path):
    ac_folder(tmp_path)
    path = tmp_path / "tone.txt"
    path.write_text("".join(" ".join(line.split()[:4]) + "\n" for line in path.read_text().splitlines()))
    with pytest.raises(WaveformError, match="signals"):
        dict(post.ac(tmp_path, AC_TABLE))


def test_names_in_the_30_db_mode():
    assert post.in_mode("settle_mv", "_30") == "settle_30_mv"
    assert post.in_mode("settle_time_out_p_us", "_30") == "settle_time_out_p_30_us"
    assert post.in_mode("out_vppd", "_30") == "out_30_vppd"
    assert post.in_mode("gain_step", "_30") == "gain_step_30"
    assert post.in_mode("gain", "_30") == "gain_30"
