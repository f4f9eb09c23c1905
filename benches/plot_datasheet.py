"""The datasheet's curves from a sign-off run: transfer curve and INL of the model, gain error and drift
across corners (from the gain and drift benches' own lines, so that a stopped run leaves a gap),
trim codes over mismatch.

    python3 benches/plot_datasheet.py build/signoff/felsic_ion/spec doc/img

writes transfer_inl.png, gain_corners.png and trim_codes.png into the second folder.
"""

import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def rows(spec):
    """{row: [(where, value)]} from the run's values.csv."""
    found = defaultdict(list)
    with open(spec / "values.csv") as table:
        for line in csv.DictReader(table):
            if line["value"] not in ("", None):
                found[line["row"]].append((line["where"], float(line["value"])))
    return found


def transfer_inl(spec, out):
    curve = np.loadtxt(spec / "inl/tt/transfer.txt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    top.plot(curve[:, 0] * 1e9, curve[:, 1], ".-", markersize=3)
    top.set_ylabel("fractional code")
    top.grid(alpha=0.3)
    bottom.plot(curve[:, 0] * 1e9, curve[:, 2], ".-", markersize=3)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("sensor current (nA)")
    bottom.grid(alpha=0.3)
    top.set_title("Model at tt, trimmed by the trim tool")
    figure.tight_layout()
    figure.savefig(out / "transfer_inl.png", dpi=90)


def printed(spec, bench, name):
    """{run folder: value} of a figure that a command bench printed, from each run's command.log;
    a run that stopped prints none."""
    found = {}
    for log in sorted((spec / bench).glob("*/command.log")):
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith(f"{name} = "):
                found[log.parent.name] = float(line.split("=", 1)[1])
    return found


def gain_corners(spec, out):
    figure, axis = plt.subplots(figsize=(5, 3))
    series = (("gain", "gain_error_pct", "gain error, 27 C", "o"), ("drift", "gain_drift_pct", "drift from 27 C", "s"))
    for offset, (bench, name, label, marker) in enumerate(series):
        for run, value in printed(spec, bench, name).items():
            corner = next(corner for corner in CORNERS if run.startswith(corner))
            axis.plot(CORNERS.index(corner) + 0.1 * (2 * offset - 1), value, marker, color=f"C{offset}", label=label)
            label = None
    axis.axhspan(-1.5, 1.5, color="C0", alpha=0.08)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("%")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Channel, extracted OTA and comparator")
    figure.tight_layout()
    figure.savefig(out / "gain_corners.png", dpi=90)


def trim_codes(found, out):
    codes = defaultdict(list)
    for where, value in found.get("reference_trim_code", []):
        codes[where.split()[0]].append(int(value))
    figure, axis = plt.subplots(figsize=(5, 3))
    bins = np.arange(-0.5, 32.5)
    axis.hist([codes[corner] for corner in CORNERS], bins=bins, label=list(CORNERS))
    axis.set_xlabel("trim code nearest 50 nA, reference alone, 27 C")
    axis.set_ylabel("mismatch samples")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "trim_codes.png", dpi=90)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_datasheet.py SPEC_DIR OUT_DIR")
    spec, out = Path(argv[1]), Path(argv[2])
    found = rows(spec)
    if "reference_trim_code" not in found:
        sys.exit(f"plot_datasheet.py: {spec / 'values.csv'} has no values for reference_trim_code")
    out.mkdir(parents=True, exist_ok=True)
    transfer_inl(spec, out)
    gain_corners(spec, out)
    trim_codes(found, out)


if __name__ == "__main__":
    main(sys.argv)
