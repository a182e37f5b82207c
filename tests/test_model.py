import math
from pathlib import Path

import numpy as np
import pytest

from measure import bandwidth, model, model_fit, model_frame, waveform
from measure.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def response(name):
    return waveform.read(CASES / name, complex_values=True)


# pole fits

def test_single_pole_of_an_rc():
    freq, (rc,) = response("model_rc_pole.txt")
    gain, pole = model_fit.single_pole(freq, rc, 150e6)
    assert gain == pytest.approx(0.8, rel=1e-3)
    assert pole == pytest.approx(50e6, rel=0.01)


def test_single_pole_catches_a_factor_of_two():
    freq, (rc,) = response("model_rc_pole.txt")
    halved = 0.8 / (1 + 2j * math.pi * freq * 500 * 3.183099e-12)
    _, pole = model_fit.single_pole(freq, halved, 150e6)
    assert pole == pytest.approx(100e6, rel=0.01)
    _, pole = model_fit.single_pole(freq, rc, 150e6)
    assert not 0.75 * 100e6 < pole < 1.5 * 100e6
    assert not 0.75 * 25e6 < pole < 1.5 * 25e6


def test_gain_keeps_its_sign():
    freq, (rc,) = response("model_rc_pole.txt")
    assert model_fit.low_frequency_gain(freq, rc) == pytest.approx(0.8, rel=1e-3)
    assert model_fit.low_frequency_gain(freq, -rc) == pytest.approx(-0.8, rel=1e-3)


def test_pole_and_pair_of_the_core():
    freq, (core,) = response("model_core.txt")
    gain, single, natural, q = model_fit.pole_and_pair(freq, core, 150e6)
    assert gain == pytest.approx(-3800, rel=1e-3)
    assert single == pytest.approx(44e6, rel=0.02)
    assert natural == pytest.approx(300e6, rel=0.03)
    assert q == pytest.approx(0.93, rel=0.05)


@pytest.mark.parametrize("poles", [(40e6, 200e6, 400e6), (400e6, 40e6, 200e6)])
def test_three_real_poles_make_a_pair_under_half(poles):
    freq = np.logspace(5, 9, 161)
    s = 2j * math.pi * freq
    h = 2.0 / np.prod([1 + s / (2 * math.pi * p) for p in poles], axis=0)
    _, single, natural, q = model_fit.pole_and_pair(freq, h, 150e6)
    assert single == pytest.approx(40e6, rel=0.01)
    assert natural == pytest.approx(math.sqrt(200e6 * 400e6), rel=0.03)
    assert q == pytest.approx(math.sqrt(200 * 400) / 600, rel=0.05)


def test_a_pole_in_the_right_half_plane_fails():
    with pytest.raises(WaveformError):
        model_fit.poles_hz([-0.5])


def test_garbled_response_fails():
    freq, (rc,) = response("model_rc_pole.txt")
    broken = rc.copy()
    broken[50] = np.nan
    with pytest.raises(WaveformError):
        model_fit.single_pole(freq, broken, 150e6)
    with pytest.raises(WaveformError):
        model_fit.single_pole(freq[:-1], rc, 150e6)


def test_missing_and_garbled_files_fail():
    with pytest.raises(WaveformError):
        response("model_absent.txt")
    with pytest.raises(WaveformError):
        response("garbled.txt")


def test_too_few_points_for_the_fit_fail():
    freq, (core,) = response("model_core.txt")
    with pytest.raises(WaveformError):
        model_fit.pole_and_pair(freq, core, 1.2e6)


# tones and held values

def test_tone_amplitude_and_mean():
    time = np.arange(0, 4e-6, 1e-10)
    signal = 2e-3 + 3e-3 * np.sin(2 * math.pi * 2e6 * time + 0.4)
    amplitude, mean = model_fit.tone(time, signal, 2e6, 0.5e-6, 6)
    assert amplitude == pytest.approx(3e-3, rel=1e-3)
    assert mean == pytest.approx(2e-3, rel=1e-3)
    _, mean = model_fit.tone(time, -signal, 2e6, 0.5e-6, 6)
    assert mean == pytest.approx(-2e-3, rel=1e-3)


def test_tone_beyond_the_record_fails():
    time = np.arange(0, 1e-6, 1e-10)
    with pytest.raises(WaveformError):
        model_fit.tone(time, np.sin(2 * math.pi * 2e6 * time), 2e6, 0.5e-6, 2)


