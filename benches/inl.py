"""Integral nonlinearity of the channel's model after trim, at one corner.

Block runs at the corner give the model its parameters (felsic_ion.model); the trim tool picks the
code from the model's integer-code records at code 31 (32 codes with valid and ovr at 20 and 180 nA,
as a tester reads them), and the model then converts 64 inputs from 4% to 99% of full scale in
rising order (each conversion's residue carries into the next, as in use). inl_lsb is the
fractional code's largest distance from the line through the two end points, and
model_gain_error_pct the slope of that line against 64 / 50 nA: what the trim leaves of the gain
error in the model. The fractional codes here are the bench's measurement; the trim never reads one.

    python3 benches/inl.py      inl_lsb, model_gain_error_pct; the curve in $SIGNOFF_DIR/transfer.txt
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from felsic_ion import model  # noqa: E402
from felsic_ion.gain import gain, gain_error  # noqa: E402
from felsic_ion.linearity import endpoint_inl, worst  # noqa: E402
from felsic_ion.spice import BenchError, command_run  # noqa: E402
from felsic_ion.waveform import WaveformError  # noqa: E402

# 4% to 99% of full scale: below about 3% a run-down is too short to pass the fractional code's
# common level (felsic_ion.conversion), and 100% is over range
INPUTS = np.linspace(8e-9, 198e-9, 64)


def main():
    folder, header, cells, vdd, dvdd = command_run()

    parameters, _ = model.characterise(folder / "blocks", header, cells, vdd, dvdd)
    model.write_parameters(folder / "model_parameters.txt", parameters)
    code, _ = model.trimmed(folder / "model", folder / "model_parameters.txt")

    records = model.run(folder / "model", folder / "model_parameters.txt", code, [INPUTS[0], *INPUTS], "transfer")
    if any(record.fractional is None or record.ovr for record in records):
        raise BenchError("a conversion of the transfer curve has no fractional code, or is over range")
    fractional = [record.fractional for record in records]
    inl = endpoint_inl(INPUTS, fractional)
    np.savetxt(folder / "transfer.txt", np.column_stack([INPUTS, fractional, inl]),
               header="iin_a fractional_code inl_lsb", fmt="%.6e")
    print(f"trim_code = {code}")
    print(f"inl_lsb = {worst(inl):.4f}")
    slope = gain(fractional[0], INPUTS[0], fractional[-1], INPUTS[-1])
    print(f"model_gain_error_pct = {gain_error(slope) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, KeyError, ValueError, OSError) as error:
        sys.exit(f"inl.py: {error}")
