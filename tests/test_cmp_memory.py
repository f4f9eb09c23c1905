import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cmp_memory_post as post  # noqa: E402

PERIOD = 250e-9
FIRST = 1e-6
STEP = 0.04e-3


def _record(trip_high, trip_low, history=20, ramp=50, delay=15e-9, gain=-12.0, kick=0.3e-3):
    """The bench's stimulus around an ideal comparator that trips at trip_high while its decisions
    are high and at trip_low while they are low; cmp follows each sampling edge after delay, the
    preamplifier gives gain times the offset, and vcm steps by kick 10 ns after one sampling edge."""
    count = 2 * (history + ramp) + 2
    edges = FIRST + PERIOD * np.arange(count)
    offsets = np.concatenate([
        np.full(history, 1e-3), 1e-3 - STEP * (np.arange(ramp) + 0.5),
        np.full(history, -1e-3), -1e-3 + STEP * (np.arange(ramp) + 0.5), np.full(2, 1e-3)])
    highs = []
    high = True
    for offset in offsets:
        high = offset > (trip_high if high else trip_low)
        highs.append(high)
    time = np.arange(0, edges[-1] + PERIOD, 1e-9)
    phase = (time - FIRST) % PERIOD
    clk = np.where((time < FIRST) | (phase >= PERIOD / 2), 3.3, 0.0)
    index = np.clip(np.searchsorted(edges + delay, time) - 1, 0, None)
    cmp = np.where(time < FIRST + delay, 1.2, np.where(np.array(highs)[index], 1.2, 0.0))
    offset = np.interp(time, edges, offsets)
    vcm = 1.5 + np.where(time > edges[30] + 10e-9, kick, 0.0) + 0.1e-3 * np.sin(time / 3e-6)
    return {"time": time, "clk": clk, "offset": offset, "cmp": cmp, "vcm": vcm, "preamp": gain * offset}


def _write(tmp_path, record, rows=None):
    path = tmp_path / "cmp_memory.txt"
    np.savetxt(path, np.column_stack([record[name] for name in post.COLUMNS])[:rows])
    return path


@pytest.mark.parametrize("trip_high, trip_low", [(-0.31e-3, 0.11e-3), (0.23e-3, 0.51e-3)])
def test_known_answer(trip_high, trip_low):
    offsets, highs = post.decisions(_record(trip_high, trip_low))
    found_high, found_low = post.trip_points(offsets, highs)
    assert found_high == pytest.approx(trip_high, abs=STEP / 2 + 1e-9)
    assert found_low == pytest.approx(trip_low, abs=STEP / 2 + 1e-9)
    assert post.memory(found_high, found_low) == pytest.approx(trip_low - trip_high, abs=STEP + 1e-9)


def test_memory_in_both_orders():
    assert post.memory(-0.31e-3, 0.11e-3) == pytest.approx(0.42e-3)
    assert post.memory(0.11e-3, -0.31e-3) == pytest.approx(0.42e-3)


def test_no_memory_reads_within_a_step():
    offsets, highs = post.decisions(_record(-0.25e-3, -0.25e-3))
    assert post.memory(*post.trip_points(offsets, highs)) <= STEP + 1e-9


def test_decision_is_read_after_its_own_edge():
    # a decision read at the sampling edge itself would place both trips a step late
    offsets, highs = post.decisions(_record(-0.31e-3, 0.11e-3, delay=100e-9))
    found_high, found_low = post.trip_points(offsets, highs)
    assert found_high == pytest.approx(-0.31e-3, abs=STEP / 2 + 1e-9)
    assert found_low == pytest.approx(0.11e-3, abs=STEP / 2 + 1e-9)


def test_trip_outside_the_ramp_fails():
    with pytest.raises(post.RecordError):
        post.trip_points(*post.decisions(_record(-2e-3, 0.1e-3)))


def test_short_history_fails():
    with pytest.raises(post.RecordError):
        post.trip_points(*post.decisions(_record(0.9e-3, 0.1e-3, history=5, ramp=60)))


def test_flip_inside_a_history_fails():
    offsets, highs = post.decisions(_record(-0.3e-3, 0.1e-3))
    highs[5] = False
    with pytest.raises(post.RecordError):
        post.trip_points(offsets, highs)


def test_script_prints_figures_and_fails_on_bad_input(tmp_path):
    path = _write(tmp_path, _record(-0.31e-3, 0.11e-3))
    done = subprocess.run([sys.executable, str(ROOT / "benches/cmp_memory_post.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["memory_mv"]) == pytest.approx(0.42, abs=0.041)
    assert float(figures["trip_high_mv"]) == pytest.approx(-0.31, abs=0.021)

    missing = subprocess.run([sys.executable, str(ROOT / "benches/cmp_memory_post.py"), str(tmp_path / "none.txt")],
                             capture_output=True, text=True)
    assert missing.returncode != 0

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 3.3 0.001\n1e-9 nan 0.001 1.2\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches/cmp_memory_post.py"), str(garbled)],
                          capture_output=True, text=True)
    assert done.returncode != 0

    short = _write(tmp_path, _record(-0.30e-3, 0.10e-3), rows=3000)
    done = subprocess.run([sys.executable, str(ROOT / "benches/cmp_memory_post.py"), str(short)],
                          capture_output=True, text=True)
    assert done.returncode != 0


@pytest.mark.parametrize("gain", [-12.0, 7.5])
def test_preamp_gain_known_answer(gain):
    assert post.preamp_gain(_record(-0.31e-3, 0.11e-3, gain=gain)) == pytest.approx(abs(gain), rel=1e-3)


def test_vcm_kickback_known_answer():
    # the 0.3 mV step after one edge, and the slow drift of vcm over 55 ns around it
    assert post.vcm_kickback(_record(-0.31e-3, 0.11e-3)) == pytest.approx(0.3e-3, abs=0.01e-3)
    assert post.vcm_kickback(_record(-0.31e-3, 0.11e-3, kick=-0.6e-3)) == pytest.approx(0.6e-3, abs=0.01e-3)


def test_missing_column_fails(tmp_path):
    record = _record(-0.31e-3, 0.11e-3)
    path = tmp_path / "four.txt"
    np.savetxt(path, np.column_stack([record[name] for name in post.COLUMNS[:4]]))
    with pytest.raises(post.RecordError):
        post.read_record(path)
