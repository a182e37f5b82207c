import os

import pytest

from measure import cputime


def make_run(folder, start, seconds):
    folder.mkdir(parents=True)
    for name, at in (("run.sp", start), ("run.log", start + seconds)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (at, at))


def test_known_seconds_and_groups(tmp_path):
    make_run(tmp_path / "spec" / "offset" / "tt_sample_1", 1000.0, 8.0)
    make_run(tmp_path / "spec" / "offset" / "tt_sample_2", 1000.0, 4.0)
    make_run(tmp_path / "spec" / "startup" / "tt", 2000.0, 40.0)
    make_run(tmp_path / "faults" / "rs_unit_count" / "run" / "spec" / "ac" / "tt", 3000.0, 9.0)
    (tmp_path / "faults" / "rs_unit_count" / "run.log").write_text("x\n")
    found = sorted(cputime.runs(tmp_path))
    assert found == [("fault rs_unit_count: ac", 9.0), ("offset", 4.0), ("offset", 8.0), ("startup", 40.0)]
    text = cputime.table(found)
    assert "| offset | 2 | 6.0 | 0.2 |" in text
    assert "| startup | 1 | 40.0 | 0.7 |" in text
    assert text.index("startup") < text.index("offset")


def test_link_keeps_its_target_time_out(tmp_path):
    make_run(tmp_path / "spec" / "settle" / "tt", 1000.0, 5.0)
    target = tmp_path / "old.vvp"
    target.write_text("x\n")
    os.utime(target, (10.0, 10.0))
    (tmp_path / "spec" / "settle" / "tt" / "cosim").symlink_to(target)
    assert cputime.runs(tmp_path) == [("settle", 5.0)]


def test_empty_tree_fails(tmp_path):
    with pytest.raises(cputime.RunFolderError):
        cputime.runs(tmp_path)
