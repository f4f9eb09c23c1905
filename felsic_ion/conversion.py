"""Conversions read from a transient of the channel: phases, codes and the fractional code.

The fractional code follows the charge balance between two run-downs. Both run-downs are cut at
one common level of the integrator's voltage, vint - sum (the charge on Cint: vcm, and sum with it,
moves by a millivolt or two as the loads on the bias change), that each passes while the reference
is on sum, each crossing found by linear interpolation between its values at the comparator's
sampling (falling) clock edges:

    frac_n = (t_c,n - t_rd,n + t_off,m - t_c,m) / T

with m the last conversion before n that had a run-down, t_rd and t_off the clock edges that
start and end dn, and t_c the crossing. No crossing of vcm is assumed.
"""

from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError

LSB_VOLTS = 50e-9 * 250e-9 / 3.2e-12      # Iref T / Cint at the nominal design
COMMON_LEVEL_LSB = 2.0                    # below the lower held level


@dataclass
class Conversion:
    runup_start: float
    runup_end: float
    rundown_start: float | None = None    # clock edge that raised dn
    rundown_end: float | None = None      # clock edge that lowered dn
    clocks: int = 0                       # clocks with dn high
    fractional: float | None = None


def integrator(table):
    """vint - sum, the charge on Cint over Cint, at each row."""
    if "sum" not in table:
        raise WaveformError("no sum column: the integrator's voltage is vint - sum")
    return table["vint"] - table["sum"]


def crossings(time, value, level, rising):
    """Times at which value crosses level in the given direction, interpolated linearly."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def clock_edges(table, threshold, rising):
    return crossings(table["time"], table["clk"], threshold, rising)


def _nearest_edge(edges, when, period, what):
    at = int(np.argmin(np.abs(edges - when)))
    if abs(edges[at] - when) > 0.3 * period:
        raise WaveformError(f"{what} at {when:.4g} s lies on no rising clock edge")
    return edges[at]


def phases(table, threshold, period):
    """Every conversion whose run-up lies wholly inside the table, with its dn-counted run-down."""
    time = table["time"]
    rising = clock_edges(table, threshold, True)
    if len(rising) < 4:
        raise WaveformError("fewer than four rising clock edges")
    measured = float(np.median(np.diff(rising)))
    if abs(measured / period - 1) > 0.01:
        raise WaveformError(f"the clock's period is {measured:.4g} s, not {period:.4g} s")
    up_on = crossings(time, table["up"], threshold, True)
    up_off = crossings(time, table["up"], threshold, False)
    dn_on = crossings(time, table["dn"], threshold, True)
    dn_off = crossings(time, table["dn"], threshold, False)

    found = []
    for start in up_on:
        ends = up_off[up_off > start]
        if not len(ends):
            break
        conversion = Conversion(_nearest_edge(rising, start, period, "up rising"),
                                _nearest_edge(rising, ends[0], period, "up falling"))
        later = dn_on[(dn_on > ends[0] - 0.5 * period) & (dn_on < ends[0] + 0.5 * period)]
        if len(later):
            stops = dn_off[dn_off > later[0]]
            if not len(stops):
                break
            conversion.rundown_start = _nearest_edge(rising, later[0], period, "dn rising")
            conversion.rundown_end = _nearest_edge(rising, stops[0], period, "dn falling")
            conversion.clocks = int(round((conversion.rundown_end - conversion.rundown_start) / period))
        found.append(conversion)
    if not found:
        raise WaveformError("no complete run-up")
    return found


def held_level(table, threshold, conversion, period):
    """vint - sum at the first sampling edge after the run-down ends."""
    falling = clock_edges(table, threshold, False)
    after = falling[falling > conversion.rundown_end]
    if not len(after):
        raise WaveformError("no sampling edge after the run-down")
    return float(np.interp(after[0], table["time"], integrator(table)))


def passes(table, threshold, conversion, level):
    """Whether vint - sum, sampled at the sampling edges inside the run-down, starts below level and ends above it."""
    falling = clock_edges(table, threshold, False)
    inside = falling[(falling > conversion.rundown_start) & (falling < conversion.rundown_end)]
    if len(inside) < 2:
        return False
    samples = np.interp(inside, table["time"], integrator(table))
    return bool(samples[0] < level <= samples[-1])


def level_crossing(table, threshold, conversion, level):
    """When vint - sum passes level upward inside the run-down, between two sampling edges."""
    falling = clock_edges(table, threshold, False)
    inside = falling[(falling > conversion.rundown_start) & (falling < conversion.rundown_end)]
    samples = np.interp(inside, table["time"], integrator(table))
    for at in range(len(inside) - 1):
        if samples[at] < level <= samples[at + 1]:
            share = (level - samples[at]) / (samples[at + 1] - samples[at])
            return inside[at] + share * (inside[at + 1] - inside[at])
    raise WaveformError(f"the run-down from {conversion.rundown_start:.4g} s never passes {level:.4f} V")


def fractional_codes(table, threshold, period, conversions=None, lsb_volts=LSB_VOLTS):
    """Set Conversion.fractional on each conversion with a run-down that follows another one."""
    conversions = conversions if conversions is not None else phases(table, threshold, period)
    previous = None
    for conversion in conversions:
        if conversion.rundown_start is None:
            continue
        if previous is not None:
            lower = min(held_level(table, threshold, previous, period),
                        held_level(table, threshold, conversion, period))
            level = lower - COMMON_LEVEL_LSB * lsb_volts
            # A run-down of a clock or two (a zero input) never reaches the common level: its
            # fractional code, and that of the next conversion, stay unmeasured (None).
            if passes(table, threshold, conversion, level) and passes(table, threshold, previous, level):
                this = level_crossing(table, threshold, conversion, level)
                last = level_crossing(table, threshold, previous, level)
                conversion.fractional = (this - conversion.rundown_start + previous.rundown_end - last) / period
        previous = conversion
    return conversions


def mean_over(table, column, start, end):
    """Mean of a column over [start, end], by the trapezoidal rule on the table's own points."""
    time, value = table["time"], table[column]
    if start < time[0] or end > time[-1] or end <= start:
        raise WaveformError(f"window {start:.4g} to {end:.4g} s lies outside the table")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (end - start))


