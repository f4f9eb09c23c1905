"""Tables that ngspice writes with wrdata (wr_singlescale and wr_vecnames set)."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A table that is missing, garbled or lacks what a measurement needs."""


def read_table(path, needed=()):
    """Columns of a wrdata file by vector name, the first being time. Anything odd raises WaveformError."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows of data")

    names = lines[0].split()
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column names in {names}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    table = {name.lower(): data[:, column] for column, name in enumerate(names)}
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not rise in every row")
    table["time"] = time
    if missing := [name for name in needed if name.lower() not in table]:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")
    return table
