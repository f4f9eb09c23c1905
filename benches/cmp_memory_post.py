"""Trip points of the comparator memory bench (benches/cmp_memory.spice) after decisions high and low.

The deck writes cmp_memory.txt: time, the comparator clock, the input offset inp - vcm as applied,
and cmp after the level_down. A decision is taken at each falling clock edge and read on cmp just
before the next rising edge, where the output latch holds it. The bench gives two strings of equal
decisions, each followed by a ramp of the offset towards the other side: the first flip from high
to low gives the trip point after decisions high, the first flip from low to high the trip point
after decisions low, each midway between the offsets of the two decisions around it.
"""

import os
import sys
from pathlib import Path

import numpy as np

HISTORY = 20


class RecordError(Exception):
    """The record can't give both trip points."""


def read_record(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 4:
        raise RecordError(f"{path}: expected columns time, clk, offset, cmp")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: values that are not numbers")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def crossings(time, wave, level, falling):
    """Times where wave crosses level, falling or rising, interpolated between samples."""
    above = wave > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decisions(time, clk, offset, cmp):
    """Offset at each sampling (falling) clock edge and the decision read before the next rising edge."""
    clk_level = (np.max(clk) + np.min(clk)) / 2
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


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "cmp_memory.txt"
    offsets, highs = decisions(*read_record(path))
    trip_high, trip_low = trip_points(offsets, highs)
    print(f"trip_high_mv = {trip_high * 1e3:.4f}")
    print(f"trip_low_mv = {trip_low * 1e3:.4f}")
    print(f"memory_mv = {memory(trip_high, trip_low) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, OSError, ValueError) as error:
        print(f"cmp_memory_post: {error}", file=sys.stderr)
        sys.exit(1)
