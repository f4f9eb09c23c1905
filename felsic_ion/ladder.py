"""Channel decks run with a ladder of largest steps: a run that ngspice stops is run again from t = 0.

A whole-channel run can end with 'Timestep too small' after a NaN enters Newton's solution at a
clock edge; every shorter retry then starts from that NaN, so the run is lost. The same deck with
another largest step takes another step history and finishes (doc/design-notes.md). A deck that
stops is therefore run again from t = 0 with its largest step halved, 20 ns, then 10 ns, then 5 ns.
Only the stop decides a rerun, never a figure: the first run that finishes is the result, whatever
it reads. Any other failure ends the bench at once.

Each deck's tries are recorded in ladder.txt in its folder, one line a try:

    DECK STEP_NS finished|stopped CPU_S STOP_US

which python3 -m felsic_ion.stops tallies over a sign-off run.
"""

import re
from pathlib import Path
from typing import NamedTuple

from . import spice
from .spice import BenchError

STEPS = (20e-9, 10e-9, 5e-9)
RECORD = "ladder.txt"

_TRAN = re.compile(r"(?im)^\.tran[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)(.*)$")
_STOP = re.compile(r"Timestep too small[;,]?\s*(?:time\s*=\s*([0-9.eE+-]+))?", re.I)


class Stopped(BenchError):
    """A run that ngspice ended with 'Timestep too small'."""

    def __init__(self, message, when, cpu=0.0):
        super().__init__(message)
        self.when = when
        self.cpu = cpu


class Try(NamedTuple):
    deck: str
    step: float
    finished: bool
    cpu: float
    stop: float | None

    def line(self):
        stop = "-" if self.stop is None else f"{self.stop * 1e6:.3f}"
        state = "finished" if self.finished else "stopped"
        return f"{self.deck} {self.step * 1e9:g} {state} {self.cpu:.1f} {stop}"


def with_step(text, step):
    """The deck with its one .tran card's print step and largest step set to step (seconds)."""
    cards = _TRAN.findall(text)
    if len(cards) != 1:
        raise BenchError(f"the deck has {len(cards)} .tran cards with a largest step, one expected")
    value = f"{step * 1e9:g}n"
    return _TRAN.sub(lambda card: f".tran {value} {card[2]} {card[3]} {value}{card[5]}", text)


def run_once(folder, name, text):
    """Run one deck; (its log, CPU seconds). Stopped for a stop, BenchError for any other failure."""
    text, notes, code, cpu = spice.ngspice(folder, name, text)
    stop = _STOP.search(text) or _STOP.search(notes)
    if stop:
        when = float(stop.group(1)) if stop.group(1) else None
        raise Stopped(f"ngspice stopped {folder / name}.sp: {stop.group(0).strip()}", when, cpu)
    if reason := spice.failure(text, notes, code):
        raise BenchError(f"ngspice failed in {folder / name}.sp: {reason}")
    return text, cpu


def run_channel(folder, name, text, steps=STEPS, runner=None):
    """Run a channel deck up the ladder; (the finished run's log, [Try]). The table that the deck
    writes is the finished run's. Raises BenchError when every step stopped, after recording them."""
    runner = runner or run_once
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tries = []
    for index, step in enumerate(steps):
        deck_name = name if index == 0 else f"{name}_step{step * 1e9:g}n"
        try:
            log, cpu = runner(folder, deck_name, with_step(text, step))
        except Stopped as stop:
            tries.append(Try(name, step, False, stop.cpu, stop.when))
            _record(folder, tries)
            continue
        tries.append(Try(name, step, True, cpu, None))
        _record(folder, tries)
        return log, tries
    raise BenchError(f"{name}: ngspice stopped the run at each of {len(steps)} largest steps "
                     f"({', '.join(f'{one.step * 1e9:g} ns' for one in tries)})")


def _record(folder, tries):
    lines = [one.line() for one in tries]
    record = folder / RECORD
    kept = [line for line in (record.read_text().splitlines() if record.exists() else [])
            if line.split()[0] != tries[0].deck]
    record.write_text("\n".join(kept + lines) + "\n")


def report(tries):
    """The figures of one deck's ladder: reruns, the step it finished at, its first try's CPU."""
    deck = tries[0].deck
    lines = [f"{deck}_reruns = {len(tries) - 1}",
             f"{deck}_first_try_cpu_s = {tries[0].cpu:.1f}"]
    if tries[-1].finished:
        lines.append(f"{deck}_step_ns = {tries[-1].step * 1e9:g}")
    return "\n".join(lines)


def read_record(path):
    """[Try] from a ladder record; ValueError for a line it cannot read."""
    tries = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 5 or words[2] not in ("finished", "stopped"):
            raise ValueError(f"{path}:{number}: not a ladder line: {line!r}")
        try:
            stop = None if words[4] == "-" else float(words[4]) * 1e-6
            tries.append(Try(words[0], float(words[1]) * 1e-9, words[2] == "finished", float(words[3]), stop))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a ladder line: {line!r}") from None
    if not tries:
        raise ValueError(f"{path}: an empty ladder record")
    return tries
