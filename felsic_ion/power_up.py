"""The power-up bench's first valid codes: after a late avdd and after an avdd dip."""

from dataclasses import dataclass

import numpy as np

from .channel import Record, judged_conversions, read_channel
from .conversion import crossings, valid_codes
from .waveform import WaveformError, read_table

PRESENT = 0.9       # avdd counts as present above this share of its nominal value


@dataclass
class Run:
    time: np.ndarray
    avdd: np.ndarray
    ready: np.ndarray
    vdd: float
    threshold: float
    arrival: float              # avdd present
    dip: float | None           # avdd gone again
    back: float | None          # avdd present again
    ready_rises: np.ndarray
    conversions: list           # (time of the valid pulse, Record), in order


@dataclass
class LateAvdd:
    when: float
    record: Record
    ready_after_avdd: float | None
    valid_after_avdd: float


@dataclass
class Dip:
    when: float
    record: Record
    minimum: float              # avdd's lowest inside the dip
    ready_fell: bool
    ready_after_return: float | None
    valid_after_return: float


def supply_events(time, avdd, vdd):
    """avdd's arrival, the start of its dip and its return at PRESENT of vdd, None where missing."""
    level = PRESENT * vdd
    rises = crossings(time, avdd, level, True)
    falls = crossings(time, avdd, level, False)
    if not len(rises):
        raise WaveformError(f"avdd never reaches {level:.3f} V")
    dips = falls[falls > rises[0]]
    dip = dips[0] if len(dips) else None
    returns = rises[rises > dip] if dip is not None else []
    return rises[0], dip, returns[0] if len(returns) else None


def read_run(path, vdd, threshold):
    """The bench's table with its supply events and one record for each valid pulse."""
    raw = read_table(path, needed=("avdd", "xcore.ready"))
    time, avdd, ready = raw["time"], raw["avdd"], raw["xcore.ready"]
    table = read_channel(path)
    arrival, dip, back = supply_events(time, avdd, vdd)

    # one record for each valid pulse, in the same order as the pulses
    pulses = [when for when, _, _ in valid_codes(table, threshold)]
    records = judged_conversions(table, threshold)
    if len(records) != len(pulses):
        raise WaveformError(f"{len(pulses)} valid pulses but {len(records)} judged conversions")
    return Run(time, avdd, ready, vdd, threshold, arrival, dip, back,
               crossings(time, ready, threshold, True), list(zip(pulses, records)))


def valid_while_avdd_low(run):
    """Valid pulses while avdd is below PRESENT of vdd."""
    return sum(1 for when, _ in run.conversions
               if np.interp(when, run.time, run.avdd) < PRESENT * run.vdd)


# The first pulse of each case is judged, wherever it falls. One before avdd arrives belongs to the
# late start, and one inside the dip to the dip.

def late_avdd(run):
    """The first conversion of the late start, before any dip."""
    ending = run.dip if run.dip is not None else run.time[-1]
    late = [(when, record) for when, record in run.conversions if when < ending]
    if not late:
        raise WaveformError("no valid pulse after the late avdd, before the dip")
    when, record = late[0]
    rises = run.ready_rises
    return LateAvdd(when, record,
                    ready_after_avdd=rises[0] - run.arrival if len(rises) else None,
                    valid_after_avdd=when - run.arrival)


def after_dip(run):
    """The first conversion from the start of the dip on."""
    if run.dip is None or run.back is None:
        raise WaveformError("avdd has no complete dip after its arrival")
    found = [(when, record) for when, record in run.conversions if when >= run.dip]
    if not found:
        raise WaveformError("no valid pulse after the avdd dip")
    when, record = found[0]
    time = run.time
    before_judged = (time >= run.dip) & (time <= when)
    again = run.ready_rises[run.ready_rises > run.dip]
    return Dip(when, record,
               minimum=float(np.min(run.avdd[(time > run.dip) & (time < run.back)])),
               ready_fell=bool(np.min(run.ready[before_judged]) < run.threshold),
               ready_after_return=again[0] - run.back if len(again) else None,
               valid_after_return=when - run.back)
