"""Integral nonlinearity of a transfer curve against the line through its end points, in LSB."""

import numpy as np

from .waveform import WaveformError


def endpoint_inl(currents, codes):
    """Each code's distance from the line through the first and last points, in codes (LSB)."""
    currents, codes = np.asarray(currents, dtype=float), np.asarray(codes, dtype=float)
    if currents.shape != codes.shape or currents.size < 3:
        raise WaveformError(f"{currents.size} currents and {codes.size} codes, three or more pairs needed")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(codes))):
        raise WaveformError("a current or code is not a number")
    if np.any(np.diff(currents) <= 0):
        raise WaveformError("the currents do not rise from one point to the next")
    slope = (codes[-1] - codes[0]) / (currents[-1] - currents[0])
    if slope <= 0:
        raise WaveformError("the codes fall as the current rises")
    return codes - (codes[0] + slope * (currents - currents[0]))


def worst(deviations):
    """The deviation of largest magnitude, with its sign."""
    deviations = np.asarray(deviations, dtype=float)
    return float(deviations[np.argmax(np.abs(deviations))])