def valid_codes(table, threshold):
    """(time, code, ovr) at the middle of each valid pulse, from the code pins."""
    time = table["time"]
    starts = crossings(time, table["valid"], threshold, True)
    stops = crossings(time, table["valid"], threshold, False)
    found = []
    for start in starts:
        later = stops[stops > start]
        if not len(later):
            break
        middle = (start + later[0]) / 2
        bits = [np.interp(middle, time, table[f"code{bit}"]) > threshold for bit in range(8)]
        code = sum(int(bit) << place for place, bit in enumerate(bits))
        ovr = bool(np.interp(middle, time, table["ovr"]) > threshold) if "ovr" in table else False
        found.append((middle, code, ovr))
    return found


def kickback(table, threshold, start, end, before=5e-9, after=50e-9):
    """Largest step of vcm at the comparator's decision (falling) clock edges between start and end.

    For each falling edge, the largest |vcm(t) - vcm(edge - before)| for t from the edge to
    edge + after, in volts; the largest over all those edges is returned.
    """
    if "vcm" not in table:
        raise WaveformError("no vcm column for the kickback")
    time, vcm = table["time"], table["vcm"]
    edges = clock_edges(table, threshold, False)
    edges = edges[(edges >= start) & (edges <= end)]
    if not len(edges):
        raise WaveformError(f"no falling clock edge between {start:.4g} and {end:.4g} s")
    largest = 0.0
    for edge in edges:
        level = np.interp(edge - before, time, vcm)
        inside = (time >= edge) & (time <= edge + after)
        if not np.any(inside):
            raise WaveformError(f"no time point within {after:.3g} s after the edge at {edge:.4g} s")
        largest = max(largest, float(np.max(np.abs(vcm[inside] - level))))
    return largest
