import math
from pathlib import Path

import pytest

from measure import cm_step, datasheet, stability
from measure.datasheet import DatasheetError
from measure.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
TABLE = {"t_dc": 0.2e-6, "t_reset": 0.4037e-6, "t_gain": 2.2e-6, "t_chirp": 2.55e-6, "t_period": 2.35e-6,
         "t_stop": 4.9e-6, "vdd": 1.71}


def step_folder(path, names):
    """A run folder with one case file for each of the bench's four cases, in the given order."""
    for case, name in zip(cm_step.CASES, names):
        (path / f"{case}.txt").write_text((CASES / name).read_text())
    (path / "phase.txt").write_text((CASES / "cm_step_phase.txt").read_text())
    (path / "phase1a.txt").write_text((CASES / "cm_step_phase1a.txt").read_text())
    (path / "mode.txt").write_text((CASES / "cm_step_mode.txt").read_text())
    return path


def figures(path, names, table=TABLE):
    return dict(cm_step.figures(step_folder(path, names), table))


def test_known_case_figures(tmp_path):
    found = figures(tmp_path, ["cm_step_good.txt", "cm_step_bad.txt", "cm_step_good.txt", "cm_step_high.txt"])
    assert found["cm_err_down12_mv"] == pytest.approx(20.0, abs=0.01)
    assert found["settle_down12_mv"] == pytest.approx(1.0, abs=0.02)
    assert found["gain_down12_db"] == pytest.approx(18.5, abs=0.01)
    assert found["cm_err_down06_mv"] == pytest.approx(-150.0, abs=0.01)
    assert found["settle_down06_mv"] == pytest.approx(-6.0, abs=0.1)
    assert found["gain_down06_db"] == pytest.approx(16.0, abs=0.01)
    assert found["gain_up12_db"] == pytest.approx(19.0, abs=0.01)
    # vgb within 100 mV after tau ln(jump / 100 mV), within 10 mV after tau ln(jump / 10 mV)
    assert found["vgb_slew_down12_us"] == pytest.approx(0.030 * math.log(9), abs=0.003)
    assert found["vgb_slew_up12_us"] == pytest.approx(0.050 * math.log(5), abs=0.003)
    assert found["vgb_return_down12_us"] == pytest.approx(0.030 * math.log(90), abs=0.003)
    assert found["vgb_return_down06_us"] == pytest.approx(0.100 * math.log(90), abs=0.003)
    assert found["vgb_return_up12_us"] == pytest.approx(0.050 * math.log(50), abs=0.003)


def test_worst_in_both_orders(tmp_path):
    (tmp_path / "one").mkdir()
    (tmp_path / "other").mkdir()
    one = figures(tmp_path / "one", ["cm_step_good.txt", "cm_step_bad.txt", "cm_step_high.txt", "cm_step_good.txt"])
    other = figures(tmp_path / "other", ["cm_step_high.txt", "cm_step_good.txt", "cm_step_good.txt", "cm_step_bad.txt"])
    for found in (one, other):
        assert found["cm_err_mv"] == pytest.approx(150.0, abs=0.01)
        assert found["settle_mv"] == pytest.approx(6.0, abs=0.1)
        assert found["gain_db"] == pytest.approx(16.0, abs=0.01)
        assert found["gain_low_db"] == pytest.approx(16.0, abs=0.01)
        assert found["gain_high_db"] == pytest.approx(19.0, abs=0.01)
        assert found["vgb_return_us"] == pytest.approx(0.100 * math.log(90), abs=0.003)
        assert found["vgb_slew_us"] == pytest.approx(0.100 * math.log(9), abs=0.003)


def test_second_chirp_is_the_30_db_mode_with_each_step_reversed(tmp_path):
    found = figures(tmp_path, ["cm_step_good.txt", "cm_step_bad_30.txt", "cm_step_good.txt", "cm_step_good.txt"])
    # down06's channel steps back up in the second chirp
    assert found["gain_up06_30_db"] == pytest.approx(28.0, abs=0.01)
    assert found["cm_err_up06_30_mv"] == pytest.approx(-200.0, abs=0.01)
    assert found["settle_up06_30_mv"] == pytest.approx(-7.0, abs=0.1)
    assert found["gain_down06_30_db"] == pytest.approx(30.5, abs=0.01)
    assert found["gain_down06_db"] == pytest.approx(18.5, abs=0.01)
    assert found["vgb_return_up06_30_us"] == pytest.approx(0.120 * math.log(90), abs=0.003)


