"""The trim search's choice and span: the code nearest 50 nA, the ends of the span against I0 (the
mean of codes 15 and 16), the largest step against I0 and against 50 nA, the smallest step, and I0
against its ideal from the resistor's current, from the log of benches/trim_search.spice."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from felsic_ion.trim_search import nearest_code, read_resistor, read_search, span_figures  # noqa: E402
from felsic_ion.waveform import WaveformError  # noqa: E402


def main():
    text = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    currents = read_search(text)
    figures = span_figures(currents, read_resistor(text))
    print(f"trim_code = {nearest_code(currents)}")
    print(f"iref_mid_na = {currents[16] * 1e9:.4f}")
    print(f"i0_na = {figures['i0_na']:.4f}")
    print(f"code0_pct = {figures['code0_pct']:.4f}")
    print(f"code31_pct = {figures['code31_pct']:.4f}")
    print(f"trim_step_max_i0_pct = {figures['step_max_i0_pct']:.4f}")
    print(f"trim_step_max_50na_pct = {figures['step_max_target_pct']:.4f}")
    print(f"trim_step_min_pct = {figures['step_min_pct']:.4f}")
    print(f"i0_error_pct = {figures['i0_error_pct']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, OSError, KeyError) as error:
        sys.exit(f"trim_post.py: {error}")
