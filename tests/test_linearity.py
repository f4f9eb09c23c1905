import numpy as np
import pytest

from felsic_ion.linearity import endpoint_inl, worst
from felsic_ion.waveform import WaveformError


def test_a_straight_line_with_gain_and_offset_has_no_inl():
    currents = np.linspace(2e-9, 198e-9, 64)
    assert np.allclose(endpoint_inl(currents, 0.4 + 1.31e9 * currents), 0, atol=1e-9)


def test_a_bow_of_known_height():
    # codes 64 I / 50 nA plus a parabola of 0.3 LSB at mid-scale, zero at both ends
    currents = np.linspace(0, 200e-9, 65)
    share = currents / 200e-9
    inl = endpoint_inl(currents, 64 * currents / 50e-9 + 1.2 * share * (1 - share))
    assert inl[32] == pytest.approx(0.3, abs=1e-9)
    assert worst(inl) == pytest.approx(0.3, abs=1e-9)


def test_worst_keeps_the_sign_and_takes_the_larger_magnitude_in_either_order():
    assert worst([0.2, -0.35, 0.3]) == -0.35
    assert worst([0.3, -0.35, 0.2][::-1]) == -0.35
    assert worst([-0.2, 0.35]) == 0.35
    assert worst([0.35, -0.2]) == 0.35


def test_a_swapped_or_garbled_curve_fails():
    currents = np.linspace(2e-9, 198e-9, 8)
    with pytest.raises(WaveformError):
        endpoint_inl(currents[::-1], currents * 1e9)
    with pytest.raises(WaveformError):
        endpoint_inl(currents, -currents)
    with pytest.raises(WaveformError):
        endpoint_inl(currents, [1.0, 2.0, float("nan"), 4, 5, 6, 7, 8])
    with pytest.raises(WaveformError):
        endpoint_inl(currents[:5], currents)
