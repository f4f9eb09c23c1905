"""The worst mismatch sample of a bench at each corner, from the figures its runs printed.

signoff names a run folder CORNER_sample_K. Each run's figures are read from its command.log (a
command bench's output, "name = number" a line); a run that did not print the figure is an error, so
that a worst is never picked among fewer samples than ran.
"""

import re
from pathlib import Path

_RUN = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")


def printed(path, name):
    """The last value printed as "name = number" in a log, as printed; ValueError where there is none."""
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
    found = re.findall(rf"(?m)^{re.escape(name)} = ([-+0-9.eE]+)$", text)
    if not found:
        raise ValueError(f"{path}: no {name}")
    return found[-1]


def figure(path, name):
    """The last value printed as "name = number" in a log; ValueError where there is none."""
    return float(printed(path, name))


def worst(folder, name, log="command.log"):
    """{corner: (sample, value)} with the largest value of the figure at each corner."""
    picked = {}
    runs = sorted(path for path in Path(folder).iterdir() if path.is_dir()) if Path(folder).is_dir() else []
    for run in runs:
        match = _RUN.match(run.name)
        if not match:
            raise ValueError(f"{run}: not a mismatch sample's run folder")
        value = figure(run / log, name)
        corner, sample = match["corner"], int(match["sample"])
        if corner not in picked or value > picked[corner][1]:
            picked[corner] = (sample, value)
    if not picked:
        raise ValueError(f"{folder}: no mismatch runs")
    return picked
