"""An ideal dual-slope channel on a time grid, as the tests' known answer."""

import numpy as np

from felsic_ion import conversion
from felsic_ion.channel import COLUMNS

PERIOD = 250e-9
STEPS = 40                       # points a clock


def _logic(high, dvdd):
    """A logic waveform whose edges cross dvdd/2 exactly on the grid point that starts a span."""
    level = np.where(high, dvdd, 0.0)
    change = np.nonzero(np.diff(high.astype(int)))[0] + 1
    level[change] = dvdd / 2
    return level


def simulate(currents, iref=50e-9, cint=3.2e-12, vstart=1.5, vtrip=1.497, dvdd=1.2, runup=64):
    """One conversion for each sensor current in turn. vint falls by Iin/Cint in run-up and rises by
    Iref/Cint while dn is high; the comparator samples at falling edges and dn follows at the next
    rising edge, as in the controller."""
    clocks = len(currents) * (runup + 330) + 8
    dt = PERIOD / STEPS
    ramp = np.arange(STEPS) * dt
    time = np.arange(clocks * STEPS) * dt
    up = np.zeros(len(time), bool)
    dn = np.zeros(len(time), bool)
    vint = np.empty_like(time)
    codes = []

    clock, level = 4, vstart
    vint[: clock * STEPS] = level
    for current in currents:
        for _ in range(runup):
            span = slice(clock * STEPS, (clock + 1) * STEPS)
            up[span] = True
            vint[span] = level - current / cint * ramp
            level -= current / cint * PERIOD
            clock += 1
        below = level + current / cint * PERIOD / 2 <= vtrip
        count = 0
        while below:
            span = slice(clock * STEPS, (clock + 1) * STEPS)
            dn[span] = True
            vint[span] = level + iref / cint * ramp
            below = level + iref / cint * PERIOD / 2 <= vtrip
            level += iref / cint * PERIOD
            clock += 1
            count += 1
        codes.append(count)
        for _ in range(3):
            vint[clock * STEPS:(clock + 1) * STEPS] = level
            clock += 1
    end = clock * STEPS
    clk = (np.arange(len(time)) % STEPS) < STEPS // 2
    table = {"time": time, "clk": _logic(clk, dvdd), "up": _logic(up, dvdd), "dn": _logic(dn, dvdd), "vint": vint,
             "sum": np.full_like(time, 1.5)}
    return {name: values[:end] for name, values in table.items()}, codes


def judged_table(currents, iref=50e-9, high=()):
    """The ideal channel with the pins and currents that judged_conversions reads: a valid pulse of one
    clock with the code one clock after each run-down (after the run-up where there is none), Iin per
    conversion, the reference's current, and select high over the conversions whose index is in high."""
    table, codes = simulate(currents, iref=iref)
    time = table["time"]
    found = conversion.phases(table, 0.6, PERIOD)
    valid = np.zeros_like(time)
    bits = {f"code{bit}": np.zeros_like(time) for bit in range(8)}
    iin = np.zeros_like(time)
    select = np.zeros_like(time)
    for index, (one, code, current) in enumerate(zip(found, codes, currents)):
        end = one.rundown_end if one.rundown_end is not None else one.runup_end
        pulse = (time >= end + PERIOD) & (time < end + 2 * PERIOD)
        valid[pulse] = 1.2
        for bit in range(8):
            bits[f"code{bit}"][pulse] = 1.2 * ((code >> bit) & 1)
        iin[(time >= one.runup_start - PERIOD) & (time <= end)] = current
        if index in high:
            select[(time >= one.runup_start - PERIOD) & (time <= end + PERIOD)] = 1.0
    extra = {"valid": valid, "ovr": np.zeros_like(time), "iin": iin, "iref": np.full_like(time, iref),
             "sum": np.full_like(time, 1.5), "dump": np.full_like(time, 1.5), "vcm": np.full_like(time, 1.5),
             "select": select}
    return table | bits | extra, codes


def write_channel(table, path):
    """The table as ngspice's wrdata writes a channel deck's vectors, under the decks' names."""
    names = {short: name for name, short in COLUMNS.items()}
    columns = ["time"] + [short for short in table if short != "time"]
    data = np.column_stack([table[short] for short in columns])
    header = " ".join(["time"] + [names[short] for short in columns[1:]])
    np.savetxt(path, data, fmt="%.10e", header=header, comments="")


def integer_codes(currents, iref=50e-9, pedestal=0.0, residue=0.5, runup=64):
    """The codes of an ideal dual-slope converter with the residue carried, in LSB of Iref T: each
    run-up adds runup Iin/Iref + pedestal below the trip point, and the run-down counts clocks until
    vint has passed it, leaving the residue r above it, 0 < r <= 1, for the next conversion.
    residue is the one left before the first conversion."""
    below, codes = -residue, []
    for current in currents:
        below += runup * current / iref + pedestal
        count = int(np.floor(below)) + 1 if below >= 0 else 0
        below -= count
        codes.append(count)
    return codes
