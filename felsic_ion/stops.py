"""Tally of a bench's runs under a signoff output folder: which finished and which stopped.

    python3 -m felsic_ion.stops FOLDER [FIGURE ...]

FOLDER holds one folder a run (corner and sample), each with ngspice's run.log and, where the run
finished, the post script's post.log. A run stopped where run.log reports 'Timestep too small'; it
finished where post.log prints every FIGURE asked for. Anything else (no run.log, a run that neither
stopped nor gave its figures) is an error, so that a tally never counts a broken run as finished.
"""

import re
import sys
from pathlib import Path

_STOP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")


def tally(folder, figures=()):
    """[(run, 'finished' or 'stopped', detail)], one for each run folder, in name order."""
    runs = sorted(path for path in Path(folder).iterdir() if path.is_dir())
    if not runs:
        raise ValueError(f"{folder}: no run folders")
    found = []
    for run in runs:
        log = run / "run.log"
        if not log.is_file():
            raise ValueError(f"{run}: no run.log")
        stop = _STOP.search(log.read_text(errors="replace"))
        if stop:
            found.append((run.name, "stopped", f"at {float(stop.group(1)) * 1e6:.2f} us"))
            continue
        post = run / "post.log"
        text = post.read_text(errors="replace") if post.is_file() else ""
        values = []
        for name in figures:
            match = re.search(rf"(?m)^{re.escape(name)} = (\S+)$", text)
            if not match:
                raise ValueError(f"{run}: neither stopped nor printed {name}")
            values.append(f"{name} {match.group(1)}")
        found.append((run.name, "finished", ", ".join(values)))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        sys.exit("usage: python3 -m felsic_ion.stops FOLDER [FIGURE ...]")
    try:
        found = tally(argv[0], argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"stops: {error}")
    for run, state, detail in found:
        print(f"{run}  {state}  {detail}")
    stopped = sum(state == "stopped" for _, state, _ in found)
    print(f"# {stopped} of {len(found)} runs stopped")


if __name__ == "__main__":
    main()
