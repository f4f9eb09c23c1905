"""Input-referred noise of one full-scale conversion, an estimate from the noise bench's .noise spectra."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from felsic_ion import noise  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    point = noise.operating_point(folder)
    bad_parts = noise.negative_parts_of_runs(folder)
    for name in sorted(bad_parts):
        print(f"note: {name} is negative", file=sys.stderr)
    found = noise.estimate(folder, point, kelvin)

    print("estimate from .noise at the held state; ngspice has no periodic noise analysis")
    print(f"noise_lsb_rms = {found.total_lsb:.4f}")
    print(f"noise_ota_lsb = {found.integrator_lsb:.4f}")
    print(f"noise_cmp_lsb = {found.comparator_lsb:.4f}")
    print(f"noise_ref_lsb = {found.reference_lsb:.4f}")
    print(f"noise_dump_lsb = {found.dump_lsb:.4f}")
    print(f"noise_negative_parts = {len(bad_parts)}")
    print(f"integrator_density_nv = {found.integrator_density * 1e9:.2f}")
    print(f"integrator_sampled_uv = {found.integrator_sampled * 1e6:.1f}")
    print(f"comparator_density_nv = {found.comparator_density * 1e9:.2f}")
    print(f"comparator_sampled_uv = {found.comparator_sampled * 1e6:.1f}")
    print(f"comparator_preamp_gain = {found.preamp_gain:.2f}")
    print(f"reference_density_fa = {found.reference_density * 1e15:.1f}")
    print(f"reference_flicker_fa = {found.reference_flicker * 1e15:.1f}")
    print(f"cint_pf = {found.cint * 1e12:.3f}")
    print(f"rppd_thermal_ratio = {found.rppd_ratio:.3f}")


if __name__ == "__main__":
    try:
        main()
    except noise.NoiseError as error:
        sys.exit(f"noise: {error}")
