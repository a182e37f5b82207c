import shutil
from pathlib import Path

import pytest

from measure import datasheet, rejection
from measure.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def figures(folder):
    return dict(rejection.figures(CASES / folder))


def test_known_rejection():
    found = figures("rejection_run")
    assert found["psrr_100k_db"] == pytest.approx(60.0, abs=0.01)
    assert found["psrr_10m_db"] == pytest.approx(40.0, abs=0.01)
    assert found["supply_ripple_1m_uv"] == pytest.approx(30.0, rel=1e-3)
    assert found["supply_ripple_10m_uv"] == pytest.approx(300.0, rel=1e-3)
    assert found["cmrr_100k_db"] == pytest.approx(46.02, abs=0.01)
    assert found["cmrr_10m_db"] == pytest.approx(60.0, abs=0.01)
    assert found["output_cm_per_vdd_1m"] == pytest.approx(0.51)


def test_rejection_catches_a_factor_of_two():
    found = figures("rejection_run")
    assert not 54 < found["psrr_1m_db"] < 58
    assert not 15 < found["supply_ripple_1m_uv"] < 20


def test_missing_frequency_point_fails():
    with pytest.raises(WaveformError):
        figures("rejection_short")


def test_missing_sweep_fails(tmp_path):
    shutil.copytree(CASES / "rejection_run", tmp_path / "run")
    (tmp_path / "run" / "common.txt").unlink()
    with pytest.raises(WaveformError):
        dict(rejection.figures(tmp_path / "run"))


def test_garbled_sweep_fails(tmp_path):
    shutil.copytree(CASES / "rejection_run", tmp_path / "run")
    shutil.copy(CASES / "garbled.txt", tmp_path / "run" / "supply.txt")
    with pytest.raises(WaveformError):
        dict(rejection.figures(tmp_path / "run"))


def test_table_takes_the_least_in_both_orders(tmp_path):
    found = rejection.samples(CASES / "rejection_samples")
    records = found["tt 27 C 1.8 V"]
    for order in (records, records[::-1]):
        text = rejection.render({"tt 27 C 1.8 V": order}, 2, "caption")
        assert "| PSRR, least of 2 | tt 27 C 1.8 V | 60.0 | 60.0 | 60.0 | dB |" in text
        assert "| CMRR, least of 2 | tt 27 C 1.8 V | 40.0 | 40.0 | 40.0 | dB |" in text


def test_table_with_a_sample_short_fails():
    found = rejection.samples(CASES / "rejection_samples")
    with pytest.raises(datasheet.DatasheetError):
        rejection.render(found, 10, "caption")


def test_sample_without_a_figure_fails(tmp_path):
    shutil.copytree(CASES / "rejection_samples", tmp_path / "runs")
    log = next((tmp_path / "runs").rglob("post.log"))
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("cmrr_1m")))
    with pytest.raises(datasheet.DatasheetError):
        rejection.samples(tmp_path / "runs")
