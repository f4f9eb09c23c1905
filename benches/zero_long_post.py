"""The conversion at 10% after fifty zero-input conversions (design review R3), against 64 Iin/Iref,
and how far vint's held level wandered over the zero-input conversions."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from felsic_ion import conversion  # noqa: E402
from felsic_ion.channel import PERIOD, held_levels, judged_conversions, lsb_volts, read_channel  # noqa: E402

ZERO_CONVERSIONS = 50


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    threshold = float(os.environ["SIGNOFF_DVDD"]) / 2
    table = read_channel(folder / "zero_long.txt")
    found = judged_conversions(table, threshold)
    if not found or not found[-1].high_input:
        sys.exit("zero_long: the last valid conversion is not the judged one at 10%")
    zeros = [record for record in found[:-1] if not record.high_input]
    if len(zeros) < ZERO_CONVERSIONS or any(abs(record.iin) > 1e-9 for record in zeros):
        sys.exit(f"zero_long: {len(zeros)} zero-input conversions with the sensor off, {ZERO_CONVERSIONS} needed")
    judged = found[-1]
    print(f"zero_long_error_lsb = {judged.code - judged.ideal:.4f}")
    print(f"zero_long_code = {judged.code}")
    print(f"zero_long_ideal = {judged.ideal:.3f}")
    print(f"zero_conversions = {len(zeros)}")
    print(f"zero_code_max = {max(record.code for record in zeros)}")
    print(f"zero_code_mean = {sum(record.code for record in zeros) / len(zeros):.4f}")
    # held levels before each run-up; the zero-input ones lie between the priming and the judged one
    phases = conversion.phases(table, threshold, PERIOD)
    levels = held_levels(table, threshold, phases)[2:-1]
    step = lsb_volts(table, threshold, phases)
    print(f"held_span_lsb = {(max(levels) - min(levels)) / step:.4f}")
    print(f"held_drift_lsb = {(levels[-1] - levels[0]) / step:.4f}")


if __name__ == "__main__":
    main()
