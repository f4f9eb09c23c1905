"""Input-referred noise of one full-scale conversion, an estimate from the .noise spectra of
benches/noise.spice at the held state, each weighted with the time window through which it reaches
the code."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from .waveform import WaveformError, read_table

PERIOD = 250e-9
LSB_COULOMB = 50e-9 * PERIOD
RUNDOWN = 256 * PERIOD  # full scale
CONVERSION = (64 + 256 + 2) * PERIOD  # between the two held levels that bound a full-scale conversion
SINK_TRANSIMPEDANCE = 1e9  # hsink in the deck
SENSOR_CAPACITANCE = 0.5e-12  # the largest the macro is specified for
BOLTZMANN = 1.380649e-23

# Above this many periods of the window, sin^2 is replaced by its mean of 1/2.
AVERAGE_FROM = 100
DENSE_POINTS = 200_000

VINT_OFFSET_MV = 50  # largest vint to vcm at the operating point
NEGATIVE_SHARE = 0.01  # largest share of negative parts in a run's total
RUNS = ("integrator", "dump", "reference", "comparator")


class NoiseError(ValueError):
    """A spectrum that is missing, garbled or cannot be a noise density."""


@dataclass
class Estimate:
    """Noise of a full-scale conversion in LSB rms, and the figures behind it in SI units."""

    total_lsb: float
    integrator_lsb: float
    comparator_lsb: float
    reference_lsb: float
    dump_lsb: float
    integrator_density: float  # V/sqrt(Hz) at 10 kHz
    integrator_sampled: float  # V rms, one sample
    comparator_density: float  # V/sqrt(Hz) at vint, 100 kHz
    comparator_sampled: float  # V rms at vint, one sample
    preamp_gain: float
    reference_density: float  # A/sqrt(Hz) at 10 kHz
    reference_flicker: float  # A/sqrt(Hz) at 10 Hz
    cint: float
    rppd_ratio: float  # rppd's noise over 4kTR


def spectrum(path, columns):
    """Frequency and the named columns of a wrdata table, every density finite and positive."""
    try:
        table = read_table(path, needed=columns)
    except WaveformError as error:
        raise NoiseError(str(error)) from None
    frequency = table["time"]
    if frequency[0] <= 0:
        raise NoiseError(f"{path}: frequencies must be positive")
    found = []
    for name in columns:
        density = table[name]
        if np.any(density <= 0):
            worst = frequency[np.argmin(density)]
            raise NoiseError(f"{path}: {name} is not positive at {worst:.3g} Hz, a negative noise part?")
        found.append(density)
    return frequency, found


def interpolate(frequency, density, at):
    """Log-log interpolation of a density sampled on an ascending grid."""
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def density_at(frequency, density, at):
    return float(interpolate(frequency, density, np.array([at]))[0])


def windowed_integral(frequency, density, period, kind):
    """Integral over the sampled band of density(f) times a window of the given period.

    kind "difference": |1 - exp(-j 2 pi f T)|^2 = 4 sin^2(pi f T), the difference of one quantity
    sampled twice, T apart. kind "integral": (sin(pi f T) / (pi f))^2, a quantity integrated over T.
    """
    if kind not in ("difference", "integral"):
        raise ValueError(f"unknown window {kind}")
    low, high = frequency[0], frequency[-1]
    split = min(max(AVERAGE_FROM / period, low), high)

    near = np.geomspace(low, split, DENSE_POINTS)
    far = np.geomspace(split, high, DENSE_POINTS // 10)
    near_window = 4 * np.sin(math.pi * near * period) ** 2
    far_window = np.full_like(far, 2.0)
    if kind == "integral":
        near_window /= (2 * math.pi * near) ** 2
        far_window /= (2 * math.pi * far) ** 2

    return (trapezoid(interpolate(frequency, density, near) * near_window, near)
            + trapezoid(interpolate(frequency, density, far) * far_window, far))


def read_operating_point(path):
    """The named values of the deck's one-row operating-point table."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2 or len(lines[0]) != len(lines[1]):
        raise NoiseError(f"{path}: expected a row of names and a row of values")
    try:
        values = {name.lower(): float(value) for name, value in zip(lines[0], lines[1])}
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise NoiseError(f"{path}: a value is not finite")
    return values


def operating_point(folder):
    """The run's operating point, vint within VINT_OFFSET_MV of vcm."""
    point = read_operating_point(Path(folder) / "operating_point.txt")
    if abs(point["vint_offset_mv"]) > VINT_OFFSET_MV:
        raise NoiseError(f"vint is {point['vint_offset_mv']:.1f} mV from vcm at the operating point")
    return point


def negative_parts(path):
    """Devices whose noise, integrated over the sweep, is negative or nan, and their share of the total.

    path is an ASCII rawfile of ngspice's integrated-noise plot.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    head, separator, values = text.partition("\nValues:")
    if not separator:
        raise NoiseError(f"{path}: not an ASCII rawfile")
    names = [line.split("\t")[2] for line in head.split("Variables:", 1)[-1].splitlines()
             if line.count("\t") >= 2]
    words = values.split()[1:]
    if not names or len(words) != len(names):
        raise NoiseError(f"{path}: {len(words)} values for {len(names)} variables")
    try:
        found = dict(zip(names, (float(word) for word in words)))
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    total = found.get("onoise_total")
    if total is None or not total > 0:
        raise NoiseError(f"{path}: no positive onoise_total")
    bad = {name: value for name, value in found.items()
           if name.startswith("onoise_total_") and not value >= 0}
    negative = sum(-value for value in bad.values() if value < 0)
    return bad, negative / total


def negative_parts_of_runs(folder):
    """The negative parts of every run; none may be nan, nor above NEGATIVE_SHARE of its run's total."""
    bad_parts = {}
    for run in RUNS:
        bad, share = negative_parts(Path(folder) / f"{run}_parts.raw")
        if any(math.isnan(value) for value in bad.values()) or share > NEGATIVE_SHARE:
            raise NoiseError(f"{run}: negative or nan noise parts {sorted(bad)[:5]}, "
                             f"{share:.1%} of the total")
        bad_parts.update(bad)
    return bad_parts


