import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from felsic_ion import noise

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.geomspace(1, 1e9, 181)


def test_white_current_over_a_run_down_gives_s_t_over_2():
    density = np.full_like(FREQUENCY, 1e-26)
    found = noise.windowed_integral(FREQUENCY, density, 64e-6, "integral")
    assert found == pytest.approx(1e-26 * 64e-6 / 2, rel=2e-3)


def test_one_pole_noise_sampled_twice_gives_twice_its_variance():
    corner = 1e6
    density = 1e-15 / (1 + (FREQUENCY / corner) ** 2)
    single = 1e-15 * math.pi * corner / 2
    found = noise.windowed_integral(FREQUENCY, density, 80.5e-6, "difference")
    assert found == pytest.approx(2 * single, rel=5e-3)


def test_flicker_noise_cancels_in_the_difference_but_not_in_the_integral():
    density = 1e-12 / FREQUENCY
    difference = noise.windowed_integral(FREQUENCY, density, 80.5e-6, "difference")
    integral = noise.windowed_integral(FREQUENCY, density, 80.5e-6, "integral")
    # for 1/f the difference window is 2 K (ln(2 pi f_high T) + Euler's constant) roughly
    assert difference == pytest.approx(2e-12 * (math.log(2 * math.pi * 1e9 * 80.5e-6) + 0.5772), rel=0.02)
    assert integral > 80.5e-6**2 * 1e-12 * math.log(1e3)


def test_unknown_window_is_refused():
    with pytest.raises(ValueError):
        noise.windowed_integral(FREQUENCY, np.ones_like(FREQUENCY), 1e-6, "sum")


def write_table(path, rows):
    path.write_text("frequency onoise_spectrum\n" + "".join(f"{f} {v}\n" for f, v in rows))


def test_a_negative_density_is_refused(tmp_path):
    write_table(tmp_path / "s.txt", [(1, 1e-15), (10, -1e-15), (100, 1e-15)])
    with pytest.raises(noise.NoiseError, match="not positive"):
        noise.spectrum(tmp_path / "s.txt", ["onoise_spectrum"])


def test_a_nan_density_and_a_missing_file_are_refused(tmp_path):
    write_table(tmp_path / "s.txt", [(1, 1e-15), (10, float("nan")), (100, 1e-15)])
    with pytest.raises(noise.NoiseError):
        noise.spectrum(tmp_path / "s.txt", ["onoise_spectrum"])
    with pytest.raises(noise.NoiseError, match="no such file"):
        noise.spectrum(tmp_path / "absent.txt", ["onoise_spectrum"])


