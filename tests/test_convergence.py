import pytest

from measure import convergence
from measure.convergence import Bench, ConvergenceError, Figure

SETTLE = {"name": "settling", "max": 5.0}
GAIN = {"name": "gain", "min": 16.5, "max": 19.5}
OFFSET = {"name": "offset", "min": -1.0, "max": 1.0}


def test_a_tenth_of_the_margin():
    figure = Figure("settle_mv", "settling")
    assert convergence.verdict(figure, SETTLE, 1.0, 1.3) == (True, pytest.approx(0.37))
    assert not convergence.verdict(figure, SETTLE, 1.0, 1.5)[0]
    # the nearer limit counts, from the run nearer to it
    assert convergence.verdict(Figure("gain_db", "gain"), GAIN, 19.0, 19.1)[1] == pytest.approx(0.04)


def test_held_offsets_also_within_50_uv():
    held, plain = Figure("offset_mv", "offset", held=True), Figure("offset_mv", "offset")
    assert convergence.verdict(plain, OFFSET, 0.0, 0.06)[0]
    assert not convergence.verdict(held, OFFSET, 0.0, 0.06)[0]
    assert convergence.verdict(held, OFFSET, 0.0, -0.04)[0]


def test_a_figure_past_its_limit_never_converges():
    assert not convergence.verdict(Figure("settle_mv", "settling"), SETTLE, 6.0, 6.0)[0]


def test_a_row_without_limits_raises():
    with pytest.raises(ConvergenceError):
        convergence.margin(1.0, {"name": "offset_before"})


def test_point_names_lose_the_tight_settings():
    assert convergence.point_name("ss_rel_tol_1e-05_step_cut_4.0_temp_-40.0_vdd_1.71") == "ss_temp_-40.0_vdd_1.71"
    assert convergence.point_name("ff_temp_85.0_sample_2") == "ff_temp_85.0_sample_2"


SAME_POINT = "ss_rel_tol_1e-05_step_cut_4.0_temp_-40.0_vdd_1.89"
OTHER_POINT = "ss_rel_tol_1e-05_step_cut_4.0_temp_85.0_vdd_1.89"


def runs(tmp_path, own, tight, tight_name=SAME_POINT):
    for setting, folder, text in (("own", "ss_temp_-40.0_vdd_1.89", own), ("tight", tight_name, tight)):
        run = tmp_path / setting / "spec" / "settle" / folder
        run.mkdir(parents=True)
        (run / "run.sp").write_text("* deck\n")
        if text is not None:
            (run / "post.log").write_text(text)
    return tmp_path / "own", tmp_path / "tight"


BENCH = Bench("settle", "ss", (("temp", -40), ("vdd", 1.89)), (Figure("settle_mv", "settling"),))


def test_judge_pairs_the_runs(tmp_path):
    rows, seconds = convergence.judge(BENCH, *runs(tmp_path, "settle_mv = 0.0047\n", "settle_mv = 0.0048\n"),
                                      {"settling": SETTLE})
    assert [row[2:5] for row in rows] == [("settle_mv", 0.0047, 0.0048)]
    assert rows[0][-1] is True
    assert len(seconds) == 2


@pytest.mark.parametrize("own, tight, tight_name, message", [
    ("settle_mv = 0.0047\n", "settle_time_us = 0.1\n", SAME_POINT, "settle_mv"),
    ("settle_mv = 0.0047\n", None, SAME_POINT, "post.log"),
    ("settle_mv = 0.00x7\n", "settle_mv = 0.0048\n", SAME_POINT, "no number"),
    ("settle_mv = 0.0047\n", "settle_mv = 0.0048\n", OTHER_POINT, "different points"),
], ids=["figure missing", "post.log missing", "garbled figure", "different points"])
def test_runs_that_cant_be_judged_raise(tmp_path, own, tight, tight_name, message):
    folders = runs(tmp_path, own, tight, tight_name)
    with pytest.raises(ConvergenceError, match=message):
        convergence.judge(BENCH, *folders, {"settling": SETTLE})


def test_table_counts_a_failed_bench():
    rows = [("settle", "ss_temp_-40.0_vdd_1.89", "settle_mv", 0.0047, 0.0048, 0.5, True)]
    text, failed = convergence.table([(BENCH, (rows, [4.4, 8.5])), (BENCH, "no post.log")], "abc1234")
    assert failed == 1
    assert "Result: 1 of 2 figures converged." in text
    assert "| settle | ss_temp_-40.0_vdd_1.89 | settle_mv | 0.0047 | 0.0048 | +0.0001 | 0.5 | yes | 4.4 | 8.5 |" in text
    assert "no: no post.log" in text


def test_every_figure_names_a_row_of_the_configuration():
    specs, _ = convergence.load_config(convergence.CONFIG)
    for bench in convergence.BENCHES:
        for figure in bench.figures:
            assert figure.row in specs, figure


def test_held_figures_of_both_modes_are_judged():
    judged = {(bench.name, figure.name) for bench in convergence.BENCHES for figure in bench.figures if figure.held}
    for pair in [("offset", "offset_mv"), ("offset", "offset_30_mv"), ("channel", "null_mv"),
                 ("channel", "null_30_mv"), ("overload", "shift_mv"), ("overload", "shift_burst_6_mv"),
                 ("overload", "shift_burst_6_30_mv")]:
        assert pair in judged
    settle = next(bench for bench in convergence.BENCHES if bench.name == "settle")
    assert {figure.name for figure in settle.figures} == {"settle_mv", "settle_30_mv"}
