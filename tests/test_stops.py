import pytest
from felsic_ion import stops
from felsic_ion.stops import describe, tally


def _record(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ladder.txt").write_text("\n".join(lines) + "\n")


def test_tally_reads_every_deck_of_every_run(tmp_path):
    _record(tmp_path / "zero/tt_sample_2", ["zero 20 finished 150.0 -"])
    _record(tmp_path / "zero/tt_sample_1", ["zero 20 stopped 90.5 7.950", "zero 10 finished 180.0 -"])
    _record(tmp_path / "convert/tt/low", ["convert_low 20 finished 100.0 -"])
    _record(tmp_path / "convert/tt/high", ["convert_high 20 finished 300.0 -"])
    found = tally(tmp_path, ["zero", "convert"])
    assert [(bench, run, deck, len(tries)) for bench, run, deck, tries in found] == [
        ("zero", "tt_sample_1", "zero", 2), ("zero", "tt_sample_2", "zero", 1),
        ("convert", "tt", "convert_high", 1), ("convert", "tt", "convert_low", 1)]
    assert describe(found[0][3]) == "finished at 10 ns after 1 stop(s) at 7.95 us (90, 180 CPU s)"
    assert describe(found[1][3]) == "finished at 20 ns on the first try (150 CPU s)"


def test_a_deck_that_stopped_at_every_step_is_counted_as_lost(tmp_path, capsys):
    _record(tmp_path / "power_up/tt", ["power_up 20 stopped 300 246.45", "power_up 10 stopped 400 120.0",
                                       "power_up 5 stopped 500 80.0"])
    _record(tmp_path / "power_up/ff_hot", ["power_up 20 finished 310 -"])
    stops.main([str(tmp_path), "power_up"])
    out = capsys.readouterr().out
    assert "stopped at every step, at 246.45 us, at 120.00 us, at 80.00 us (300, 400, 500 CPU s)" in out
    assert "# 2 channel decks: 1 finished on the first try, 0 after reruns, 1 stopped at every step" in out
    assert ("# power_up: 1 of 2 decks finished on the first try in 310 to 310 CPU s, 3 stops, "
            "2 reruns (400, 500 CPU s), 1510 CPU s in all") in out


@pytest.mark.parametrize("case", ["no_record", "one_deck_missing", "garbled", "not_a_channel_bench", "no_runs"])
def test_tally_refuses_a_run_that_left_no_true_record(tmp_path, case):
    bench = "convert"
    if case == "no_record":
        (tmp_path / "convert/tt").mkdir(parents=True)
    elif case == "one_deck_missing":
        _record(tmp_path / "convert/tt/low", ["convert_low 20 finished 100.0 -"])
    elif case == "garbled":
        _record(tmp_path / "convert/tt/low", ["convert_low 20 finished 100.0 -"])
        _record(tmp_path / "convert/tt/high", ["convert_high twenty finished 100.0 -"])
    elif case == "not_a_channel_bench":
        bench = "ota_loop"
        _record(tmp_path / "ota_loop/tt", ["ota_loop 20 finished 1.0 -"])
    else:
        (tmp_path / "convert").mkdir()
    with pytest.raises(ValueError):
        tally(tmp_path, [bench])


def test_figures_of_each_finished_run_are_printed_beside_it(tmp_path, capsys):
    _record(tmp_path / "zero/tt_sample_1", ["zero 20 finished 150.0 -"])
    (tmp_path / "zero/tt_sample_1/command.log").write_text("zero_reruns = 0\nzero_code = 1\npedestal_lsb = 0.31\n")
    stops.main(["--figures", "zero_code,pedestal_lsb", str(tmp_path), "zero"])
    assert "(150 CPU s)  zero_code 1, pedestal_lsb 0.31" in capsys.readouterr().out


def test_a_finished_run_without_its_figure_fails(tmp_path):
    _record(tmp_path / "zero/tt_sample_1", ["zero 20 finished 150.0 -"])
    (tmp_path / "zero/tt_sample_1/command.log").write_text("zero_code = 1\n")
    with pytest.raises(SystemExit) as failed:
        stops.main(["--figures", "zero_code,pedestal_lsb", str(tmp_path), "zero"])
    assert "no pedestal_lsb" in str(failed.value.code)
