"""Gain error and gain drift of the whole channel, trimmed by a search of the reference alone at 27 C.

The trim tool does not exist yet. Until it does, the trim code is the one whose reference current,
simulated for the reference alone at 27 C with the corner's process and supplies, lies nearest
50 nA (benches/trim_search.spice, felsic_ion.trim_search). The whole channel then converts at 10%
(priming and one judged conversion) and at 90% of full scale (benches/gain_channel.spice), and

    gain = (frac(90%) - frac(10%)) / (64 (I90 - I10))          codes per ampere
    gain error = gain * 50 nA - 1

(felsic_ion.gain) with frac the fractional codes of felsic_ion.conversion and each Iin the mean
current into the iin pin over its run-up.

    python3 benches/gain.py gain    gain_error_pct: the channel at the corner (the row puts it at 27 C)
    python3 benches/gain.py drift   gain_drift_pct: the channel's gain at the corner's temperature,
                                    with the code found at 27 C, against 64/Iref(27 C)

The drift compares the channel at temperature with the ideal gain of the trimmed reference at
27 C, 64/Iref(27 C), Iref from the same search. The channel's own gain error at 27 C beyond its
reference stays in the figure: at tt the gain bench read -0.276% against the -0.285% that the
searched Iref alone gives (signoff sim gain, schematic). A second channel run at 27 C would take it
out, at twice the CPU time.

It runs as a command bench of signoff: $SIGNOFF_HEADER (models, temperature, supplies) and
$SIGNOFF_NETLIST (the cells) go in front of each deck, and each run works in $SIGNOFF_DIR.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from felsic_ion.channel import judged_conversions, read_channel  # noqa: E402
from felsic_ion.gain import gain, gain_error  # noqa: E402
from felsic_ion.trim_search import nearest_code, read_search, steps  # noqa: E402
from felsic_ion.waveform import WaveformError  # noqa: E402

SEARCH_TEMP = 27
# Lines of an ngspice log that void its results (as signoff reads a deck's log).
FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open input file|Message: .*(failed to|cannot open)", re.M)


class BenchError(Exception):
    pass


def at_temperature(header, temp):
    """The header with its .temp card set to temp."""
    text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", header)
    if count != 1:
        raise BenchError(f"the header has {count} .temp cards, one expected")
    return text


def expanded(text):
    """The text with each .include of a project file ($ROOT/...) read in, and $ROOT written out."""
    def read_in(match):
        return expanded((ROOT / match[1]).read_text())
    return re.sub(r"(?m)^\.include\s+\$ROOT/(\S+)\s*$", read_in, text).replace("$ROOT", str(ROOT))


def run_ngspice(folder, name, text):
    """Write and run one deck in its own folder; the log's text, or BenchError if the run failed."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(expanded(text) + "\n.end\n")
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or (failed := FAILED.search(text)):
        reason = failed.group(0).strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {folder / name}.sp: {reason}")
    return text


def deck(template, header, cells, extra=""):
    """A deck: the template's title, the header, the cells, extra cards, then the template's body."""
    title, body = template.split("\n", 1)
    return f"{title}\n{header}\n.include {cells}\n{extra}\n{body}"


def trim_search(folder, header, cells):
    """{code: current} of the reference alone at 27 C (benches/trim_search.spice)."""
    template = (ROOT / "benches/trim_search.spice").read_text().replace("\n.end\n", "\n")
    return read_search(run_ngspice(folder, "trim_search", deck(template, at_temperature(header, SEARCH_TEMP), cells)))


def channel_gain(folder, header, cells, code, threshold):
    """(gain in codes per ampere, the two judged records) of one channel run."""
    template = (ROOT / "benches/gain_channel.spice").read_text()
    run_ngspice(folder, "channel", deck(template, header, cells, f".param trim_code={code}"))
    records = judged_conversions(read_channel(folder / "channel.txt"), threshold)
    if len(records) != 2:
        raise BenchError(f"{len(records)} valid conversions in {folder}, two expected")
    low, high = records
    if low.high_input or not high.high_input:
        raise BenchError("the sensor was not at 10% and then at 90% in the judged conversions")
    if low.fractional is None or high.fractional is None or low.ovr or high.ovr:
        raise BenchError("a judged conversion has no fractional code, or is over range")
    return gain(low.fractional, low.iin, high.fractional, high.iin), records


def report(tag, slope, records):
    low, high = records
    print(f"gain_error_{tag}_pct = {gain_error(slope) * 100:.4f}")
    print(f"frac_low_{tag} = {low.fractional:.4f}")
    print(f"frac_high_{tag} = {high.fractional:.4f}")
    print(f"iin_low_{tag}_na = {low.iin * 1e9:.4f}")
    print(f"iin_high_{tag}_na = {high.iin * 1e9:.4f}")
    print(f"iref_core_{tag}_na = {high.iref * 1e9:.4f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("gain", "drift"):
        raise BenchError("usage: gain.py gain|drift")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    threshold = float(os.environ["SIGNOFF_DVDD"]) / 2

    currents = trim_search(folder / "search", header, cells)
    code = nearest_code(currents)
    print(f"trim_code = {code}")
    print(f"iref_search_na = {currents[code] * 1e9:.4f}")
    print(f"trim_step_max_pct = {max(steps(currents)) * 100:.4f}")

    if argv[1] == "gain":
        if temp != SEARCH_TEMP:
            raise BenchError(f"the gain row is taken at {SEARCH_TEMP} C, not {temp:g} C")
        slope, records = channel_gain(folder / "channel", header, cells, code, threshold)
        report("27", slope, records)
        print(f"gain_error_pct = {gain_error(slope) * 100:.4f}")
    else:
        slope, records = channel_gain(folder / "channel", header, cells, code, threshold)
        report("temp", slope, records)
        print(f"gain_drift_pct = {(slope * currents[code] - 1) * 100:.4f}")

if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, WaveformError, KeyError, ValueError) as error:
        sys.exit(f"gain.py: {error}")
