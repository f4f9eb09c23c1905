import pytest
from felsic_ion.stops import tally


def _run(root, name, log, post=None):
    folder = root / name
    folder.mkdir()
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)


def test_tally_tells_finished_from_stopped_runs(tmp_path):
    _run(tmp_path, "tt_sample_2", "No. of Data Rows : 100\n", "zero_code = 0\npedestal_lsb = 0.31\n")
    _run(tmp_path, "tt_sample_1", "doAnalyses: TRAN:  Timestep too small; time = 9.72178e-05, timestep = 2.5e-20")
    found = tally(tmp_path, ["zero_code"])
    assert found == [("tt_sample_1", "stopped", "at 97.22 us"), ("tt_sample_2", "finished", "zero_code 0")]


@pytest.mark.parametrize("case", ["no_log", "no_figure", "empty"])
def test_tally_refuses_a_run_that_neither_stopped_nor_gave_its_figures(tmp_path, case):
    if case == "no_log":
        (tmp_path / "tt_sample_1").mkdir()
    elif case == "no_figure":
        _run(tmp_path, "tt_sample_1", "No. of Data Rows : 100\n", "first_zero_code = 0\n")
    with pytest.raises(ValueError):
        tally(tmp_path, ["zero_code"])