def test_worst_of_both_modes(tmp_path):
    (tmp_path / "one").mkdir()
    (tmp_path / "other").mkdir()
    bad_18 = figures(tmp_path / "one", ["cm_step_good.txt", "cm_step_high.txt", "cm_step_good.txt", "cm_step_good.txt"])
    bad_30 = figures(tmp_path / "other", ["cm_step_good.txt", "cm_step_good.txt", "cm_step_bad_30.txt", "cm_step_good.txt"])
    # 19.0 dB is 1.0 dB off in the 18 dB mode, against 0.5 dB in the 30 dB mode
    assert bad_18["gain_db"] == pytest.approx(19.0, abs=0.01)
    assert bad_18["cm_err_mv"] == pytest.approx(60.0, abs=0.01)
    # 28.0 dB is 2.0 dB low in the 30 dB mode, so the figure reads 16.0 dB on the 18 dB scale
    assert bad_30["gain_db"] == pytest.approx(16.0, abs=0.01)
    assert bad_30["cm_err_mv"] == pytest.approx(200.0, abs=0.01)
    assert bad_30["settle_mv"] == pytest.approx(7.0, abs=0.1)
    assert bad_30["vgb_return_us"] == pytest.approx(0.120 * math.log(90), abs=0.003)


def test_30_db_mode_never_loaded_raises(tmp_path):
    step_folder(tmp_path, ["cm_step_good.txt"] * 4)
    (tmp_path / "mode.txt").write_text((CASES / "cm_step_phase1a.txt").read_text().replace("1.710000000e+00", "0.000000000e+00"))
    with pytest.raises(WaveformError, match="gain_hi"):
        dict(cm_step.figures(tmp_path, TABLE))


def test_gain_furthest_from_nominal_wins(tmp_path):
    found = figures(tmp_path, ["cm_step_good.txt", "cm_step_high.txt", "cm_step_good.txt", "cm_step_good.txt"])
    assert found["gain_db"] == pytest.approx(19.0, abs=0.01)
    assert found["cm_err_mv"] == pytest.approx(60.0, abs=0.01)
    assert found["settle_mv"] == pytest.approx(2.0, abs=0.05)


def test_check_earlier_than_the_reset_plus_one_us_catches_the_large_error(tmp_path):
    # The common mode is 300 mV off until exactly 1.0 us after the reset starts.
    table = dict(TABLE, t_reset=TABLE["t_reset"] - 0.1e-6)
    found = figures(tmp_path, ["cm_step_good.txt"] * 4, table)
    assert found["cm_err_mv"] == pytest.approx(300.0, abs=0.01)


def test_gain_step_with_the_wrong_sign_raises(tmp_path):
    step_folder(tmp_path, ["cm_step_good.txt"] * 4)
    path = tmp_path / "up06.txt"
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            rows.append(line)
            continue
        words = line.split()
        words[3] = f"{-float(words[3]):.9e}"
        rows.append(" ".join(words))
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(WaveformError):
        dict(cm_step.figures(tmp_path, TABLE))


def test_hold_after_the_check_raises(tmp_path):
    table = dict(TABLE, t_reset=0.1e-6)
    with pytest.raises(WaveformError, match="after the check"):
        figures(tmp_path, ["cm_step_good.txt"] * 4, table)


def test_record_shorter_than_the_run_raises(tmp_path):
    with pytest.raises(WaveformError, match="ends at"):
        step_folder(tmp_path, ["cm_step_good.txt"] * 4)
        path = tmp_path / "down06.txt"
        path.write_text("\n".join(line for line in path.read_text().splitlines()
                                   if line.startswith("#") or float(line.split()[0]) < 4.0e-6) + "\n")
        dict(cm_step.figures(tmp_path, TABLE))


@pytest.mark.parametrize("broken", ["garbled.txt", "empty.txt", "ragged.txt", None])
def test_missing_or_garbled_case_raises(tmp_path, broken):
    step_folder(tmp_path, ["cm_step_good.txt"] * 4)
    if broken:
        (tmp_path / "down06.txt").write_text((CASES / broken).read_text())
    else:
        (tmp_path / "down06.txt").unlink()
    with pytest.raises(WaveformError):
        dict(cm_step.figures(tmp_path, TABLE))


def test_case_with_too_few_signals_raises(tmp_path):
    step_folder(tmp_path, ["cm_step_good.txt"] * 4)
    (tmp_path / "up12.txt").write_text((CASES / "cm_step_phase.txt").read_text())
    with pytest.raises(WaveformError, match="signals"):
        dict(cm_step.figures(tmp_path, TABLE))


