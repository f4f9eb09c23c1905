"""The trim search's choice: the code nearest 50 nA, the current at mid code and the largest and
smallest step, from the log of benches/trim_search.spice."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from felsic_ion.trim import nearest_code, read_search, steps  # noqa: E402
from felsic_ion.waveform import WaveformError  # noqa: E402


def main():
    currents = read_search((Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace"))
    print(f"trim_code = {nearest_code(currents)}")
    print(f"iref_mid_na = {currents[16] * 1e9:.4f}")
    print(f"iref_span_pct = {(currents[31] / currents[0] - 1) * 100:.3f}")
    print(f"trim_step_max_pct = {max(steps(currents)) * 100:.4f}")
    print(f"trim_step_min_pct = {min(steps(currents)) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, OSError, KeyError) as error:
        sys.exit(f"trim_post.py: {error}")
