"""First valid codes of the power-up bench against 64 Iin/Iref: after a late avdd and after an avdd dip."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from felsic_ion import power_up  # noqa: E402
from felsic_ion.waveform import WaveformError  # noqa: E402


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
    run = power_up.read_run(folder / "power_up.txt", vdd, threshold)

    late = power_up.late_avdd(run)
    print(f"valid_while_avdd_low = {power_up.valid_while_avdd_low(run)}")
    print_case("late_avdd", late.when, late.record)
    if late.ready_after_avdd is not None:
        print(f"late_avdd_ready_after_avdd_us = {late.ready_after_avdd * 1e6:.3f}")
    print(f"late_avdd_valid_after_avdd_us = {late.valid_after_avdd * 1e6:.3f}")

    dip = power_up.after_dip(run)
    print_case("dip", dip.when, dip.record)
    print(f"dip_min_v = {dip.minimum:.4f}")
    print(f"dip_ready_fell = {int(dip.ready_fell)}")
    if dip.ready_after_return is not None:
        print(f"dip_ready_after_return_us = {dip.ready_after_return * 1e6:.3f}")
    print(f"dip_valid_after_return_us = {dip.valid_after_return * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"power_up: {error}")
