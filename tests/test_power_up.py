import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from dual_slope import judged_table

from felsic_ion import power_up
from felsic_ion.channel import COLUMNS
from felsic_ion.conversion import valid_codes
from felsic_ion.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
TIME = np.linspace(0, 100e-6, 10001)


def _avdd(points):
    times, volts = zip(*points)
    return np.interp(TIME, times, volts)


def test_supply_events_known_answer():
    # avdd rises 50 to 60 us, dips 70 to 71 us to 1.5 V, holds, returns 76 to 77 us
    avdd = _avdd([(0, 0), (50e-6, 0), (60e-6, 3.3), (70e-6, 3.3), (71e-6, 1.5), (76e-6, 1.5), (77e-6, 3.3), (100e-6, 3.3)])
    arrival, dip, back = power_up.supply_events(TIME, avdd, 3.3)
    assert arrival == pytest.approx(59e-6, abs=1e-8)      # 90% of the ramp
    assert dip == pytest.approx(70e-6 + 0.33 / 1.8 * 1e-6, abs=1e-8)
    assert back == pytest.approx(76e-6 + 1.47 / 1.8 * 1e-6, abs=1e-8)
    assert arrival < dip < back


def test_supply_events_without_a_dip():
    avdd = _avdd([(0, 0), (50e-6, 0), (60e-6, 3.3), (100e-6, 3.3)])
    arrival, dip, back = power_up.supply_events(TIME, avdd, 3.3)
    assert arrival == pytest.approx(59e-6, abs=1e-8)
    assert dip is None and back is None


def test_supply_events_refuses_an_avdd_that_never_arrives():
    avdd = _avdd([(0, 0), (100e-6, 2.5)])
    with pytest.raises(WaveformError):
        power_up.supply_events(TIME, avdd, 3.3)


# Four conversions of an ideal channel at 20 nA, valid pulses near 23.9, 46.9, 70.1 and 93.4 us;
# avdd present at 14 us, ready at 20 us
ARRIVAL = 14e-6
READY = 20e-6
WITH_DIP = [(0, 0), (5e-6, 0), (15e-6, 3.3), (50e-6, 3.3), (51e-6, 1.5), (55e-6, 1.5), (56e-6, 3.3)]
BACK = 55e-6 + 1.47 / 1.8 * 1e-6
READY_DIP = [(0, 0), (19.9e-6, 0), (20.1e-6, 1.2), (50.4e-6, 1.2), (50.6e-6, 0), (59.9e-6, 0), (60.1e-6, 1.2)]


def write_run(path, avdd=WITH_DIP, ready=READY_DIP):
    """The power-up bench's table: the channel's vectors, avdd and the core's ready."""
    table, codes = judged_table([20e-9] * 4)
    time = table["time"]
    table |= {"avdd": np.interp(time, *zip(*avdd)), "ready": np.interp(time, *zip(*ready))}
    names = {short: name for name, short in COLUMNS.items()} | {"time": "time", "avdd": "avdd",
                                                                "ready": "xcore.ready"}
    np.savetxt(path, np.column_stack(list(table.values())), fmt="%.10e",
               header=" ".join(names[short] for short in table), comments="")
    return [when for when, _, _ in valid_codes(table, 0.6)], codes


