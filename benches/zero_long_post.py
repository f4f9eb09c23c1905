"""The conversion at 10% after thirty zero-input conversions (design review R3), against 64 Iin/Iref,
and how far vint's held level wandered over the zero-input conversions."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from felsic_ion.channel import held_wander, judged_conversions, read_channel  # noqa: E402

ZERO_CONVERSIONS = 30


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    threshold = float(os.environ["SIGNOFF_DVDD"]) / 2
    table = read_channel(folder / "zero_long.txt")
    found = judged_conversions(table, threshold)
    # the judged conversion is the second one at 10% (the first is the priming one, which gives no
    # valid); the deck may run on past it, with the sensor off again
    high = [index for index, record in enumerate(found) if record.high_input]
    if not high:
        sys.exit("zero_long: no valid conversion at 10%")
    judged = found[high[-1]]
    zeros = [record for record in found[:high[-1]] if not record.high_input]
    if len(zeros) < ZERO_CONVERSIONS or any(abs(record.iin) > 1e-9 for record in zeros):
        sys.exit(f"zero_long: {len(zeros)} zero-input conversions with the sensor off before the judged one, "
                 f"{ZERO_CONVERSIONS} needed")
    print(f"zero_long_error_lsb = {judged.code - judged.ideal:.4f}")
    print(f"zero_long_code = {judged.code}")
    print(f"zero_long_ideal = {judged.ideal:.3f}")
    print(f"zero_conversions = {len(zeros)}")
    print(f"zero_code_max = {max(record.code for record in zeros)}")
    print(f"zero_code_mean = {sum(record.code for record in zeros) / len(zeros):.4f}")
    span, drift = held_wander(table, threshold)
    print(f"held_span_lsb = {span:.4f}")
    print(f"held_drift_lsb = {drift:.4f}")


if __name__ == "__main__":
    main()
