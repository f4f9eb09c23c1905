"""Codes of the zero bench and the net charge that each zero-input conversion leaves on sum."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from felsic_ion.channel import judged_conversions, pedestals, read_channel  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    threshold = float(os.environ["SIGNOFF_DVDD"]) / 2
    table = read_channel(folder / "zero.txt")
    found = judged_conversions(table, threshold)
    if len(found) < 2:
        sys.exit(f"zero: {len(found)} valid conversions, two needed")
    # Off, against the 20 nA of priming: what remains is the sensor node's leakage and charge sharing.
    if any(abs(record.iin) > 1e-9 for record in found[:2]):
        sys.exit("zero: the sensor was not off in the judged conversions")

    print(f"zero_code = {found[1].code}")
    print(f"first_zero_code = {found[0].code}")
    # The judged conversion is the third: priming, a zero after 20 nA, then a zero after a zero.
    charges = pedestals(table, threshold)
    if len(charges) < 3:
        sys.exit(f"zero: {len(charges)} conversions with a following run-up, three needed")
    print(f"pedestal_lsb = {charges[2][1]:.4f}")
    print(f"first_pedestal_lsb = {charges[1][1]:.4f}")
    print(f"dump_minus_sum_mv = {found[1].dump_offset * 1e3:.3f}")


if __name__ == "__main__":
    main()
