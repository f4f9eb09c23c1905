"""Writes doc/convert_ss_cold.png from a convert run's table: vint and vcm, up and dn, valid."""

import sys
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from felsic_ion.channel import read_channel  # noqa: E402

matplotlib.use("Agg")


def main(folder, output, title):
    table = read_channel(Path(folder) / "convert.txt")
    time = table["time"] * 1e6
    shown = (time > 40) & (time < 200)
    figure, axes = plt.subplots(3, 1, figsize=(8, 5), sharex=True)
    axes[0].plot(time[shown], table["vint"][shown])
    axes[0].plot(time[shown], table["vcm"][shown], "--")
    axes[0].set_ylabel("vint, vcm (V)")
    axes[1].plot(time[shown], table["up"][shown], label="up")
    axes[1].plot(time[shown], table["dn"][shown], label="dn")
    axes[1].legend(loc="upper right")
    axes[1].set_ylabel("V")
    axes[2].plot(time[shown], table["valid"][shown])
    axes[2].set_ylabel("valid (V)")
    axes[2].set_xlabel("time (us)")
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], "convert bench, ss_cold, schematic: priming, two conversions at 10%, first at 90%")
