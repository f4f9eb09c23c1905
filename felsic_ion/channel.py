"""The channel benches' tables: each valid conversion with its code, currents and fractional code."""

from dataclasses import dataclass

import numpy as np

from . import conversion
from .waveform import WaveformError, read_table

PERIOD = 250e-9
RUNUP_CLOCKS = 64

# wrdata's names for the saved vectors, and the short ones used here
COLUMNS = {
    "clk": "clk", "xcore.up": "up", "xcore.dn": "dn", "xcore.vint": "vint", "valid": "valid", "ovr": "ovr",
    **{f"code{bit}": f"code{bit}" for bit in range(8)},
    "i(viin)": "iin", "iref_core": "iref", "xcore.sum": "sum", "xcore.vcm": "vcm",
    "xcore.dump": "dump", "select_v": "select",
}


@dataclass
class Record:
    code: int
    ovr: bool
    iin: float
    iref: float
    fractional: float | None
    high_input: bool
    sum_volts: float
    dump_offset: float

    @property
    def ideal(self):
        return RUNUP_CLOCKS * self.iin / self.iref


def read_channel(path, optional=("select",)):
    raw = read_table(path)
    table = {"time": raw["time"]}
    for name, short in COLUMNS.items():
        for key in (name, f"v({name})"):
            if key in raw:
                table[short] = raw[key]
    if missing := [short for short in COLUMNS.values() if short not in table and short not in optional]:
        raise WaveformError(f"{path}: no column for {', '.join(missing)}")
    return table


def high_input(table, phase):
    """Whether the bench held the sensor at its high input (select above one half) over the run-up."""
    return "select" in table and conversion.mean_over(table, "select", phase.runup_start, phase.runup_end) > 0.5


def judged_conversions(table, threshold):
    """Every conversion that ended in a valid pulse, in order."""
    phases = conversion.fractional_codes(table, threshold, PERIOD)
    records = []
    for when, code, ovr in conversion.valid_codes(table, threshold):
        ended = [one for one in phases if one.rundown_end is not None and one.rundown_end < when]
        ended += [one for one in phases if one.rundown_end is None and one.runup_end < when]
        if not ended:
            raise WaveformError(f"a valid pulse at {when:.4g} s follows no conversion")
        last = max(ended, key=lambda one: one.runup_end)
        if last.clocks != min(code, 255) and not ovr:
            raise WaveformError(f"code {code} at {when:.4g} s, but dn was high for {last.clocks} clocks")
        start, end = last.runup_start, last.runup_end
        if last.rundown_start is not None:
            iref = conversion.mean_over(table, "iref", last.rundown_start, last.rundown_end)
        else:
            iref = conversion.mean_over(table, "iref", start, end)
        sum_volts = conversion.mean_over(table, "sum", start, end)
        records.append(Record(
            code=code, ovr=ovr,
            iin=conversion.mean_over(table, "iin", start, end), iref=iref,
            fractional=last.fractional, high_input=high_input(table, last),
            sum_volts=sum_volts,
            dump_offset=conversion.mean_over(table, "dump", start, end) - sum_volts,
        ))
    if records and np.any([record.iref <= 0 for record in records]):
        raise WaveformError("the reference's sink current has the wrong sign")
    return records


def _held_level(table, falling, start):
    """vint - sum at the last sampling edge before start."""
    before = falling[falling < start]
    if not len(before):
        raise WaveformError(f"no sampling edge before the run-up at {start:.4g} s")
    return float(np.interp(before[-1], table["time"], conversion.integrator(table)))


def held_levels(table, threshold, phases):
    """vint - sum at the last sampling edge before each run-up, when the previous conversion is complete."""
    falling = conversion.clock_edges(table, threshold, False)
    return [_held_level(table, falling, one.runup_start) for one in phases]


def lsb_volts(table, threshold, phases):
    """The rise of vint - sum over one clock of run-down, from the longest run-down in the table."""
    longest = max((one for one in phases if one.clocks >= 4), key=lambda one: one.clocks, default=None)
    if longest is None:
        raise WaveformError("no run-down of four clocks or more to take the slope from")
    falling = conversion.clock_edges(table, threshold, False)
    inside = falling[(falling > longest.rundown_start) & (falling < longest.rundown_end)]
    first, last = inside[1], inside[-2]
    charge = conversion.integrator(table)
    rise = np.interp(last, table["time"], charge) - np.interp(first, table["time"], charge)
    return float(rise / ((last - first) / PERIOD))


def held_wander(table, threshold):
    """(span, drift) in LSB of the held level of vint - sum before the run-ups from the third on to the
    one before the last run-up at the high input: the zero-input conversions that follow a priming one
    at the high input and lead up to a judged one there."""
    phases = conversion.phases(table, threshold, PERIOD)
    last = max(index for index, one in enumerate(phases) if high_input(table, one))
    levels = held_levels(table, threshold, phases)[2:last]
    step = lsb_volts(table, threshold, phases)
    return (max(levels) - min(levels)) / step, (levels[-1] - levels[0]) / step


def pedestals(table, threshold):
    """(code, net charge into sum in LSB) for each conversion that has a following one, from the
    change of the held level of vint - sum: positive charge moves vint down. A following run-up that the table
    cuts short still gives its held level, so a deck may end once that run-up has begun."""
    phases = conversion.phases(table, threshold, PERIOD)
    levels = held_levels(table, threshold, phases)
    last = phases[-1].rundown_end if phases[-1].rundown_end is not None else phases[-1].runup_end
    started = conversion.crossings(table["time"], table["up"], threshold, True)
    started = started[started > last]
    if len(started):
        levels.append(_held_level(table, conversion.clock_edges(table, threshold, False), started[0]))
    step = lsb_volts(table, threshold, phases)
    return [(one.clocks, one.clocks - (after - before) / step)
            for one, before, after in zip(phases, levels, levels[1:])]
