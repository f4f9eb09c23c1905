"""The channel's real-number model (model/felsic_ion_model.sv): its parameters from block runs at a
corner, and its conversions.

Parameters, each from a block run at the corner (never typed in):

    iref_CODE    reference alone, sink at 1.5 V, every trim code        benches/trim_search.spice
    cint         Iref T / step, step = vint's rise over a run-down clock  benches/model_pedestal.spice
    vcm          the bias block's virtual ground                          benches/model_pedestal.spice
    pedestal     charge into sum in a zero-input conversion beside its
                 run-down, n - (v_after - v_before) / step LSB, times Iref T,
                 v = vint - sum
    cmp_delay    sampling edge to cmp at dvdd/2, the later of two flips   benches/model_comparator.spice
                 at 1 mV (a fall, then a rise)
    cmp_offset   trip point above inn, midway between the last low and
                 the first high decision of a rising ramp of 0.25 mV a
                 clock, read 5 ns before each sampling edge

The model converts one sensor current a conversion and writes a table in the channel benches' form,
so that its fractional codes come from felsic_ion.channel exactly as the transistors' do. The trim
tool's records are read from the same table's pins alone (code, valid, ovr), as a tester reads them.
"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import conversion, trim
from .channel import judged_conversions, read_channel
from .spice import ROOT, BenchError, at_temperature, bench_deck, deck, run_ngspice
from .trim_search import read_search
from .waveform import WaveformError, read_table

PERIOD = 250e-9
TESTER_CURRENTS = (20e-9, 180e-9)         # 10% and 90% of full scale
MODEL = ROOT / "build/model/conversions.vvp"
NAMES = ("cint", "vcm", "cmp_offset", "cmp_delay", "pedestal")
DELAY_DECISIONS = 3                       # benches/model_comparator.spice
RAMP_DECISIONS = 24
SETTLED = 5e-9                            # inputs read this long before a sampling edge


# ---- Block runs ----

def pedestal_parameters(table, period=PERIOD):
    """cint, vcm and the pedestal charge from the pedestal run's table, with the figures behind them.

    The table holds two zero-input conversions (up, then a short dn) and then one long dn alone.
    vint - sum is read half a clock before each conversion's pre (2.5 clocks before up) and two
    clocks after the long run-down.
    """
    # The charge on Cint is vint - sum: vcm, and sum with it, moves by a millivolt as the dump
    # buffer's load steps between run-up and run-down, and recovers over some 30 clocks.
    time, vint = table["time"], table["vint"] - table["sum"]
    threshold = (np.max(table["up"]) + np.min(table["up"])) / 2
    up_on = conversion.crossings(time, table["up"], threshold, True)
    dn_on = conversion.crossings(time, table["dn"], threshold, True)
    dn_off = conversion.crossings(time, table["dn"], threshold, False)
    if len(up_on) != 2 or len(dn_on) != 3 or len(dn_off) != 3:
        raise WaveformError(f"{len(up_on)} run-ups and {len(dn_on)} run-downs, two and three expected")
    clocks = np.rint((dn_off - dn_on) / period).astype(int)
    if not (clocks[2] > clocks[1] and clocks[1] > 0 and clocks[0] > 0 and np.all(np.abs((dn_off - dn_on) / period - clocks) < 0.05)):
        raise WaveformError(f"run-downs of {(dn_off - dn_on) / period} clocks")
    if not (up_on[0] < dn_on[0] < up_on[1] < dn_on[1] < dn_on[2]):
        raise WaveformError("the run-ups and run-downs are out of order")
    end = dn_off[2] + 2 * period
    if end > time[-1]:
        raise WaveformError("the table ends before vint is read after the long run-down")

    def at(when):
        return float(np.interp(when, time, vint))

    before = [at(up_on[0] - 2.5 * period), at(up_on[1] - 2.5 * period), at(dn_on[2] - 0.5 * period)]
    step = (at(end) - before[2]) / clocks[2]
    if not step > 0:
        raise WaveformError(f"vint moves {step:.4g} V a run-down clock: the reference does not discharge")
    first = clocks[0] - (before[1] - before[0]) / step
    second = clocks[1] - (before[2] - before[1]) / step
    inside = (time > dn_on[2] + period) & (time < dn_off[2] - period)
    iref = float(np.mean(table["iref"][inside]))
    if not iref > 0:
        raise WaveformError(f"the sink carries {iref:.4g} A")
    return {
        "cint": iref * period / step,
        "vcm": float(np.mean(table["vcm"][time > dn_off[2]])),
        "pedestal": second * iref * period,
    }, {"pedestal_lsb": second, "pedestal_first_lsb": first, "step_mv": step * 1e3, "iref_na": iref * 1e9}


def comparator_parameters(table, vdd, dvdd, period=PERIOD):
    """cmp_offset and cmp_delay from the comparator run's table (clk_hv, inp, inn, cmp)."""
    time = table["time"]
    edges = conversion.crossings(time, table["clk_hv"], vdd / 2, False)
    if len(edges) < RAMP_DECISIONS + DELAY_DECISIONS:
        raise WaveformError(f"{len(edges)} sampling edges, {RAMP_DECISIONS + DELAY_DECISIONS} expected")
    edges = edges[:RAMP_DECISIONS + DELAY_DECISIONS]
    difference = np.interp(edges - SETTLED, time, table["inp"] - table["inn"])
    decided = np.interp(edges + 0.4 * period, time, table["cmp"]) > dvdd / 2

    fall, rise = edges[1:DELAY_DECISIONS]
    if decided[1] or not decided[2]:
        raise WaveformError("the 1 mV decisions read wrong")
    rises = conversion.crossings(time, table["cmp"], dvdd / 2, True)
    falls = conversion.crossings(time, table["cmp"], dvdd / 2, False)
    rises, falls = rises[rises > rise], falls[falls > fall]
    if not len(falls) or not len(rises):
        raise WaveformError("cmp does not flip after the 1 mV decisions")
    delay = max(rises[0] - rise, falls[0] - fall)

    ramp, difference = decided[DELAY_DECISIONS:], difference[DELAY_DECISIONS:]
    if np.all(ramp) or not np.any(ramp):
        raise WaveformError("the trip point lies outside the ramp")
    first = int(np.argmax(ramp))
    if np.any(ramp[:first]) or not np.all(ramp[first:]):
        raise WaveformError(f"the decisions along the ramp flip more than once: {ramp.astype(int).tolist()}")
    offset = float(difference[first - 1] + difference[first]) / 2
    return {"cmp_offset": offset, "cmp_delay": float(delay)}


