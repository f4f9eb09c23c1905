
import numpy as np
import pytest

import bench_module

from felsic_ion.waveform import WaveformError

power_up_post = bench_module.load("power_up_post")

TIME = np.linspace(0, 100e-6, 10001)


def _avdd(points):
    times, volts = zip(*points)
    return np.interp(TIME, times, volts)


def test_supply_events_known_answer():
    # avdd rises 50 to 60 us, dips 70 to 71 us to 1.5 V, holds, returns 76 to 77 us
    avdd = _avdd([(0, 0), (50e-6, 0), (60e-6, 3.3), (70e-6, 3.3), (71e-6, 1.5), (76e-6, 1.5), (77e-6, 3.3), (100e-6, 3.3)])
    arrival, dip, back = power_up_post.supply_events(TIME, avdd, 3.3)
    assert arrival == pytest.approx(59e-6, abs=1e-8)      # 90% of the ramp
    assert dip == pytest.approx(70e-6 + 0.33 / 1.8 * 1e-6, abs=1e-8)
    assert back == pytest.approx(76e-6 + 1.47 / 1.8 * 1e-6, abs=1e-8)
    assert arrival < dip < back


def test_supply_events_without_a_dip():
    avdd = _avdd([(0, 0), (50e-6, 0), (60e-6, 3.3), (100e-6, 3.3)])
    arrival, dip, back = power_up_post.supply_events(TIME, avdd, 3.3)
    assert arrival == pytest.approx(59e-6, abs=1e-8)
    assert dip is None and back is None


def test_supply_events_refuses_an_avdd_that_never_arrives():
    avdd = _avdd([(0, 0), (100e-6, 2.5)])
    with pytest.raises(WaveformError):
        power_up_post.supply_events(TIME, avdd, 3.3)