@pytest.mark.parametrize("phase", ["phase.txt", "phase1a.txt"])
def test_missing_phase_raises(tmp_path, phase):
    step_folder(tmp_path, ["cm_step_good.txt"] * 4)
    (tmp_path / phase).unlink()
    with pytest.raises(WaveformError):
        dict(cm_step.figures(tmp_path, TABLE))


def test_vgb_that_never_returns_raises(tmp_path):
    with pytest.raises(WaveformError, match="still"):
        figures(tmp_path, ["cm_step_good.txt", "cm_step_good.txt", "cm_step_stuck.txt", "cm_step_good.txt"])


# datasheet: offset after a step across the whole range

def test_step_point_of_known_samples():
    up = datasheet.step_offset(CASES / "datasheet_steps" / "up", expected=3)
    assert (up["vcm_in_v"], up["cm_step_mv"], up["reset_us"]) == (0.3, 1200.0, 0.6)
    assert (up["mean_mv"], up["three_sigma_mv"], up["result"]) == (pytest.approx(0.2), pytest.approx(0.5), "met")
    down = datasheet.step_offset(CASES / "datasheet_steps" / "down", expected=3)
    assert (down["vcm_in_v"], down["cm_step_mv"]) == (1.5, -1200.0)
    assert (down["three_sigma_mv"], down["largest_mv"], down["result"]) == (pytest.approx(1.8), -0.6, "miss")


def test_step_point_with_two_source_levels_raises():
    with pytest.raises(DatasheetError, match="vcm_in"):
        datasheet.step_offset(CASES / "datasheet_steps" / "mixed", expected=3)


def test_steps_command_fills_the_document_in_the_given_order(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text("<!-- cm_steps begin -->\n<!-- cm_steps end -->\n")
    folders = [str(CASES / "datasheet_steps" / name) for name in ("down", "up")]
    code = datasheet.main(["steps", "--offset", folders[0], "--offset", folders[1], "--csv", str(tmp_path / "steps.csv"),
                           "--note", "Test steps.", "--samples", "3", "--doc", str(doc)])
    assert code == 0
    text = doc.read_text()
    assert text.index("| 1.5 | -1.2 | 0.6 | 3 | 0 | -0.6 | 1.8 | miss |") < text.index("| 0.3 | +1.2 | 0.6 | 3 | 0.2 | 0.3 | 0.5 | met |")
    assert (tmp_path / "steps.csv").read_text().count("\n") == 3


def test_steps_command_fails_on_a_failed_run(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text("<!-- cm_steps begin -->\n<!-- cm_steps end -->\n")
    code = datasheet.main(["steps", "--offset", str(CASES / "datasheet_steps" / "broken"), "--csv", str(tmp_path / "steps.csv"),
                           "--note", "Test steps.", "--samples", "3", "--doc", str(doc)])
    assert code == 1
    assert "| 1.5 | -1.2 | 0.6 | 2 (1 failed) |" in doc.read_text()


def test_steps_command_without_runs_fails(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text("<!-- cm_steps begin -->\n<!-- cm_steps end -->\n")
    code = datasheet.main(["steps", "--offset", str(tmp_path), "--csv", str(tmp_path / "steps.csv"),
                           "--note", "Test steps.", "--doc", str(doc)])
    assert code == 1


# bias loops

ROOT = Path(__file__).parents[1]


@pytest.mark.parametrize("key, device", [("vgb", "XB1"), ("vref", "XMR1")])
def test_bias_loop_breaks_at_the_feedback_gate(monkeypatch, key, device):
    monkeypatch.setitem(stability.PROBES, key, cm_step.BIAS_LOOPS[key])
    lines, _, found = stability.find_breaks((ROOT / "spice" / "bias.spice").read_text(), key)
    (subcircuit, net, places), = found
    assert (subcircuit, net) == ("bias", key)
    assert [(lines[number].split()[0], index) for number, index in places] == [(device, 1)]


def test_bias_loop_without_its_gate_raises(monkeypatch):
    monkeypatch.setitem(stability.PROBES, "vgb", cm_step.BIAS_LOOPS["vgb"])
    netlist = (ROOT / "spice" / "bias.spice").read_text().replace("XB1 bufleft vgb", "XB1 bufleft coregate")
    with pytest.raises(WaveformError, match="no device terminal"):
        stability.find_breaks(netlist, "vgb")