def characterise(folder, header, cells, vdd, dvdd, trim_code=16, temp=None):
    """Run the three block decks in folder (at temp where given, else at the header's) and return
    (parameters, figures behind them)."""
    if temp is not None:
        header = at_temperature(header, temp)
    currents = read_search(run_ngspice(folder / "reference", "trim_search",
                                       deck(bench_deck("trim_search.spice"), header, cells)))
    run_ngspice(folder / "pedestal", "pedestal",
                deck(bench_deck("model_pedestal.spice"), header, cells, f".param trim_code={trim_code}"))
    parameters, figures = pedestal_parameters(read_table(folder / "pedestal/pedestal.txt",
                                                         ("vint", "vcm", "up", "dn", "iref")))
    run_ngspice(folder / "comparator", "comparator", deck(bench_deck("model_comparator.spice"), header, cells))
    parameters |= comparator_parameters(read_table(folder / "comparator/comparator.txt",
                                                   ("clk_hv", "inp", "inn", "cmp")), vdd, dvdd)
    parameters |= {f"iref_{code}": current for code, current in currents.items()}
    return parameters, figures


# ---- The model ----

def write_parameters(path, parameters):
    """The model's parameter file: one "name value" line each, every name present."""
    missing = [name for name in NAMES + tuple(f"iref_{code}" for code in range(32)) if name not in parameters]
    if missing:
        raise BenchError(f"no model parameter {', '.join(missing)}")
    Path(path).write_text("".join(f"{name} {float(value)!r}\n" for name, value in parameters.items()))


