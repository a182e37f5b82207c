import math
import shutil
from pathlib import Path

import pytest

from measure import datasheet
from measure.datasheet import DatasheetError, Point
from measure.waveform import WaveformError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"

CORNERS = {
    "tt": {"process": "tt", "temp": 27.0, "vdd": 1.8},
    "ss": {"process": "ss", "temp": -40.0, "vdd": 1.71},
    "ff": {"process": "ff", "temp": 85.0, "vdd": 1.89},
}

SPECS = {
    "gain": {"name": "gain", "figure": "ac.gain_db", "min": 16.5, "max": 19.5, "unit": "dB"},
    "offset": {"name": "offset", "figure": "offset.offset_mv", "min": -1.0, "max": 1.0, "unit": "mV"},
    "droop": {"name": "droop", "figure": "droop.droop_mv", "min": -1.0, "max": 1.0, "unit": "mV", "at": {"temp": 85}},
    "power": {"name": "power", "figure": "power.power_mw", "max": 6, "unit": "mW"},
    "noise": {"name": "noise", "figure": "noise.noise_nv", "max": 10, "unit": "nV/rtHz"},
}


def values(name):
    return datasheet.read_values(CASES / name, CORNERS)


def by_row(summaries):
    return {summary.row: summary for summary in summaries}


# where cells

def test_where_with_temperature_and_supply():
    point = datasheet.parse_where("ss temp=85 vdd=1.89", CORNERS)
    assert (point.corner, point.temp, point.vdd, point.sample, point.statistic) == ("ss", 85.0, 1.89, None, None)


def test_where_takes_the_corner_defaults():
    point = datasheet.parse_where("ff", CORNERS)
    assert (point.temp, point.vdd) == (85.0, 1.89)


def test_where_of_a_statistic_and_of_a_sample():
    point = datasheet.parse_where("tt temp=-40, 3sigma of 30 samples", CORNERS)
    assert (point.temp, point.vdd, point.statistic) == (-40.0, 1.8, "3 sigma of 30")
    point = datasheet.parse_where("tt temp=85 sample 7", CORNERS)
    assert (point.temp, point.sample) == (85.0, 7)


def test_where_keeps_bench_parameters():
    point = datasheet.parse_where("ss cm_step=0.3 reset_length=3e-07 temp=-40.0 vdd=1.71", CORNERS)
    assert point.parameters == (("cm_step", 0.3), ("reset_length", 3e-07))


@pytest.mark.parametrize("text", ["", "nokit temp=27", "tt temp=hot", "tt temp=27, mean of many", "tt sample"])
def test_garbled_where_raises(text):
    with pytest.raises(DatasheetError):
        datasheet.parse_where(text, CORNERS)


# values files

def test_missing_values_file_raises(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "nothing", CORNERS)


def test_garbled_values_file_raises():
    with pytest.raises(DatasheetError, match="not a number"):
        values("datasheet_garbled")


