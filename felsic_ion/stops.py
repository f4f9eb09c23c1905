"""Tally of the channel runs of a signoff output folder: the step each deck finished at, or its stops.

    python3 -m felsic_ion.stops [--figures NAME,NAME] SPEC_FOLDER BENCH [BENCH ...]

SPEC_FOLDER holds a folder a bench, each with one folder a run (corner and sample). Every deck of
a channel run leaves a ladder record (felsic_ion.ladder) with one line a try. A run folder that
lacks the record of one of its bench's decks is an error, so that a tally never counts a run that
failed in some other way as finished. A missing or garbled record exits 1; a deck that stopped at
every step gave its bench no figure, which the sign-off itself judges.
"""

import sys
from pathlib import Path

from .ladder import RECORD, read_record
from .samples import figure

# the decks that each channel bench runs, by the name its ladder record gives them
DECKS = {
    "zero": ["zero"],
    "convert": ["convert_low", "convert_high"],
    "idd": ["idd"],
    "power_up": ["power_up"],
    "zero_long": ["zero_long"],
    "gain": ["channel"],
    "drift": ["channel"],
    "model": ["model_low", "model_high"],
}


def run_tries(run, decks):
    """{deck: [Try]} of one run folder, from every ladder record below it."""
    found = {}
    for path in sorted(Path(run).rglob(RECORD)):
        for one in read_record(path):
            found.setdefault(one.deck, []).append(one)
    if missing := [deck for deck in decks if deck not in found]:
        raise ValueError(f"{run}: no ladder record of {', '.join(missing)}")
    return found


def describe(tries):
    """One deck's tries in words."""
    stops = [one for one in tries if not one.finished]
    where = ", ".join("at an unknown time" if one.stop is None else f"at {one.stop * 1e6:.2f} us"
                      for one in stops)
    seconds = ", ".join(f"{one.cpu:.0f}" for one in tries)
    if tries[-1].finished:
        if not stops:
            return f"finished at {tries[-1].step * 1e9:g} ns on the first try ({seconds} CPU s)"
        return (f"finished at {tries[-1].step * 1e9:g} ns after {len(stops)} stop(s) {where} "
                f"({seconds} CPU s)")
    return f"stopped at every step, {where} ({seconds} CPU s)"


def summary(decks):
    """One bench's decks in a line: the first tries that finished, the stops, the reruns, the total."""
    finished = [tries[0].cpu for tries in decks if tries[0].finished]
    stops = sum(not one.finished for tries in decks for one in tries)
    reruns = [one.cpu for tries in decks for one in tries[1:]]
    total = sum(one.cpu for tries in decks for one in tries)
    first = (f"{len(finished)} of {len(decks)} decks finished on the first try in "
             f"{min(finished):.0f} to {max(finished):.0f} CPU s") if finished else f"none of {len(decks)} decks finished on the first try"
    rerun = f"{len(reruns)} reruns ({', '.join(f'{one:.0f}' for one in reruns)} CPU s)" if reruns else "no reruns"
    return f"{first}, {stops} stops, {rerun}, {total:.0f} CPU s in all"


def tally(folder, benches):
    """[(bench, run, deck, [Try])] for every deck of every run of the benches, in name order."""
    found = []
    for bench in benches:
        if bench not in DECKS:
            raise ValueError(f"{bench} is not a channel bench")
        runs = sorted(path for path in (Path(folder) / bench).glob("*") if path.is_dir())
        if not runs:
            raise ValueError(f"{Path(folder) / bench}: no run folders")
        for run in runs:
            tries = run_tries(run, DECKS[bench])
            found += [(bench, run.name, deck, tries[deck]) for deck in sorted(tries)]
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    names = []
    if argv[:1] == ["--figures"] and len(argv) > 1:
        names, argv = argv[1].split(","), argv[2:]
    if len(argv) < 2:
        sys.exit("usage: python3 -m felsic_ion.stops [--figures NAME,NAME] SPEC_FOLDER BENCH [BENCH ...]")
    try:
        found = tally(argv[0], argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"stops: {error}")
    for bench, run, deck, tries in found:
        values = ""
        if names and tries[-1].finished:
            log = Path(argv[0]) / bench / run / "command.log"
            try:
                values = "  " + ", ".join(f"{name} {figure(log, name):g}" for name in names)
            except ValueError as error:
                sys.exit(f"stops: {error}")
        print(f"{bench:10s} {run:16s} {deck:13s} {describe(tries)}{values}")
    first = sum(len(tries) == 1 and tries[0].finished for *_, tries in found)
    lost = sum(not tries[-1].finished for *_, tries in found)
    print(f"# {len(found)} channel decks: {first} finished on the first try, "
          f"{len(found) - first - lost} after reruns, {lost} stopped at every step")
    for bench in argv[1:]:
        print(f"# {bench}: {summary([tries for name, *_, tries in found if name == bench])}")

if __name__ == "__main__":
    main()