def simulate(folder, parameters_path, trim_code, currents, name="model"):
    """The model's table (in the channel benches' form) for one sensor current a conversion, the first
    a priming conversion; its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is not built (make model)")
    if not 0 <= int(trim_code) <= 31:
        raise BenchError(f"trim code {trim_code}")
    stimulus = folder / f"{name}_stimulus.txt"
    stimulus.write_text(f"trim {int(trim_code)}\n" + "".join(f"{float(current)!r}\n" for current in currents))
    table = folder / f"{name}.txt"
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["vvp", "-n", str(MODEL), f"+model_params={Path(parameters_path).resolve()}",
                               f"+stimulus={stimulus.resolve()}", f"+table={table.resolve()}"],
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or "FATAL" in text or "ERROR" in text:
        lines = text.strip().splitlines()
        said = [line.strip() for line in lines if "FATAL" in line or "ERROR" in line] or lines[-1:]
        raise BenchError(f"the model run in {folder} failed: {' '.join(said)}")
    return table


def run(folder, parameters_path, trim_code, currents, name="model"):
    """Records of the model's conversions, one sensor current each after a priming conversion at
    currents[0], with their fractional codes."""
    table = simulate(folder, parameters_path, trim_code, currents, name)
    records = judged_conversions(read_channel(table), 0.5)
    if len(records) != len(currents) - 1:
        raise BenchError(f"{len(records)} valid conversions from the model, {len(currents) - 1} expected")
    return records


def pin_codes(folder, parameters_path, trim_code, currents, name="model"):
    """(code, ovr) at each valid pulse of the model's conversions, read from the pins alone as a
    tester reads them; one sensor current each after a priming conversion at currents[0]."""
    table = simulate(folder, parameters_path, trim_code, currents, name)
    found = [(code, ovr) for _, code, ovr in conversion.valid_codes(read_channel(table), 0.5)]
    if len(found) != len(currents) - 1:
        raise BenchError(f"{len(found)} valid pulses from the model, {len(currents) - 1} expected")
    return found


def trim_records(folder, parameters_path, currents=TESTER_CURRENTS):
    """The tester's records from the model: at trim code 31, one priming conversion and then 32
    codes with valid and ovr at each tester current in turn, the residue carried throughout; their
    paths, the low current first."""
    folder = Path(folder)
    conversions = trim.CONVERSIONS + 1
    found = pin_codes(folder, parameters_path, trim.MEASURED_CODE,
                      [current for current in currents for _ in range(conversions)], "trim")
    paths = []
    for index, current in enumerate(currents):
        tag = f"{current * 1e9:.0f}na"
        # the first conversion at each current primes: no valid pulse at the first, left out at the next
        codes, ovr = zip(*found[index * conversions:index * conversions + trim.CONVERSIONS])
        paths.append(folder / f"record_{tag}.csv")
        trim.write_record(paths[-1], current, trim.MEASURED_CODE, codes, ovr,
                          comment=f"written by felsic_ion.model from the model's pins, {parameters_path}")
    return paths


def trimmed(folder, parameters_path):
    """(trim code, the tool's printed lines): the trim tool (python3 -m felsic_ion.trim) on the model's
    records at code 31."""
    low, high = trim_records(folder, parameters_path)
    done = subprocess.run([sys.executable, "-m", "felsic_ion.trim", str(low), str(high)],
                          cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"(?m)^trim_code = (\d+)$", done.stdout)
    if done.returncode != 0 or not found:
        raise BenchError(f"the trim tool gave no code for the model's records: {done.stderr.strip()}")
    return int(found[1]), done.stdout.strip()