def test_held_value_and_drift():
    time = np.arange(0, 3e-6, 1e-9)
    signal = 1e-3 - 0.5e-3 * time * 1e6
    assert model_fit.held(time, signal, 2e-6, span=2e-9) == pytest.approx(1e-3 - 0.5e-3 * 2, abs=1e-6)
    assert model_fit.drift_per_us(time, signal, 1e-6, 2.5e-6) == pytest.approx(-0.5e-3, rel=1e-6)
    assert model_fit.drift_per_us(time, -signal, 1e-6, 2.5e-6) == pytest.approx(0.5e-3, rel=1e-6)
    with pytest.raises(WaveformError):
        model_fit.held(time, signal, 4e-6)


# model sweep logs

def test_sweep_log_sorted_and_its_bandwidth():
    freq, amplitude = model_fit.sweep((CASES / "model_sweep.log").read_text(), 37)
    assert np.all(np.diff(freq) > 0)
    gain_db = 20 * np.log10(amplitude)
    assert bandwidth.gain_at(freq, gain_db, 1e6) == pytest.approx(20 * math.log10(8), abs=0.01)
    assert bandwidth.bandwidth(freq, gain_db) == pytest.approx(40e6, rel=0.01)


def test_sweep_log_of_each_mode_apart():
    lines = (CASES / "model_sweep.log").read_text().splitlines()[1:]
    doubled = "\n".join(lines + [line.replace("tone", "tone_30") for line in lines[:-1]]) + "\n"
    assert len(model_fit.sweep(doubled, 37)[0]) == 37
    assert len(model_fit.sweep(doubled, 36, "tone_30")[0]) == 36
    with pytest.raises(WaveformError):
        model_fit.sweep(doubled, 37, "tone_30")
    with pytest.raises(WaveformError):
        model_fit.sweep((CASES / "model_sweep.log").read_text(), 37, "tone_30")


def test_garbled_or_short_sweep_log_fails():
    with pytest.raises(WaveformError):
        model_fit.sweep((CASES / "model_sweep_garbled.log").read_text(), 37)
    with pytest.raises(WaveformError):
        model_fit.sweep((CASES / "model_sweep.log").read_text(), 38)
    with pytest.raises(WaveformError):
        model_fit.sweep("", 37)


# the model itself in Icarus

FAR = {"F_SOURCE_MHZ": 1e5, "F_GM_MHZ": 1e5, "F_PAIR_MHZ": 1e5, "Q_PAIR": 0.5, "F_DRIVER_MHZ": 1e5,
       "X": 1.0, "R_S_OHM": 200.0, "R2_OHM": 4000.0, "D_IN": 1.0, "D_OUT": 1.0, "A_F": 1.0,
       "F_CORE_30_MHZ": 40.0, "F_PAIR_30_MHZ": 1e5, "Q_PAIR_30": 0.5, "R2_30_OHM": 4000.0, "D_OUT_30": 1.0}


def test_model_single_pole_in_icarus(tmp_path):
    modes, _ = model.model_run(tmp_path, {**FAR, "F_CORE_MHZ": 40.0})
    gain_db, bw = modes[18]
    assert gain_db == pytest.approx(20 * math.log10(0.5 / 200 * 4000), abs=0.02)
    assert bw == pytest.approx(40e6, rel=0.01)


def test_model_butterworth_pair_in_icarus(tmp_path):
    modes, _ = model.model_run(tmp_path, {**FAR, "F_CORE_MHZ": 1e5, "F_PAIR_MHZ": 50.0, "Q_PAIR": 1 / math.sqrt(2)})
    gain_db, bw = modes[18]
    assert gain_db == pytest.approx(20.0, abs=0.02)
    assert bw == pytest.approx(50e6, rel=0.01)


def test_model_takes_each_mode_its_own_core_in_icarus(tmp_path):
    # 18 dB mode: 20 dB and 40 MHz; 30 dB mode: four times R2 (32.04 dB) and its pole at 20 MHz
    modes, _ = model.model_run(tmp_path, {**FAR, "F_CORE_MHZ": 40.0, "R2_30_OHM": 16000.0, "F_CORE_30_MHZ": 20.0})
    assert modes[18][0] == pytest.approx(20.0, abs=0.02)
    assert modes[18][1] == pytest.approx(40e6, rel=0.01)
    assert modes[30][0] == pytest.approx(20 * math.log10(0.5 / 200 * 16000), abs=0.02)
    assert modes[30][1] == pytest.approx(20e6, rel=0.01)


