"""An ideal dual-slope channel on a time grid, as the tests' known answer."""

import numpy as np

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
    table = {"time": time, "clk": _logic(clk, dvdd), "up": _logic(up, dvdd), "dn": _logic(dn, dvdd), "vint": vint}
    return {name: values[:end] for name, values in table.items()}, codes
