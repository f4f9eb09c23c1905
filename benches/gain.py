"""Gain error and gain drift of the whole channel, trimmed at 27 C by the trim tool on the corner's model.

Block runs at 27 C give the real-number model its parameters at the corner (felsic_ion.model); the
model converts at trim code 31, a priming conversion and then 32 conversions at each tester current,
10% and 90% of full scale, and writes what a tester reads at each valid pulse (code, valid, ovr).
The trim tool (python3 -m felsic_ion.trim) takes the gain from the mean codes of those two records
and writes the trim code. The whole channel in transistors then converts at 10% (priming and one
judged conversion) and at 90% of full scale with that code (benches/gain_channel.spice), and

    gain = (frac(90%) - frac(10%)) / (64 (I90 - I10))          ideally 1 / Iref
    gain error = gain * 50 nA - 1

(felsic_ion.gain) with frac the fractional codes of felsic_ion.conversion and each Iin the mean
current into the iin pin over its run-up.

    python3 benches/gain.py gain    gain_error_pct: the channel at the corner (the row puts it at 27 C)
    python3 benches/gain.py drift   gain_drift_pct: the channel's gain at the corner's temperature,
                                    with the code trimmed at 27 C, against 64/Iref(27 C)

The drift compares the channel at temperature with the ideal gain of the trimmed reference at
27 C, 64/Iref(27 C), Iref at the chosen code from the same block run. The channel's own gain error
at 27 C beyond its reference stays in the figure; a second channel run at 27 C would take it out,
at twice the CPU time.

It runs as a command bench of signoff: $SIGNOFF_HEADER (models, temperature, supplies) and
$SIGNOFF_NETLIST (the cells) go in front of each deck, and each run works in $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from felsic_ion import ladder, model  # noqa: E402
from felsic_ion.channel import judged_conversions, read_channel  # noqa: E402
from felsic_ion.gain import gain, gain_error  # noqa: E402
from felsic_ion.spice import BenchError, bench_deck, command_run, deck  # noqa: E402
from felsic_ion.waveform import WaveformError  # noqa: E402

TRIM_TEMP = 27


def trimmed_code(folder, header, cells, vdd, dvdd):
    """(trim code, the model's parameters at 27 C): the trim tool on the integer-code records of the
    corner's model."""
    parameters, _ = model.characterise(folder / "blocks", header, cells, vdd, dvdd, temp=TRIM_TEMP)
    model.write_parameters(folder / "model_parameters.txt", parameters)
    code, printed = model.trimmed(folder / "model", folder / "model_parameters.txt")
    print(printed)
    return code, parameters


def channel_gain(folder, header, cells, code, threshold):
    """(gain, ideally 1 / Iref, and the two judged records) of one channel run."""
    _, tries = ladder.run_channel(folder, "channel",
                                  deck(bench_deck("gain_channel.spice"), header, cells, f".param trim_code={code}"))
    print(ladder.report(tries))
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
    folder, header, cells, vdd, dvdd = command_run()
    temp = float(os.environ["SIGNOFF_TEMP"])
    if argv[1] == "gain" and temp != TRIM_TEMP:
        raise BenchError(f"the gain row is taken at {TRIM_TEMP} C, not {temp:g} C")

    code, parameters = trimmed_code(folder / "trim", header, cells, vdd, dvdd)
    iref_27 = parameters[f"iref_{code}"]
    print(f"iref_trimmed_27_na = {iref_27 * 1e9:.4f}")

    slope, records = channel_gain(folder / "channel", header, cells, code, dvdd / 2)
    if argv[1] == "gain":
        report("27", slope, records)
        print(f"gain_error_pct = {gain_error(slope) * 100:.4f}")
    else:
        report("temp", slope, records)
        print(f"gain_drift_pct = {(slope * iref_27 - 1) * 100:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, WaveformError, KeyError, ValueError, OSError) as error:
        sys.exit(f"gain.py: {error}")
