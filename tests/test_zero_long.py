import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from dual_slope import judged_table, write_channel

from felsic_ion import conversion
from felsic_ion.channel import PERIOD, held_wander

ROOT = Path(__file__).resolve().parent.parent

# priming at 20 nA, thirty zero-input conversions, the judged one at 20 nA, then two more at zero that
# the deck runs on into
CURRENTS = [20e-9] + [0.0] * 30 + [20e-9, 0.0, 0.0]


def _run(tmp_path, currents=CURRENTS, high=(0, 31)):
    table, codes = judged_table(currents, high=high)
    write_channel(table, tmp_path / "zero_long.txt")
    return _bench(tmp_path), codes


def _bench(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_DVDD": "1.2"}
    return subprocess.run([sys.executable, "benches/zero_long_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_ideal_channel_known_answer(tmp_path):
    done, codes = _run(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    figures = {name: float(value) for name, value in printed.items()}
    # the judged conversion is the 32nd, not the last: 64 x 20/50 = 25.6 LSB, code as the ideal channel
    assert figures["zero_long_ideal"] == pytest.approx(25.6, abs=1e-3)
    assert figures["zero_long_code"] == codes[31]
    assert figures["zero_long_error_lsb"] == pytest.approx(codes[31] - 25.6, abs=1e-3)
    assert figures["zero_conversions"] == 30
    assert figures["zero_code_max"] == max(codes[1:31])
    # an ideal channel's held level does not wander
    assert figures["held_span_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["held_drift_lsb"] == pytest.approx(0, abs=1e-6)


def test_too_few_zero_conversions_fail(tmp_path):
    done, _ = _run(tmp_path, currents=[20e-9] + [0.0] * 10 + [20e-9], high=(0, 11))
    assert done.returncode == 1
    assert "30 needed" in done.stderr


def test_a_missing_table_fails(tmp_path):
    done = _bench(tmp_path)
    assert done.returncode == 1
    assert "no such file" in done.stderr


def test_a_step_of_the_held_level_is_its_span_and_drift():
    # vint steps up by 2 mV from the fourth zero-input run-up on: every later held level carries it
    table, _ = judged_table([20e-9] + [0.0] * 6 + [20e-9], high=(0, 7))
    step = conversion.phases(table, 0.6, PERIOD)[4].runup_start
    table["vint"] = table["vint"] + np.where(table["time"] >= step, 2e-3, 0.0)
    span, drift = held_wander(table, 0.6)
    lsb = 50e-9 * PERIOD / 3.2e-12
    assert span == pytest.approx(2e-3 / lsb, rel=1e-6)
    assert drift == pytest.approx(2e-3 / lsb, rel=1e-6)
