"""Codes of the convert bench against 64 Iin/Iref, each pair's mean, from the run's table."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from felsic_ion import conversion  # noqa: E402
from felsic_ion.channel import PERIOD, high_input, judged_conversions, read_channel  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    table = read_channel(folder / "convert.txt")
    found = judged_conversions(table, dvdd / 2)
    if len(found) < 4:
        sys.exit(f"convert: {len(found)} valid conversions, four needed")

    pairs = {"low": found[:2], "high": found[2:4]}
    if any(record.high_input for record in pairs["low"]) or not all(record.high_input for record in pairs["high"]):
        sys.exit("convert: the sensor moved inside a judged pair")

    for name, pair in pairs.items():
        code = sum(record.code for record in pair) / 2
        ideal = sum(record.ideal for record in pair) / 2
        print(f"code_error_lsb = {code - ideal:.4f}")
        print(f"code_{name} = {code:.2f}")
        print(f"ideal_{name} = {ideal:.3f}")
        for index, record in enumerate(pair):
            print(f"iin_{name}{index}_na = {record.iin * 1e9:.3f}")
            print(f"iref_{name}{index}_na = {record.iref * 1e9:.3f}")
            if record.fractional is not None:
                print(f"frac_minus_ideal_{name}{index} = {record.fractional - record.ideal:.4f}")
    print(f"sum_v = {found[0].sum_volts:.4f}")
    print(f"dump_minus_sum_mv = {found[0].dump_offset * 1e3:.3f}")

    # Kickback (design review V8, W5): the largest step of vcm at a decision edge during the 90%
    # run-downs, where vcm is the comparator's trip reference
    high = [one for one in conversion.fractional_codes(table, dvdd / 2, PERIOD)
            if one.rundown_end is not None
            and high_input(table, one)]
    if not high:
        sys.exit("convert: no run-down at 90% of full scale for the kickback")
    step = max(conversion.kickback(table, dvdd / 2, one.rundown_start, one.rundown_end) for one in high)
    print(f"vcm_kickback_mv = {step * 1e3:.4f}")


if __name__ == "__main__":
    main()
