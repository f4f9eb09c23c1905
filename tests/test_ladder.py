import sys

import pytest
from felsic_ion import ladder, spice
from felsic_ion.ladder import Stopped, read_record, run_channel, with_step
from felsic_ion.spice import BenchError

DECK = "title\nr1 a 0 1k\n.tran 20n 110u 0 20n uic\n.control\nrun\n.endc\n"


def test_with_step_sets_the_print_and_largest_step():
    assert ".tran 10n 110u 0 10n uic\n" in with_step(DECK, 10e-9)
    assert ".tran 5n 110u 0 5n uic\n" in with_step(DECK, 5e-9)


@pytest.mark.parametrize("text", ["title\nr1 a 0 1k\n", DECK + ".tran 1n 2u 0 1n\n", "title\n.tran 20n 110u\n"])
def test_with_step_refuses_a_deck_without_exactly_one_tran_card_with_a_largest_step(text):
    with pytest.raises(BenchError):
        with_step(text, 10e-9)


class Runner:
    """Stops at the listed steps, finishes at the others; another failure where asked."""

    def __init__(self, stops, broken=()):
        self.stops, self.broken, self.steps = stops, broken, []

    def __call__(self, folder, name, text):
        step = float(text.split(".tran ")[1].split()[3].rstrip("n"))
        self.steps.append(step)
        if step in self.broken:
            raise BenchError("ngspice failed: no such command")
        if step in self.stops:
            raise Stopped("Timestep too small", 7.95e-6, 3.5)
        return f"log at {step:g} ns", 12.5


def test_a_stopped_run_reruns_from_the_start_with_the_step_halved(tmp_path):
    runner = Runner(stops=(20,))
    log, tries = run_channel(tmp_path, "zero", DECK, runner=runner)
    assert runner.steps == [20, 10]
    assert log == "log at 10 ns"
    assert [(one.step, one.finished) for one in tries] == [(20e-9, False), (10e-9, True)]
    assert ladder.report(tries).splitlines()[0] == "zero_reruns = 1"
    assert "zero_step_ns = 10" in ladder.report(tries)
    recorded = read_record(tmp_path / "ladder.txt")
    assert [(one.step, one.finished, one.stop) for one in recorded] == [(20e-9, False, 7.95e-6), (10e-9, True, None)]
    assert [one.cpu for one in recorded] == [3.5, 12.5]


def test_the_first_finished_run_is_the_result_and_no_more_run(tmp_path):
    runner = Runner(stops=())
    log, tries = run_channel(tmp_path, "zero", DECK, runner=runner)
    assert runner.steps == [20]
    assert log == "log at 20 ns"
    assert ladder.report(tries).splitlines()[0] == "zero_reruns = 0"


def test_three_stops_give_no_value_and_are_recorded(tmp_path):
    runner = Runner(stops=(20, 10, 5))
    with pytest.raises(BenchError, match="each of 3 largest steps"):
        run_channel(tmp_path, "power_up", DECK, runner=runner)
    assert runner.steps == [20, 10, 5]
    assert [one.finished for one in read_record(tmp_path / "ladder.txt")] == [False, False, False]


def test_a_failure_other_than_a_stop_is_never_rerun(tmp_path):
    runner = Runner(stops=(), broken=(20,))
    with pytest.raises(BenchError, match="no such command"):
        run_channel(tmp_path, "zero", DECK, runner=runner)
    assert runner.steps == [20]


def test_decks_of_one_folder_keep_their_own_lines(tmp_path):
    run_channel(tmp_path, "convert_low", DECK, runner=Runner(stops=(20,)))
    run_channel(tmp_path, "convert_high", DECK, runner=Runner(stops=()))
    decks = [one.deck for one in read_record(tmp_path / "ladder.txt")]
    assert decks == ["convert_low", "convert_low", "convert_high"]


@pytest.mark.parametrize("text", ["", "zero 20 finished\n", "zero 20 done 1.0 -\n", "zero x finished 1.0 -\n"])
def test_a_garbled_record_is_refused(tmp_path, text):
    (tmp_path / "ladder.txt").write_text(text)
    with pytest.raises(ValueError):
        read_record(tmp_path / "ladder.txt")


def test_a_real_stop_message_is_read_with_its_time(tmp_path, monkeypatch):
    def fake_ngspice(command, folder, log, errors):
        log.write("doAnalyses: TRAN:  Timestep too small; time = 9.72178e-05, timestep = 2.5e-20\n")
        return 1, 42.0
    monkeypatch.setattr(spice, "_process", fake_ngspice)
    with pytest.raises(Stopped) as stop:
        ladder.run_once(tmp_path, "zero", DECK)
    assert stop.value.when == pytest.approx(97.2178e-6)
    assert stop.value.cpu == 42.0


def test_the_cpu_of_a_run_is_its_own_process_alone(tmp_path):
    (tmp_path / "busy.py").write_text("import time\nend = time.process_time() + 0.4\n"
                                      "while time.process_time() < end:\n    pass\n")
    with open(tmp_path / "log", "w") as log, open(tmp_path / "err", "w") as errors:
        code, cpu = spice._process([sys.executable, "busy.py"], tmp_path, log, errors)
        idle, rest = spice._process([sys.executable, "-c", "pass"], tmp_path, log, errors)
    assert code == 0 and 0.4 <= cpu < 2.0
    assert idle == 0 and rest < 0.4
