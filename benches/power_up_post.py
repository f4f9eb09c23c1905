"""First valid codes of the power-up bench against 64 Iin/Iref: after a late avdd and after an avdd dip."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from felsic_ion.channel import judged_conversions, read_channel  # noqa: E402
from felsic_ion.conversion import crossings, valid_codes  # noqa: E402
from felsic_ion.waveform import WaveformError, read_table  # noqa: E402

PRESENT = 0.9       # avdd counts as present above this share of its nominal value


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


def print_case(name, when, record):
    print(f"{name}_error_lsb = {record.code - record.ideal:.4f}")
    print(f"{name}_valid_us = {when * 1e6:.3f}")
    print(f"{name}_code = {record.code}")
    print(f"{name}_ideal = {record.ideal:.3f}")
    print(f"{name}_iin_na = {record.iin * 1e9:.3f}")
    print(f"{name}_iref_na = {record.iref * 1e9:.3f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    threshold = float(os.environ["SIGNOFF_DVDD"]) / 2
    path = folder / "power_up.txt"

    raw = read_table(path, needed=("avdd", "xcore.ready"))
    time, avdd, ready = raw["time"], raw["avdd"], raw["xcore.ready"]
    table = read_channel(path)
    arrival, dip, back = supply_events(time, avdd, vdd)

    # One record for each valid pulse, in the same order as the pulses.
    pulses = [when for when, _, _ in valid_codes(table, threshold)]
    records = judged_conversions(table, threshold)
    if len(records) != len(pulses):
        sys.exit(f"power_up: {len(pulses)} valid pulses but {len(records)} judged conversions")

    # The first pulse of each case is judged, wherever it falls. One before avdd arrives belongs to
    # the late start, and one inside the dip to the dip.
    ending = dip if dip is not None else time[-1]
    late = [(when, record) for when, record in zip(pulses, records) if when < ending]
    if not late:
        sys.exit("power_up: no valid pulse after the late avdd, before the dip")
    low = sum(1 for when in pulses if np.interp(when, time, avdd) < PRESENT * vdd)
    print(f"valid_while_avdd_low = {low}")
    print_case("late_avdd", *late[0])
    rises = crossings(time, ready, threshold, True)
    if len(rises):
        print(f"late_avdd_ready_after_avdd_us = {(rises[0] - arrival) * 1e6:.3f}")
    print(f"late_avdd_valid_after_avdd_us = {(late[0][0] - arrival) * 1e6:.3f}")

    if dip is None or back is None:
        sys.exit("power_up: avdd has no complete dip after its arrival")
    after_dip = [(when, record) for when, record in zip(pulses, records) if when >= dip]
    if not after_dip:
        sys.exit("power_up: no valid pulse after the avdd dip")
    print_case("dip", *after_dip[0])
    print(f"dip_min_v = {np.min(avdd[(time > dip) & (time < back)]):.4f}")
    before_judged = (time >= dip) & (time <= after_dip[0][0])
    print(f"dip_ready_fell = {int(np.min(ready[before_judged]) < threshold)}")
    again = rises[rises > dip]
    if len(again):
        print(f"dip_ready_after_return_us = {(again[0] - back) * 1e6:.3f}")
    print(f"dip_valid_after_return_us = {(after_dip[0][0] - back) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"power_up: {error}")
