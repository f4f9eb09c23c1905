"""Codes of one deck of the convert bench against 64 Iin/Iref, the mean of its judged pair.

    python3 benches/convert_post.py low|high     reads convert_low.txt or convert_high.txt in $SIGNOFF_DIR
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from felsic_ion import conversion  # noqa: E402
from felsic_ion.channel import PERIOD, high_input, judged_conversions, read_channel  # noqa: E402


def main(argv):
    if len(argv) != 2 or argv[1] not in ("low", "high"):
        sys.exit("usage: convert_post.py low|high")
    name = argv[1]
    folder = Path(os.environ["SIGNOFF_DIR"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    table = read_channel(folder / f"convert_{name}.txt")
    pair = judged_conversions(table, dvdd / 2)[:2]
    if len(pair) < 2:
        sys.exit(f"convert: {len(pair)} valid conversions at the {name} input, two needed")
    if any(record.high_input != (name == "high") for record in pair):
        sys.exit(f"convert: a judged conversion was not at the {name} input")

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
    if name == "low":
        print(f"sum_v = {pair[0].sum_volts:.4f}")
        print(f"dump_minus_sum_mv = {pair[0].dump_offset * 1e3:.3f}")
        return

    # Kickback (design review V8, W5): the largest step of vcm at a decision edge during the 90%
    # run-downs, where vcm is the comparator's trip reference
    high = [one for one in conversion.fractional_codes(table, dvdd / 2, PERIOD)
            if one.rundown_end is not None and high_input(table, one)]
    if not high:
        sys.exit("convert: no run-down at 90% of full scale for the kickback")
    step = max(conversion.kickback(table, dvdd / 2, one.rundown_start, one.rundown_end) for one in high)
    print(f"vcm_kickback_mv = {step * 1e3:.4f}")


if __name__ == "__main__":
    main(sys.argv)
