"""The channel's gain from the fractional codes of two conversions.

    gain = (frac_high - frac_low) / (runup (I_high - I_low))     ideally 1 / Iref
    gain error = gain Iref_nominal - 1

Offsets and the pedestal add to both codes alike and cancel in the difference.
"""

from .waveform import WaveformError

RUNUP_CLOCKS = 64
IREF_NOMINAL = 50e-9


def gain(frac_low, iin_low, frac_high, iin_high, runup=RUNUP_CLOCKS):
    """Codes per ampere between two conversions; the higher current must give the higher code."""
    if not iin_high > iin_low > 0:
        raise WaveformError(f"currents {iin_low:.4g} and {iin_high:.4g} A: the second must be the larger, both positive")
    slope = (frac_high - frac_low) / (runup * (iin_high - iin_low))
    if slope <= 0:
        raise WaveformError(f"fractional codes {frac_low:.4f} and {frac_high:.4f} fall as the current rises")
    return slope


def gain_error(slope, iref=IREF_NOMINAL):
    """Relative gain error against 64 Iin / Iref."""
    return slope * iref - 1
