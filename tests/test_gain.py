import pytest

from felsic_ion.gain import gain, gain_error
from felsic_ion.waveform import WaveformError


def test_ideal_codes_give_no_gain_error():
    slope = gain(25.6, 20e-9, 230.4, 180e-9)
    assert gain_error(slope) == pytest.approx(0, abs=1e-9)


def test_a_low_reference_reads_as_high_gain():
    # Iref 49 nA: codes 64 Iin / 49 nA, 2.04% high
    slope = gain(64 * 20 / 49, 20e-9, 64 * 180 / 49, 180e-9)
    assert gain_error(slope) * 100 == pytest.approx(2.0408, abs=1e-3)


def test_an_offset_common_to_both_codes_cancels():
    slope = gain(25.6 + 0.7, 20e-9, 230.4 + 0.7, 180e-9)
    assert gain_error(slope) == pytest.approx(0, abs=1e-9)


def test_swapped_codes_or_currents_fail():
    with pytest.raises(WaveformError):
        gain(230.4, 20e-9, 25.6, 180e-9)
    with pytest.raises(WaveformError):
        gain(25.6, 180e-9, 230.4, 20e-9)