def write_raw(path, parts):
    lines = ["Title: test", "No. Variables: %d" % len(parts), "No. Points: 1", "Variables:"]
    lines += [f"\t{number}\t{name}\tvoltage^2" for number, name in enumerate(parts)]
    values = [f"{value:.6e}" for value in parts.values()]
    lines += ["Values:", f" 0\t{values[0]}"] + [f"\t{value}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_negative_parts_are_found_with_their_share(tmp_path):
    write_raw(tmp_path / "p.raw", {"onoise_total": 1.0, "onoise_total_n.xa.m1": 1.02,
                                   "onoise_total_n.xb.m2": -0.02, "inoise_total_n.xb.m2": -5.0})
    bad, share = noise.negative_parts(tmp_path / "p.raw")
    assert list(bad) == ["onoise_total_n.xb.m2"]
    assert share == pytest.approx(0.02)


def test_a_garbled_rawfile_is_refused(tmp_path):
    (tmp_path / "p.raw").write_text("Variables:\n\t0\tonoise_total\tvoltage^2\nValues:\n 0\tabc\n")
    with pytest.raises(noise.NoiseError):
        noise.negative_parts(tmp_path / "p.raw")
    (tmp_path / "q.raw").write_text("nothing here\n")
    with pytest.raises(noise.NoiseError):
        noise.negative_parts(tmp_path / "q.raw")


# A run folder of white spectra: the deck's files with known answers
KELVIN = 300.15
RPPD = 500e3
CINT = 3.2e-12
PREAMP_GAIN = 10.0
VINT = (50e-9) ** 2           # V^2/Hz
COMPARATOR = (40e-9) ** 2     # V^2/Hz at vint
SINK = (80e-15) ** 2          # A^2/Hz
DUMP = (200e-9) ** 2          # V^2/Hz


def write_spectra(path, **columns):
    names = ["frequency", *columns]
    rows = np.column_stack([FREQUENCY, *[np.broadcast_to(value, FREQUENCY.shape) for value in columns.values()]])
    np.savetxt(path, rows, fmt="%.10e", header=" ".join(names), comments="")


def write_run(folder, offset_mv=0.1, negative=0.0):
    (folder / "operating_point.txt").write_text(
        "avdd rppd_ohm vint_offset_mv sink_na\n" f"3.3 {RPPD} {offset_mv} 50.0\n")
    for run in noise.RUNS:
        parts = {"onoise_total": 1.0, f"onoise_total_n.x{run}.m1": 1.0 + negative}
        if negative:
            parts[f"onoise_total_n.x{run}.m2"] = -negative
        write_raw(folder / f"{run}_parts.raw", parts)
    write_spectra(folder / "rppd_noise.txt", onoise_spectrum=4 * noise.BOLTZMANN * KELVIN * RPPD)
    write_spectra(folder / "comparator_noise.txt", onoise_spectrum=COMPARATOR * PREAMP_GAIN**2,
                  inoise_spectrum=COMPARATOR)
    write_spectra(folder / "integrator_noise.txt", onoise_spectrum=VINT,
                  inoise_spectrum=VINT * (2 * math.pi * FREQUENCY * CINT) ** 2)
    write_spectra(folder / "dump_noise.txt", onoise_spectrum=DUMP)
    write_spectra(folder / "reference_noise.txt", onoise_spectrum=SINK * noise.SINK_TRANSIMPEDANCE**2)


def run_bench(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": str(KELVIN - 273.15)}
    return subprocess.run([sys.executable, "benches/noise_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_white_spectra_known_answer_through_the_bench(tmp_path):
    write_run(tmp_path)
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "estimate from .noise at the held state; ngspice has no periodic noise analysis"
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines[1:])}
    assert list(figures) == ["noise_lsb_rms", "noise_ota_lsb", "noise_cmp_lsb", "noise_ref_lsb",
                             "noise_dump_lsb", "noise_negative_parts", "integrator_density_nv",
                             "integrator_sampled_uv", "comparator_density_nv", "comparator_sampled_uv",
                             "comparator_preamp_gain", "reference_density_fa", "reference_flicker_fa",
                             "cint_pf", "rppd_thermal_ratio"]
    assert figures["cint_pf"] == 3.2
    assert figures["rppd_thermal_ratio"] == 1.0
    assert figures["comparator_preamp_gain"] == 10.0
    assert figures["integrator_density_nv"] == 50.0
    assert figures["comparator_density_nv"] == 40.0
    assert figures["reference_density_fa"] == 80.0
    assert figures["reference_flicker_fa"] == 80.0
    assert figures["noise_negative_parts"] == 0
    # white noise sampled twice T apart: 2 S f_high, the window's mean of 2 over the band
    band = FREQUENCY[-1] - FREQUENCY[0]
    assert figures["noise_ota_lsb"] == pytest.approx(CINT * math.sqrt(2 * VINT * band) / noise.LSB_COULOMB,
                                                     rel=2e-3)
    assert figures["noise_cmp_lsb"] == pytest.approx(CINT * math.sqrt(2 * COMPARATOR * band)
                                                     / noise.LSB_COULOMB, rel=2e-3)
    # dump against sum, one sample a conversion: half that
    assert figures["noise_dump_lsb"] == pytest.approx(noise.SENSOR_CAPACITANCE * math.sqrt(DUMP * band)
                                                      / noise.LSB_COULOMB, rel=2e-3)
    # white current integrated over a full-scale run-down: S T / 2
    assert figures["noise_ref_lsb"] == pytest.approx(math.sqrt(SINK * noise.RUNDOWN / 2) / noise.LSB_COULOMB,
                                                     rel=2e-3)
    parts = [figures[name] for name in ("noise_ota_lsb", "noise_cmp_lsb", "noise_ref_lsb", "noise_dump_lsb")]
    assert figures["noise_lsb_rms"] == pytest.approx(math.sqrt(sum(part**2 for part in parts)), abs=2e-4)
    assert figures["integrator_sampled_uv"] == pytest.approx(math.sqrt(VINT * band) * 1e6, rel=1e-3)


def test_small_negative_parts_are_noted_and_counted_through_the_bench(tmp_path):
    write_run(tmp_path, negative=0.005)
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "noise_negative_parts = 4" in done.stdout.splitlines()
    assert done.stderr.splitlines() == [f"note: onoise_total_n.x{run}.m2 is negative" for run in sorted(noise.RUNS)]


@pytest.mark.parametrize("fault, message", [
    ({"offset_mv": 60.0}, "noise: vint is 60.0 mV from vcm at the operating point"),
    ({"negative": 0.02}, "noise: integrator: negative or nan noise parts ['onoise_total_n.xintegrator.m2'], "
                         "2.0% of the total"),
])
def test_a_faulty_run_fails_through_the_bench(tmp_path, fault, message):
    write_run(tmp_path, **fault)
    done = run_bench(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.strip() == message