def estimate(folder, point, kelvin):
    """The Estimate from the run's spectra, at the operating point and temperature given."""
    folder = Path(folder)

    # RPPD CHECK
    # The set resistor must show its thermal noise, 4kTR, where its own capacitance does not yet act.
    frequency, (rppd,) = spectrum(folder / "rppd_noise.txt", ["onoise_spectrum"])
    rppd_ratio = density_at(frequency, rppd, 1e5) / (4 * BOLTZMANN * kelvin * point["rppd_ohm"])
    if not 0.8 < rppd_ratio < 1.25:
        raise NoiseError(f"rppd shows {rppd_ratio:.3f} of its thermal noise in .noise")

    # COMPARATOR
    # Preamplifier output over its gain at low frequency: the comparator's noise at vint, as the latch
    # sees it at the sampling edge. The latch's own noise, divided by that gain, is left out.
    frequency, (output, referred) = spectrum(folder / "comparator_noise.txt",
                                             ["onoise_spectrum", "inoise_spectrum"])
    gain_squared = output / referred
    if abs(gain_squared[1] / gain_squared[0] - 1) > 0.01:
        raise NoiseError("the preamplifier's gain is not flat at the lowest frequencies")
    preamp_gain = math.sqrt(gain_squared[0])
    comparator_frequency = frequency
    comparator_shape = gain_squared / gain_squared[0]
    comparator_at_vint = output / gain_squared[0]

    # INTEGRATOR
    # Noise at vint against vcm; the test current into sum gives the transimpedance and so Cint.
    frequency, (vint, transfer_referred) = spectrum(folder / "integrator_noise.txt",
                                                    ["onoise_spectrum", "inoise_spectrum"])
    transimpedance = math.sqrt(density_at(frequency, vint / transfer_referred, 1e3))
    cint = 1 / (2 * math.pi * 1e3 * transimpedance)
    # seen through the preamplifier, which filters what the latch samples
    integrator_seen = vint * interpolate(comparator_frequency, comparator_shape, frequency)

    # SENSOR CAPACITANCE
    # The sensor node leaves dump for sum at the start of each run-up, so the sensor's capacitance
    # carries dump against sum into sum once a conversion: one sample a conversion, hence half the
    # difference window, whose low-frequency cut leaves out the fixed pedestal.
    frequency_dump, (dump,) = spectrum(folder / "dump_noise.txt", ["onoise_spectrum"])

    # REFERENCE
    # Flicker noise below the sweep's 1 Hz counts as drift; each decade lower would add about 6% to
    # this part's variance.
    frequency_ref, (sink_volts,) = spectrum(folder / "reference_noise.txt", ["onoise_spectrum"])
    sink = sink_volts / SINK_TRANSIMPEDANCE**2

    # CHARGE OVER A CONVERSION
    # Integrator and comparator errors enter as a difference of the two held levels; the reference
    # current is integrated over a full-scale run-down. The charge an error at vint stands for is
    # Cint times it, since the noise gain of the loop is already in the vint spectrum.
    ota_lsb = cint * math.sqrt(windowed_integral(frequency, integrator_seen, CONVERSION, "difference"))
    ota_lsb /= LSB_COULOMB
    cmp_lsb = cint * math.sqrt(windowed_integral(comparator_frequency, comparator_at_vint, CONVERSION,
                                                 "difference")) / LSB_COULOMB
    ref_lsb = math.sqrt(windowed_integral(frequency_ref, sink, RUNDOWN, "integral")) / LSB_COULOMB
    dump_lsb = SENSOR_CAPACITANCE * math.sqrt(
        windowed_integral(frequency_dump, dump, CONVERSION, "difference") / 2) / LSB_COULOMB

    # densities at 10 kHz, the comparator's at 100 kHz, flicker at 10 Hz; single samples for the
    # datasheet
    return Estimate(
        total_lsb=math.sqrt(ota_lsb**2 + cmp_lsb**2 + ref_lsb**2 + dump_lsb**2),
        integrator_lsb=ota_lsb,
        comparator_lsb=cmp_lsb,
        reference_lsb=ref_lsb,
        dump_lsb=dump_lsb,
        integrator_density=math.sqrt(density_at(frequency, vint, 1e4)),
        integrator_sampled=math.sqrt(trapezoid(integrator_seen, frequency)),
        comparator_density=math.sqrt(density_at(comparator_frequency, comparator_at_vint, 1e5)),
        comparator_sampled=math.sqrt(trapezoid(comparator_at_vint, comparator_frequency)),
        preamp_gain=preamp_gain,
        reference_density=math.sqrt(density_at(frequency_ref, sink, 1e4)),
        reference_flicker=math.sqrt(density_at(frequency_ref, sink, 10)),
        cint=cint,
        rppd_ratio=rppd_ratio,
    )