# core of each mode and the model's error

def test_core_parameters_are_named_for_their_mode():
    freq, (core,) = response("model_core.txt")
    divider = np.full(len(freq), 0.97 + 0j)
    named = model.core_parameters(freq, core, divider, "_30")
    assert named["R2_30_OHM"] == pytest.approx(3800, rel=1e-3)
    assert named["F_CORE_30_MHZ"] == pytest.approx(44, rel=0.02)
    assert named["F_PAIR_30_MHZ"] == pytest.approx(300, rel=0.03)
    assert named["D_OUT_30"] == pytest.approx(0.97, rel=1e-6)
    assert named["sign"] == -1
    assert "R2_OHM" not in named
    assert model.core_parameters(freq, -core, divider)["sign"] == 1


def test_error_keeps_its_sign_and_base():
    assert model.error_pct(44.5e6, 45e6) == pytest.approx(-1.111, abs=1e-3)
    assert model.error_pct(45e6, 44.5e6) == pytest.approx(1.124, abs=1e-3)
    assert model.error_pct(80e6, 40e6) == pytest.approx(100.0)


@pytest.mark.parametrize("model_value, transistor_value", [(40e6, 0.0), (40e6, -40e6), (float("nan"), 40e6),
                                                            (40e6, float("nan"))])
def test_error_without_a_sound_figure_fails(model_value, transistor_value):
    with pytest.raises(WaveformError):
        model.error_pct(model_value, transistor_value)


# frame records

def frame_rows(name):
    settings, chirps = model_frame.read_frame(CASES / name)
    return [model_frame.chirp_figures(settings, chirps[chirp]) for chirp in sorted(chirps)]


@pytest.mark.parametrize("name, expected", [("model_frame.txt", (0.1e-3, -0.2e-3)),
                                            ("model_frame_reversed.txt", (-0.2e-3, 0.1e-3))])
def test_frame_residuals_and_tone_gain(name, expected):
    rows = frame_rows(name)
    for (residual, gain_db), value in zip(rows, expected):
        assert residual == pytest.approx(value, rel=1e-3)
        assert gain_db == pytest.approx(20 * math.log10(8), abs=0.01)


@pytest.mark.parametrize("name", ["model_frame.txt", "model_frame_reversed.txt"])
def test_frame_summary_takes_the_worst_of_either_order(name, tmp_path):
    code = model_frame.main([str(CASES / name), "--csv", str(tmp_path / "r.csv"), "--summary", str(tmp_path / "s.txt")])
    assert code == 0
    assert "worst_residual_uv = -200" in (tmp_path / "s.txt").read_text()


def test_frame_residuals_and_tone_gain_in_both_modes(tmp_path):
    rows = frame_rows("model_frame_modes.txt")
    assert rows[0][0] == pytest.approx(0.1e-3, rel=1e-3)
    assert rows[0][1] == pytest.approx(20 * math.log10(8), abs=0.01)
    assert rows[1][0] == pytest.approx(-0.1e-3, rel=1e-3)
    assert rows[1][1] == pytest.approx(20 * math.log10(32), abs=0.01)
    code = model_frame.main([str(CASES / "model_frame_modes.txt"), "--csv", str(tmp_path / "r.csv"),
                             "--summary", str(tmp_path / "s.txt")])
    assert code == 0
    summary = (tmp_path / "s.txt").read_text()
    assert "chirps_18 = 1\n" in summary and "chirps_30 = 1\n" in summary
    assert "tone_gain_30_min_db = 30.1" in summary
    assert "tone_gain_max_db = 18.06" in summary


@pytest.mark.parametrize("name", ["model_frame_invalid.txt", "model_frame_garbled.txt", "model_absent.txt", "garbled.txt",
                                  "model_frame_mode_moved.txt"])
def test_bad_frame_records_fail(name, tmp_path):
    code = model_frame.main([str(CASES / name), "--csv", str(tmp_path / "r.csv"), "--summary", str(tmp_path / "s.txt")])
    assert code == 1
    assert not (tmp_path / "r.csv").exists()