def run_bench(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "3.3", "SIGNOFF_DVDD": "1.2"}
    return subprocess.run([sys.executable, "benches/power_up_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_late_avdd_and_dip_known_answer_through_the_bench(tmp_path):
    pulses, codes = write_run(tmp_path / "power_up.txt")
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert list(figures) == [
        "valid_while_avdd_low",
        *[f"late_avdd_{name}" for name in ("error_lsb", "valid_us", "code", "ideal", "iin_na", "iref_na")],
        "late_avdd_ready_after_avdd_us", "late_avdd_valid_after_avdd_us",
        *[f"dip_{name}" for name in ("error_lsb", "valid_us", "code", "ideal", "iin_na", "iref_na")],
        "dip_min_v", "dip_ready_fell", "dip_ready_after_return_us", "dip_valid_after_return_us"]
    assert figures["valid_while_avdd_low"] == 0
    # the first pulse judges the late start, the third (the first after the dip) the dip
    for name, index in (("late_avdd", 0), ("dip", 2)):
        assert figures[f"{name}_code"] == codes[index]
        assert figures[f"{name}_ideal"] == pytest.approx(25.6, abs=1e-3)
        assert figures[f"{name}_error_lsb"] == pytest.approx(codes[index] - 25.6, abs=1e-3)
        assert figures[f"{name}_valid_us"] == pytest.approx(pulses[index] * 1e6, abs=1e-3)
        assert figures[f"{name}_iin_na"] == pytest.approx(20, abs=1e-3)
        assert figures[f"{name}_iref_na"] == pytest.approx(50, abs=1e-3)
    assert figures["late_avdd_ready_after_avdd_us"] == pytest.approx((READY - ARRIVAL) * 1e6, abs=2e-3)
    assert figures["late_avdd_valid_after_avdd_us"] == pytest.approx((pulses[0] - ARRIVAL) * 1e6, abs=2e-3)
    assert figures["dip_min_v"] == pytest.approx(1.5, abs=1e-4)
    assert figures["dip_ready_fell"] == 1
    assert figures["dip_ready_after_return_us"] == pytest.approx((60e-6 - BACK) * 1e6, abs=2e-3)
    assert figures["dip_valid_after_return_us"] == pytest.approx((pulses[2] - BACK) * 1e6, abs=2e-3)


def test_avdd_without_a_dip_fails_after_the_late_start_through_the_bench(tmp_path):
    write_run(tmp_path / "power_up.txt", avdd=WITH_DIP[:4])
    done = run_bench(tmp_path)
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1].startswith("late_avdd_valid_after_avdd_us = ")
    assert done.stderr.strip() == "power_up: avdd has no complete dip after its arrival"


def test_a_missing_table_fails_through_the_bench(tmp_path):
    done = run_bench(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.strip() == f"power_up: {tmp_path / 'power_up.txt'}: no such file"


def test_a_pulse_inside_the_dip_belongs_to_the_dip(tmp_path):
    # avdd low from 68 to 75 us, over the third pulse; ready stays high
    avdd = WITH_DIP[:4] + [(68e-6, 3.3), (69e-6, 1.5), (74e-6, 1.5), (75e-6, 3.3)]
    pulses, codes = write_run(tmp_path / "power_up.txt", avdd=avdd, ready=READY_DIP[:4])
    run = power_up.read_run(tmp_path / "power_up.txt", 3.3, 0.6)
    assert power_up.valid_while_avdd_low(run) == 1
    late = power_up.late_avdd(run)
    assert late.when == pytest.approx(pulses[0]) and late.record.code == codes[0]
    assert late.ready_after_avdd == pytest.approx(READY - ARRIVAL, abs=2e-9)
    dip = power_up.after_dip(run)
    assert dip.when == pytest.approx(pulses[2]) and dip.record.code == codes[2]
    assert dip.minimum == pytest.approx(1.5, abs=1e-4)
    assert not dip.ready_fell
    assert dip.ready_after_return is None
    assert dip.valid_after_return < 0


def test_no_pulse_before_the_dip_is_refused(tmp_path):
    # avdd falls at 20 us, before the first pulse
    avdd = [(0, 0), (5e-6, 0), (15e-6, 3.3), (20e-6, 3.3), (21e-6, 1.5), (25e-6, 1.5), (26e-6, 3.3)]
    write_run(tmp_path / "power_up.txt", avdd=avdd)
    run = power_up.read_run(tmp_path / "power_up.txt", 3.3, 0.6)
    with pytest.raises(WaveformError, match="no valid pulse after the late avdd, before the dip"):
        power_up.late_avdd(run)
