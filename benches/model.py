"""Model against transistors at one corner: the model's parameters from block runs at the corner, then
the channel's fractional codes at 10%, 50% and 90% of full scale from the model and from the
transistors (trim code 16), the model fed the currents that the transistors' sensor gave over each
run-up. The transistors convert in two decks side by side, each with its own priming at 10%:
benches/model_low.spice at 10% and 50%, benches/model_high.spice at 90%. The model converts the
three in one run, as before.

    python3 benches/model.py      model_error_lsb: model minus transistors, one line for each input

A command bench of signoff: $SIGNOFF_HEADER and $SIGNOFF_NETLIST go in front of each deck, and each
run works in $SIGNOFF_DIR.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from felsic_ion import ladder, model  # noqa: E402
from felsic_ion.channel import judged_conversions, read_channel  # noqa: E402
from felsic_ion.spice import BenchError, bench_deck, command_run, deck  # noqa: E402
from felsic_ion.waveform import WaveformError  # noqa: E402

TRIM_CODE = 16
INPUTS = ("10", "50", "90")
# deck template, run folder, how many of its judged conversions: 10% and 50%, then 90%
DECKS = (("model_low", "low", 2), ("model_high", "high", 1))


def transistor_run(folder, header, cells, dvdd, name, place, count):
    """(its ladder report, its judged conversions) of one channel deck, run up the ladder."""
    _, tries = ladder.run_channel(folder / place, name,
                                  deck(bench_deck(f"{name}.spice"), header, cells, f".param trim_code={TRIM_CODE}"))
    # the deck ends 0.5 us after its last judged valid pulse (benches/deck_end.spice)
    return ladder.report(tries), judged_conversions(read_channel(folder / place / f"{name}.txt"), dvdd / 2)[:count]


def main():
    folder, header, cells, vdd, dvdd = command_run()

    parameters, figures = model.characterise(folder / "blocks", header, cells, vdd, dvdd, TRIM_CODE)
    model.write_parameters(folder / "model_parameters.txt", parameters)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"cmp_offset_mv = {parameters['cmp_offset'] * 1e3:.4f}")
    print(f"cmp_delay_ns = {parameters['cmp_delay'] * 1e9:.3f}")
    print(f"cint_pf = {parameters['cint'] * 1e12:.4f}")

    with ThreadPoolExecutor(max_workers=len(DECKS)) as pool:
        done = [pool.submit(transistor_run, folder / "channel", header, cells, dvdd, *one) for one in DECKS]
    transistors = []
    for one in done:
        report, records = one.result()
        print(report)
        transistors += records
    if len(transistors) != len(INPUTS):
        raise BenchError(f"{len(transistors)} valid conversions from the transistors, {len(INPUTS)} expected")
    if not transistors[0].iin < transistors[1].iin < transistors[2].iin:
        raise BenchError("the judged conversions are not at 10%, 50% and 90% of full scale in turn")
    if any(record.fractional is None or record.ovr for record in transistors):
        raise BenchError("a judged conversion of the transistors has no fractional code, or is over range")

    currents = [transistors[0].iin] + [record.iin for record in transistors]
    models = model.run(folder / "model", folder / "model_parameters.txt", TRIM_CODE, currents)
    for share, ours, theirs in zip(INPUTS, models, transistors):
        print(f"iin_{share}_na = {theirs.iin * 1e9:.4f}")
        print(f"frac_transistors_{share} = {theirs.fractional:.4f}")
        print(f"frac_model_{share} = {ours.fractional:.4f}")
        print(f"model_error_lsb = {ours.fractional - theirs.fractional:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, KeyError, ValueError, OSError) as error:
        sys.exit(f"model.py: {error}")
