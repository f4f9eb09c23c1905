"""Trip points of the comparator memory bench (benches/cmp_memory.spice) after decisions high and low.

The deck writes cmp_memory.txt: time, the comparator clock, the input offset inp - vcm as applied,
cmp after the level_down, vcm, and the preamplifier's output preamp_p - preamp_n. A decision is
taken at each falling clock edge and read on cmp just before the next rising edge, where the output
latch holds it. The bench gives two strings of equal
decisions, each followed by a ramp of the offset towards the other side: the first flip from high
to low gives the trip point after decisions high, the first flip from low to high the trip point
after decisions low, each midway between the offsets of the two decisions around it.

Beside them: the preamplifier's gain at the sampling edge, from the decisions at the largest offset
of either sign, and the largest step of vcm after a sampling edge (felsic_ion.conversion.kickback,
as the convert bench takes it).
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from felsic_ion.conversion import kickback  # noqa: E402
from felsic_ion.waveform import WaveformError  # noqa: E402

HISTORY = 20
COLUMNS = ("time", "clk", "offset", "cmp", "vcm", "preamp")


class RecordError(Exception):
    """The record can't give both trip points."""


def read_record(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(COLUMNS):
        raise RecordError(f"{path}: expected columns {', '.join(COLUMNS)}")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: values that are not numbers")
    return {name: data[:, column] for column, name in enumerate(COLUMNS)}


def crossings(time, wave, level, falling):
    """Times where wave crosses level, falling or rising, interpolated between samples."""
    above = wave > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_level(record):
    return (np.max(record["clk"]) + np.min(record["clk"])) / 2


def decisions(record):
    """Offset at each sampling (falling) clock edge and the decision read before the next rising edge."""
    time, clk, offset, cmp = (record[name] for name in ("time", "clk", "offset", "cmp"))
    clk_level = clock_level(record)
    cmp_level = (np.max(cmp) + np.min(cmp)) / 2
    falls = crossings(time, clk, clk_level, falling=True)
    rises = crossings(time, clk, clk_level, falling=False)
    offsets, highs = [], []
    for edge in falls:
        later = rises[rises > edge]
        if len(later) == 0:
            break
        read = edge + 0.9 * (later[0] - edge)
        offsets.append(np.interp(edge, time, offset))
        highs.append(np.interp(read, time, cmp) > cmp_level)
    if len(offsets) < 2 * HISTORY + 4:
        raise RecordError(f"only {len(offsets)} decisions in the record")
    return np.array(offsets), np.array(highs)


def trip_points(offsets, highs):
    """(trip after decisions high, trip after decisions low), in volts."""
    flips = np.nonzero(highs[1:] != highs[:-1])[0] + 1
    if len(flips) != 2:
        raise RecordError(f"{len(flips)} flips where the bench gives two (a fall, then a rise)")
    fall, rise = flips
    if not highs[fall - 1] or highs[rise - 1]:
        raise RecordError("the first flip is not from high to low")
    for flip, name in ((fall, "high"), (rise, "low")):
        start = fall if flip == rise else 0
        if flip - start < HISTORY:
            raise RecordError(f"only {flip - start} decisions {name} before the flip")
    if not (offsets[fall] < offsets[fall - 1] and offsets[rise] > offsets[rise - 1]):
        raise RecordError("a flip where the offset does not ramp towards it")
    trip_high = (offsets[fall - 1] + offsets[fall]) / 2
    trip_low = (offsets[rise - 1] + offsets[rise]) / 2
    return trip_high, trip_low


def memory(trip_high, trip_low):
    return abs(trip_high - trip_low)


def preamp_gain(record):
    """Preamplifier output over input offset at the sampling edges of the largest offsets of either sign."""
    clk_level = clock_level(record)
    edges = crossings(record["time"], record["clk"], clk_level, falling=True)
    offsets = np.interp(edges, record["time"], record["offset"])
    outputs = np.interp(edges, record["time"], record["preamp"])
    largest = np.max(np.abs(offsets))
    high = offsets > 0.99 * largest
    low = offsets < -0.99 * largest
    if not (np.any(high) and np.any(low)):
        raise RecordError("no decisions at the largest offset of both signs for the gain")
    return abs(np.mean(outputs[high]) - np.mean(outputs[low])) / (np.mean(offsets[high]) - np.mean(offsets[low]))


def vcm_kickback(record):
    """Largest step of vcm within 50 ns after a sampling edge, from its level 5 ns before."""
    return kickback(record, clock_level(record), record["time"][0], record["time"][-1])


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "cmp_memory.txt"
    record = read_record(path)
    trip_high, trip_low = trip_points(*decisions(record))
    print(f"trip_high_mv = {trip_high * 1e3:.4f}")
    print(f"trip_low_mv = {trip_low * 1e3:.4f}")
    print(f"memory_mv = {memory(trip_high, trip_low) * 1e3:.4f}")
    print(f"preamp_gain = {preamp_gain(record):.2f}")
    print(f"vcm_kickback_mv = {vcm_kickback(record) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, WaveformError, OSError, ValueError) as error:
        print(f"cmp_memory_post: {error}", file=sys.stderr)
        sys.exit(1)