def test_values_file_without_header_raises(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("gain,tt,18.0,dB,schematic\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(tmp_path, CORNERS)


def test_empty_values_file_raises(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DatasheetError, match="no values"):
        datasheet.read_values(tmp_path, CORNERS)


# min, typ and max

@pytest.mark.parametrize("case", ["datasheet_run", "datasheet_reversed"])
def test_min_and_max_in_both_orders(case):
    rows = by_row(datasheet.summarise(values(case), [], SPECS))
    assert (rows["gain"].low.value, rows["gain"].low.point.corner, rows["gain"].low.point.vdd) == (17.5, "ff", 1.71)
    assert (rows["gain"].high.value, rows["gain"].high.point.corner, rows["gain"].high.point.temp) == (18.5, "ss", 85.0)
    assert (rows["offset"].low.value, rows["offset"].low.point.corner) == (-0.6, "ff")
    assert (rows["offset"].high.value, rows["offset"].high.point.temp) == (0.4, -40.0)
    assert (rows["droop"].low.value, rows["droop"].low.point.sample) == (-0.002, 1)
    assert (rows["droop"].high.value, rows["droop"].high.point.corner) == (0.004, "ss")


def test_lowest_and_highest_of_two_in_both_orders():
    point = Point("tt", "tt", 27.0, 1.8)
    small, large = (datasheet.Value("gain", point, number, "dB", CASES) for number in (-2.0, 3.0))
    for pair in ([small, large], [large, small]):
        assert datasheet.lowest(pair) is small
        assert datasheet.highest(pair) is large


def test_typical_is_tt_at_27_c_and_1v8_only():
    rows = by_row(datasheet.summarise(values("datasheet_run"), values("datasheet_typical"), SPECS))
    assert [value.value for value in rows["gain"].typical] == [18.2]
    assert [value.value for value in rows["offset"].typical] == [-0.25, 0.35]


def test_typical_of_a_row_held_at_85_c():
    rows = by_row(datasheet.summarise(values("datasheet_run"), [], SPECS))
    assert [value.value for value in rows["droop"].typical] == [-0.002, 0.001]
    assert rows["gain"].typical == []


def test_power_at_the_tt_corner_is_typical():
    rows = by_row(datasheet.summarise(values("datasheet_run"), [], SPECS))
    assert [value.value for value in rows["power"].typical] == [4.3]


def test_row_without_values_is_listed_as_not_run():
    rows = by_row(datasheet.summarise(values("datasheet_run"), [], SPECS))
    assert rows["noise"].low is None and rows["noise"].conditions == "not in this run"
    text = datasheet.render(list(rows.values()), SPECS, "caption")
    assert "| Input-referred noise at 1 MHz (estimate from .noise) | not in this run |" in text


def test_conditions_name_every_corner_and_end():
    rows = by_row(datasheet.summarise(values("datasheet_run"), [], SPECS))
    assert rows["gain"].conditions == "tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V"
    assert rows["offset"].conditions.endswith("3 sigma of 30 samples")


# netlist of each figure

def test_extracted_core_is_named():
    rows = by_row(datasheet.summarise(values("datasheet_run"), [], SPECS))
    assert rows["gain"].netlist == "extracted amp_core, other blocks schematic"


def test_schematic_run_is_named_schematic():
    rows = by_row(datasheet.summarise(values("datasheet_schematic"), [], SPECS))
    assert rows["gain"].netlist == "schematic"


def test_run_without_cells_raises(tmp_path):
    shutil.copytree(CASES / "datasheet_run", tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "spec" / "ac")
    with pytest.raises(DatasheetError, match="cells.spice"):
        datasheet.summarise(datasheet.read_values(tmp_path / "run", CORNERS), [], SPECS)


# the table in the document

def test_table_cells():
    rows = by_row(datasheet.summarise(values("datasheet_run"), values("datasheet_typical"), SPECS))
    text = datasheet.render(list(rows.values()), SPECS, "From the test case.")
    assert text.startswith("From the test case.\n")
    assert ("| Gain at 1 MHz | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 17.5 (ff 85 C 1.71 V) | 18.2 "
            "| 18.5 (ss 85 C 1.89 V) | dB | 16.5 to 19.5 | ac, extracted amp_core, other blocks schematic |") in text
    assert "| -0.25 to 0.35 |" in text


def test_limits_in_words():
    assert datasheet.limit({"min": 20}) == "at least 20"
    assert datasheet.limit({"max": 5}) == "at most 5"
    assert datasheet.limit({"min": 30, "stretch": True}) == "at least 30 (stretch)"
    assert datasheet.limit({}) == "reported"


def test_fill_replaces_between_the_markers():
    text = "head\n<!-- electrical begin -->\nold\n<!-- electrical end -->\ntail\n"
    assert datasheet.fill(text, "electrical", "new\n") == "head\n<!-- electrical begin -->\nnew\n<!-- electrical end -->\ntail\n"


@pytest.mark.parametrize("text", [
    "no markers\n",
    "<!-- electrical begin -->\n",
    "<!-- electrical end -->\n<!-- electrical begin -->\n",
    "<!-- electrical begin -->\n<!-- electrical end -->\n<!-- electrical begin -->\n<!-- electrical end -->\n",
])
def test_fill_needs_one_pair_of_markers_in_order(text):
    with pytest.raises(DatasheetError):
        datasheet.fill(text, "electrical", "new\n")


def test_table_command_fills_the_document(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text("# Datasheet\n<!-- electrical begin -->\n<!-- electrical end -->\n")
    code = datasheet.main(["table", "--run", str(CASES / "datasheet_run"), "--typical", str(CASES / "datasheet_typical"),
                           "--note", "Test table.", "--config", str(ROOT / "signoff/frame_null.toml"), "--doc", str(doc)])
    assert code == 0
    assert "| Gain at 1 MHz |" in doc.read_text() and "Test table." in doc.read_text()


def test_table_of_both_modes_and_the_gain_step(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text("<!-- electrical begin -->\n<!-- electrical end -->\n")
    code = datasheet.main(["table", "--run", str(CASES / "datasheet_modes"), "--note", "Test table.",
                           "--config", str(ROOT / "signoff/frame_null.toml"), "--doc", str(doc)])
    assert code == 0
    # the 30 dB mode and the step follow the 18 dB gain, typical and extremes filled from the runs
    lines = [line for line in doc.read_text().splitlines() if line.startswith("| Gain")]
    assert [line.split(" | ")[0] for line in lines[:3]] == ["| Gain at 1 MHz", "| Gain at 1 MHz, 30 dB mode",
                                                            "| Gain step from the 18 dB to the 30 dB mode at 1 MHz"]
    assert "| 29.9 (ff 85 C 1.71 V) | 30.2 | 30.6 (tt -40 C 1.71 V) | dB | 28.5 to 31.5 |" in lines[1]
    assert "| 11.8 (ff 85 C 1.71 V) | 12.1 | 12.2 (ss 85 C 1.89 V) | dB | 11.5 to 12.5 |" in lines[2]


def test_table_command_fails_on_a_garbled_run(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text("<!-- electrical begin -->\n<!-- electrical end -->\n")
    code = datasheet.main(["table", "--run", str(CASES / "datasheet_garbled"), "--note", "x",
                           "--config", str(ROOT / "signoff/frame_null.toml"), "--doc", str(doc)])
    assert code == 1
    assert doc.read_text() == "<!-- electrical begin -->\n<!-- electrical end -->\n"


def test_whole_run_without_a_note_needs_its_report(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text("<!-- electrical begin -->\n<!-- electrical end -->\n")
    code = datasheet.main(["table", "--run", str(CASES / "datasheet_run"),
                           "--config", str(ROOT / "signoff/frame_null.toml"), "--doc", str(doc)])
    assert code == 1


def test_configuration_of_the_channel(monkeypatch):
    monkeypatch.chdir(ROOT)
    specs, corners = datasheet.load_config("signoff/frame_null.toml")
    assert specs["gain"]["figure"] == "ac.gain_db" and specs["noise"]["max"] == 10
    assert corners["ss"] == {"process": "ss", "temp": -40.0, "vdd": 1.71}


# provenance of a whole run

def test_whole_run_of_this_checkout():
    verdict, commit = datasheet.whole_run(CASES / "datasheet_whole")
    assert verdict == "OPEN" and commit


def test_whole_run_with_a_changed_input_raises():
    with pytest.raises(DatasheetError, match="has changed"):
        datasheet.whole_run(CASES / "datasheet_stale")


def test_whole_run_with_a_garbled_report_raises(tmp_path):
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(DatasheetError):
        datasheet.whole_run(tmp_path)


# characterisation

def test_three_sigma_of_known_samples_and_its_sign():
    mean, sigma, worst = datasheet.three_sigma([0.1, 0.2, 0.3])
    assert (mean, sigma, worst) == pytest.approx((0.2, 0.1, 0.5))
    mean, sigma, worst = datasheet.three_sigma([-0.3, -0.1, -0.2])
    assert (mean, sigma, worst) == pytest.approx((-0.2, 0.1, 0.5))


def test_three_sigma_needs_two_samples():
    with pytest.raises(DatasheetError):
        datasheet.three_sigma([0.1])


def test_offset_grid_points():
    records = {(record["reset_us"], record["cm_step_mv"]): record for record in
               datasheet.offset_grid(CASES / "datasheet_grid", expected=3)}
    short = records[(0.3, 300.0)]
    assert (short["samples"], short["three_sigma_mv"], short["beyond"], short["result"]) == (3, pytest.approx(0.5), 0, "met")
    nominal = records[(0.6, 0.0)]
    assert nominal["mean_mv"] == pytest.approx(-0.3)
    assert nominal["three_sigma_mv"] == pytest.approx(0.3 + 3 * math.sqrt(0.63))
    assert (nominal["beyond"], nominal["largest_mv"], nominal["result"]) == (1, -1.2, "miss")
    broken = records[(0.45, 150.0)]
    assert (broken["samples"], broken["failed_runs"], broken["result"]) == (2, 1, "incomplete")


def test_settle_grid_points():
    records = {(record["reset_us"], record["cm_step_mv"]): record for record in datasheet.settle_grid(CASES / "datasheet_grid")}
    assert (records[(0.3, 300.0)]["settle_mv"], records[(0.3, 300.0)]["result"]) == (6.5, "miss")
    assert records[(0.3, 300.0)]["entry_ota_us"] == 0.4
    assert (records[(0.6, 0.0)]["entry_out_us"], records[(0.6, 0.0)]["result"]) == (0.31, "met")
    assert records[(0.45, 150.0)]["result"] == "failed"


def test_characterise_fails_on_a_failed_run(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text("<!-- characterisation begin -->\n<!-- characterisation end -->\n")
    grid = str(CASES / "datasheet_grid")
    code = datasheet.main(["characterise", "--offset", grid, "--settle", grid, "--csv", str(tmp_path / "grid.csv"),
                           "--note", "Test grid.", "--samples", "3", "--doc", str(doc)])
    assert code == 1
    text = doc.read_text()
    assert "| 0.6 | 0 | 3 | -0.3 | -1.2 | 2.68 | miss | 0.01 | 0.31 | met |" in text
    assert "| 0.45 | 150 | 2 (1 failed) |" in text
    assert (tmp_path / "grid.csv").read_text().count("\n") == 4


def test_grid_without_runs_raises(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.offset_grid(tmp_path)
    with pytest.raises(DatasheetError):
        datasheet.settle_grid(tmp_path)


def test_deck_without_the_grid_parameters_raises(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.param vdd=1.71\n.temp -40\n")
    with pytest.raises(DatasheetError, match="reset_length"):
        datasheet.run_parameters(tmp_path)


# histogram

def test_histogram_of_known_values():
    counts, edges = datasheet.histogram([0.01, 0.03, 0.06], 0.025)
    assert list(counts) == [1, 1, 1]
    assert edges[0] == pytest.approx(0) and edges[-1] == pytest.approx(0.075)


def test_histogram_keeps_the_sign():
    counts, edges = datasheet.histogram([-0.06, -0.01], 0.025)
    assert list(counts) == [1, 0, 1]
    assert edges[0] == pytest.approx(-0.075) and edges[-1] == pytest.approx(0)


def test_histogram_counts_a_value_on_the_top_edge():
    counts, edges = datasheet.histogram([0.0, 0.05], 0.025)
    assert counts.sum() == 2 and list(counts) == [1, 0, 1]


@pytest.mark.parametrize("data", [[], [0.1, float("nan")]])
def test_histogram_of_bad_values_raises(data):
    with pytest.raises(DatasheetError):
        datasheet.histogram(data, 0.025)


def test_offset_samples_need_every_figure():
    with pytest.raises(DatasheetError, match="offset_mv"):
        datasheet.offset_samples(CASES / "datasheet_grid")


def test_missing_grid_points_are_named():
    records = datasheet.offset_grid(CASES / "datasheet_grid", expected=3)
    assert datasheet.missing_points(records, [0.3, 0.6], [0.0, 300.0]) == [(0.3, 0.0), (0.6, 300.0)]


def test_stamped_revision_is_read_back(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    datasheet.stamp(tmp_path / "run")
    assert datasheet.run_revision(tmp_path / "run") == datasheet.revision(ROOT)


def test_run_without_a_stamp_says_so():
    assert "no stamp" in datasheet.run_revision(CASES / "datasheet_run")


# plots

def test_noise_plot_reads_the_density_at_1_mhz(tmp_path):
    at = datasheet.plot_noise(CASES / "datasheet_plots", tmp_path / "noise.png")
    assert at == pytest.approx(6 * math.sqrt(1.1), rel=1e-3)
    assert (tmp_path / "noise.png").stat().st_size > 1000


def test_ac_plot_of_a_single_pole(tmp_path):
    widths = datasheet.plot_ac(CASES / "datasheet_plots", tmp_path / "ac.png")
    assert widths == {("tt", "18 dB"): pytest.approx(40e6, rel=0.01), ("tt", "30 dB"): pytest.approx(35e6, rel=0.01)}
    assert (tmp_path / "ac.png").stat().st_size > 1000


def test_ac_plot_without_the_30_db_mode_raises(tmp_path):
    shutil.copytree(CASES / "datasheet_plots", tmp_path / "run")
    (tmp_path / "run" / "spec" / "datasheet_ac" / "tt" / "ac_30.txt").unlink()
    with pytest.raises(WaveformError):
        datasheet.plot_ac(tmp_path / "run", tmp_path / "ac.png")


def test_plots_of_a_folder_without_runs_raise(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.plot_ac(tmp_path, tmp_path / "ac.png")
    with pytest.raises(DatasheetError):
        datasheet.plot_noise(tmp_path, tmp_path / "noise.png")


def test_ac_plot_of_a_garbled_waveform_raises(tmp_path):
    shutil.copytree(CASES / "datasheet_plots", tmp_path / "run")
    (tmp_path / "run" / "spec" / "datasheet_ac" / "tt" / "ac.txt").write_text("1e4 18 1e4 x\n")
    with pytest.raises(WaveformError):
        datasheet.plot_ac(tmp_path / "run", tmp_path / "ac.png")
