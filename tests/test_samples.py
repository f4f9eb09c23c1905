import pytest
from felsic_ion.samples import figure, worst


def _run(root, name, text):
    (root / name).mkdir()
    (root / name / "command.log").write_text(text)


@pytest.mark.parametrize("order", [(0.31, 0.45), (0.45, 0.31)])
def test_the_largest_figure_is_picked_at_each_corner_in_either_order(tmp_path, order):
    _run(tmp_path, "tt_sample_1", f"zero_code = 0\npedestal_lsb = {order[0]}\n")
    _run(tmp_path, "tt_sample_2", f"zero_code = 1\npedestal_lsb = {order[1]}\n")
    _run(tmp_path, "ff_hot_sample_1", "pedestal_lsb = 0.2\nfirst_pedestal_lsb = 0.9\n")
    picked = worst(tmp_path, "pedestal_lsb")
    assert picked["tt"] == (1 if order[0] > order[1] else 2, 0.45)
    assert picked["ff_hot"] == (1, 0.2)


def test_a_negative_figure_is_read_with_its_sign(tmp_path):
    _run(tmp_path, "ss_cold_sample_3", "offset_mv = -1.5e-1\n")
    assert figure(tmp_path / "ss_cold_sample_3/command.log", "offset_mv") == pytest.approx(-0.15)


@pytest.mark.parametrize("case", ["missing_figure", "no_runs", "not_a_sample", "garbled"])
def test_a_run_without_its_figure_or_a_folder_without_runs_fails(tmp_path, case):
    if case == "missing_figure":
        _run(tmp_path, "tt_sample_1", "pedestal_lsb = 0.3\n")
        _run(tmp_path, "tt_sample_2", "zero: ngspice stopped\n")
    elif case == "not_a_sample":
        _run(tmp_path, "tt", "pedestal_lsb = 0.3\n")
    elif case == "garbled":
        _run(tmp_path, "tt_sample_1", "pedestal_lsb = 0,3\n")
    with pytest.raises(ValueError):
        worst(tmp_path, "pedestal_lsb")
