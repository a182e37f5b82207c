import shutil
from pathlib import Path

import pytest

from measure import overload
from measure.post import parameters
from measure.waveform import WaveformError

RUN = Path(__file__).parent / "cases" / "overload_run"
REVERSED = Path(__file__).parent / "cases" / "overload_reversed"


def figures(folder):
    return dict(overload.figures(folder, parameters(folder)))


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def test_known_shifts_and_common_modes():
    found = figures(RUN)
    assert found["gain"] == pytest.approx(8.0, rel=1e-3)
    assert found["gain_30"] == pytest.approx(32.0, rel=1e-3)
    for name, shift, cm in (("step_1", 0.5, -20), ("step_2", -2.0, 30), ("step_3", 0.25, -60),
                            ("step_4", 1.5, 10), ("burst_5", -0.1, 5), ("burst_6", 0.3, -8)):
        assert found[f"shift_{name}_mv"] == pytest.approx(shift, abs=0.01)
        assert found[f"cm_{name}_mv"] == pytest.approx(cm, abs=0.1)
    for name, shift, cm in (("step_1", 0.2, -5), ("step_2", 0.4, 3), ("step_3", -0.1, 2),
                            ("step_4", 0.05, -4), ("burst_5", 0.6, 1), ("burst_6", -0.2, 70)):
        assert found[f"shift_{name}_30_mv"] == pytest.approx(shift, abs=0.01)
        assert found[f"cm_{name}_30_mv"] == pytest.approx(cm, abs=0.1)
    assert found["shift_18db_mv"] == pytest.approx(-2.0, abs=0.01)
    assert found["shift_30db_mv"] == pytest.approx(0.6, abs=0.01)
    assert found["shift_mv"] == pytest.approx(-2.0, abs=0.01)
    assert found["cm_18db_mv"] == pytest.approx(60, abs=0.1)
    assert found["cm_mv"] == pytest.approx(70, abs=0.1)
    assert found["held_margin_mv"] == pytest.approx(-200, abs=0.1)
    assert found["held_above_burst_6_ns"] == pytest.approx(100, abs=0.01)
    assert found["held_above_burst_6_30_ns"] == pytest.approx(100, abs=0.01)
    for name in ("step_1", "step_2", "step_3", "step_4", "burst_5"):
        assert found[f"held_above_{name}_ns"] == 0


def test_worst_in_both_orders():
    one, other = figures(RUN), figures(REVERSED)
    assert other["shift_step_1_mv"] == pytest.approx(0.3, abs=0.01)
    assert other["held_above_step_1_ns"] == pytest.approx(100, abs=0.01)
    assert other["cm_burst_6_mv"] == pytest.approx(-20, abs=0.1)
    assert other["cm_step_1_30_mv"] == pytest.approx(70, abs=0.1)
    for name in ("shift_mv", "cm_mv", "held_margin_mv", "shift_30db_mv", "cm_30db_mv"):
        assert other[name] == pytest.approx(one[name])


def shrink_gain_step(run, after):
    """The input's last step 1 mV smaller from the given time on: 4 mV in place of 5 mV under the same output."""
    path = run / "overload.txt"
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            rows.append(line)
            continue
        values = [float(word) for word in line.split()]
        if values[0] > after:
            values[1] -= 1e-3
        rows.append(" ".join(f"{value:.8e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def test_shift_takes_the_channel_gain(run):
    # a gain of 10 in place of 8, so the shift reads 8/10 of itself, in the first chirp only
    shrink_gain_step(run, 29.0e-6)
    found = figures(run)
    assert found["shift_step_2_mv"] == pytest.approx(-1.6, abs=0.01)
    assert found["shift_step_2_30_mv"] == pytest.approx(0.4, abs=0.01)


def test_shift_of_the_30_db_chirp_takes_its_own_gain(run):
    # a gain of 40 in place of 32 in the second chirp, so its shifts read 32/40 of themselves
    table = parameters(run)
    shrink_gain_step(run, table["t_period"] + table["t_gain"])
    found = figures(run)
    assert found["gain_30"] == pytest.approx(40.0, rel=1e-3)
    assert found["shift_burst_5_30_mv"] == pytest.approx(0.48, abs=0.01)
    assert found["shift_step_2_mv"] == pytest.approx(-2.0, abs=0.01)


def test_30_db_mode_missing_raises(run):
    (run / "mode.txt").write_text((run / "mode.txt").read_text().replace("1.80000000e+00", "0.00000000e+00"))
    with pytest.raises(WaveformError, match="gain_hi"):
        figures(run)


def test_missing_waveform_raises(run):
    (run / "overload.txt").unlink()
    with pytest.raises(WaveformError):
        figures(run)


def test_garbled_waveform_raises(run):
    path = run / "overload.txt"
    path.write_text(path.read_text().replace("e-06", "e-0x", 1))
    with pytest.raises(WaveformError):
        figures(run)


def test_waveform_with_a_signal_short_raises(run):
    path = run / "overload.txt"
    lines = [line if line.startswith("#") else " ".join(line.split()[:6]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        figures(run)


@pytest.mark.parametrize("low_from", [15.0e-6, 44.6e-6])
def test_valid_low_in_a_window_raises(run, low_from):
    path = run / "phase.txt"
    rows = []
    for line in path.read_text().splitlines():
        if not line.startswith("#"):
            values = [float(word) for word in line.split()]
            if low_from < values[0] < low_from + 0.5e-6:
                values[3] = 0.0
            line = " ".join(f"{value:.8e}" for value in values)
        rows.append(line)
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(WaveformError, match="valid"):
        figures(run)


def test_deck_without_its_parameters_raises(run):
    (run / "run.sp").write_text(".param vdd=1.8 t_first=2.2e-6\n")
    with pytest.raises(WaveformError):
        figures(run)


def test_gain_step_inside_the_window_after_raises(run):
    table = parameters(run)
    table["t_gain"] = table["t_first"] + 5 * table["t_spacing"] + table["t_length"] + 1.1e-6
    with pytest.raises(WaveformError):
        dict(overload.figures(run, table))


def test_overloads_too_close_raise(run):
    table = parameters(run)
    table["t_spacing"] = table["t_length"] + 1.2e-6
    with pytest.raises(WaveformError, match="next overload"):
        dict(overload.figures(run, table))
