import math

import numpy as np
import pytest

import bench_module

noise_post = bench_module.load("noise_post")

FREQUENCY = np.geomspace(1, 1e9, 181)


def test_white_current_over_a_run_down_gives_s_t_over_2():
    density = np.full_like(FREQUENCY, 1e-26)
    found = noise_post.windowed_integral(FREQUENCY, density, 64e-6, "integral")
    assert found == pytest.approx(1e-26 * 64e-6 / 2, rel=2e-3)


def test_one_pole_noise_sampled_twice_gives_twice_its_variance():
    corner = 1e6
    density = 1e-15 / (1 + (FREQUENCY / corner) ** 2)
    single = 1e-15 * math.pi * corner / 2
    found = noise_post.windowed_integral(FREQUENCY, density, 80.5e-6, "difference")
    assert found == pytest.approx(2 * single, rel=5e-3)


def test_flicker_noise_cancels_in_the_difference_but_not_in_the_integral():
    density = 1e-12 / FREQUENCY
    difference = noise_post.windowed_integral(FREQUENCY, density, 80.5e-6, "difference")
    integral = noise_post.windowed_integral(FREQUENCY, density, 80.5e-6, "integral")
    # for 1/f the difference window is 2 K (ln(2 pi f_high T) + Euler's constant) roughly
    assert difference == pytest.approx(2e-12 * (math.log(2 * math.pi * 1e9 * 80.5e-6) + 0.5772), rel=0.02)
    assert integral > 80.5e-6**2 * 1e-12 * math.log(1e3)


def test_unknown_window_is_refused():
    with pytest.raises(ValueError):
        noise_post.windowed_integral(FREQUENCY, np.ones_like(FREQUENCY), 1e-6, "sum")


def write_table(path, rows):
    path.write_text("frequency onoise_spectrum\n" + "".join(f"{f} {v}\n" for f, v in rows))


def test_a_negative_density_is_refused(tmp_path):
    write_table(tmp_path / "s.txt", [(1, 1e-15), (10, -1e-15), (100, 1e-15)])
    with pytest.raises(noise_post.NoiseError, match="not positive"):
        noise_post.spectrum(tmp_path / "s.txt", ["onoise_spectrum"])


def test_a_nan_density_and_a_missing_file_are_refused(tmp_path):
    write_table(tmp_path / "s.txt", [(1, 1e-15), (10, float("nan")), (100, 1e-15)])
    with pytest.raises(noise_post.NoiseError):
        noise_post.spectrum(tmp_path / "s.txt", ["onoise_spectrum"])
    with pytest.raises(noise_post.NoiseError, match="no such file"):
        noise_post.spectrum(tmp_path / "absent.txt", ["onoise_spectrum"])


def write_raw(path, parts):
    lines = ["Title: test", "No. Variables: %d" % len(parts), "No. Points: 1", "Variables:"]
    lines += [f"\t{number}\t{name}\tvoltage^2" for number, name in enumerate(parts)]
    values = [f"{value:.6e}" for value in parts.values()]
    lines += ["Values:", f" 0\t{values[0]}"] + [f"\t{value}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_negative_parts_are_found_with_their_share(tmp_path):
    write_raw(tmp_path / "p.raw", {"onoise_total": 1.0, "onoise_total_n.xa.m1": 1.02,
                                   "onoise_total_n.xb.m2": -0.02, "inoise_total_n.xb.m2": -5.0})
    bad, share = noise_post.negative_parts(tmp_path / "p.raw")
    assert list(bad) == ["onoise_total_n.xb.m2"]
    assert share == pytest.approx(0.02)


def test_a_garbled_rawfile_is_refused(tmp_path):
    (tmp_path / "p.raw").write_text("Variables:\n\t0\tonoise_total\tvoltage^2\nValues:\n 0\tabc\n")
    with pytest.raises(noise_post.NoiseError):
        noise_post.negative_parts(tmp_path / "p.raw")
    (tmp_path / "q.raw").write_text("nothing here\n")
    with pytest.raises(noise_post.NoiseError):
        noise_post.negative_parts(tmp_path / "q.raw")
