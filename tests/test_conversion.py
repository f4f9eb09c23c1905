import numpy as np
import pytest

from dual_slope import PERIOD, simulate
from felsic_ion import conversion
from felsic_ion.waveform import WaveformError, read_table

THRESHOLD = 0.6


def fractional(table):
    return [c.fractional for c in conversion.fractional_codes(table, THRESHOLD, PERIOD)]


def test_fractional_code_is_64_iin_over_iref_with_a_trip_below_vcm():
    table, _ = simulate([20e-9, 20e-9, 180e-9, 180e-9], vtrip=1.497)
    found = fractional(table)
    assert found[0] is None
    assert found[1:] == pytest.approx([25.6, 230.4, 230.4], abs=0.02)


def test_a_run_down_too_short_for_the_common_level_leaves_two_codes_unmeasured():
    table, codes = simulate([20e-9, 1e-9, 20e-9, 20e-9], vtrip=1.497)
    assert 1 <= codes[1] <= 2
    found = fractional(table)
    assert found[:3] == [None, None, None]
    assert found[3] == pytest.approx(25.6, abs=0.02)


def test_counted_codes_carry_the_residue():
    table, codes = simulate([20e-9] * 5)
    counted = [c.clocks for c in conversion.phases(table, THRESHOLD, PERIOD)]
    assert counted == codes
    assert sum(codes[1:]) == pytest.approx(4 * 25.6, abs=1.0)


def test_vcm_moving_under_vint_and_sum_leaves_the_fractional_code():
    table, _ = simulate([20e-9, 20e-9, 180e-9], vtrip=1.497)
    still = fractional(table)
    wobble = 2e-3 * np.sin(table["time"] / 7e-6)
    table["vint"] = table["vint"] + wobble
    table["sum"] = table["sum"] + wobble
    assert fractional(table)[1:] == pytest.approx(still[1:], abs=1e-3)
    table["sum"] = table["sum"] - wobble
    assert fractional(table)[1:] != pytest.approx(still[1:], abs=0.05)


def test_no_sum_column_fails():
    table, _ = simulate([20e-9, 20e-9])
    del table["sum"]
    with pytest.raises(WaveformError):
        fractional(table)


def test_a_wrong_clock_period_is_caught():
    table, _ = simulate([20e-9, 180e-9])
    with pytest.raises(WaveformError):
        conversion.fractional_codes(table, THRESHOLD, 2 * PERIOD)


def test_a_swapped_edge_gives_another_answer():
    table, _ = simulate([100e-9, 100e-9])
    right = fractional(table)[1]
    table["clk"] = table["clk"].max() - table["clk"]
    with pytest.raises(WaveformError):
        fractional(table)
    assert right == pytest.approx(128.0, abs=0.02)


def test_common_level_takes_the_lower_held_level_in_either_order():
    rising, _ = simulate([20e-9, 30e-9], vtrip=1.497)
    falling, _ = simulate([30e-9, 20e-9], vtrip=1.497)
    assert fractional(rising)[1] == pytest.approx(38.4, abs=0.02)
    assert fractional(falling)[1] == pytest.approx(25.6, abs=0.02)


def test_mean_over_a_window():
    table = {"time": np.linspace(0, 1e-6, 101), "i": np.linspace(0, 2e-9, 101)}
    assert conversion.mean_over(table, "i", 0, 1e-6) == pytest.approx(1e-9)
    assert conversion.mean_over(table, "i", 0.5e-6, 1e-6) == pytest.approx(1.5e-9)
    with pytest.raises(WaveformError):
        conversion.mean_over(table, "i", 0, 2e-6)


def test_valid_codes_read_the_pins():
    time = np.linspace(0, 1e-6, 1001)
    valid = np.where((time > 0.4e-6) & (time < 0.6e-6), 1.2, 0.0)
    table = {"time": time, "valid": valid, "ovr": np.zeros_like(time)}
    for bit in range(8):
        table[f"code{bit}"] = np.full_like(time, 1.2 if (200 >> bit) & 1 else 0.0)
    assert [code for _, code, _ in conversion.valid_codes(table, THRESHOLD)] == [200]


def test_read_table(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("time v(a) i(b)\n0 1 2\n1e-9 1.5 2.5\n2e-9 2 3\n")
    table = read_table(path, ["v(a)"])
    assert table["v(a)"][1] == 1.5


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n0 1\n",
    "time v(a)\n0 1\n1e-9 x\n2e-9 2\n",
    "time v(a)\n0 1\n1e-9\n2e-9 2\n",
    "time v(a)\n0 1\n0 1\n2e-9 2\n",
    "time v(a)\n0 1\n1e-9 nan\n2e-9 2\n",
])
def test_read_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_table(path)


def test_read_table_refuses_missing_file_and_column(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "none.txt")
    path = tmp_path / "short.txt"
    path.write_text("time v(a)\n0 1\n1e-9 1\n2e-9 2\n")
    with pytest.raises(WaveformError):
        read_table(path, ["v(b)"])


def _kick_table(steps):
    """A 4 MHz clock and vcm at 1.5 V with a step of steps[k] volts for 20 ns after falling edge k."""
    time = np.arange(0, 2e-6, 1e-9)
    clk = np.where((time % 250e-9) < 125e-9, 1.2, 0.0)
    vcm = np.full_like(time, 1.5)
    for k, size in enumerate(steps):
        edge = k * 250e-9 + 125e-9
        vcm[(time > edge) & (time < edge + 20e-9)] += size
    return {"time": time, "clk": clk, "vcm": vcm}


@pytest.mark.parametrize("steps", [[0.5e-3, -1.2e-3, 0.3e-3], [0.3e-3, 0.5e-3, -1.2e-3]])
def test_kickback_takes_the_largest_step_in_either_order(steps):
    table = _kick_table(steps + [0, 0, 0, 0, 0])
    assert conversion.kickback(table, 0.6, 0, 2e-6) == pytest.approx(1.2e-3, rel=1e-6)


def test_kickback_leaves_out_edges_outside_the_run_down_and_slow_drift():
    table = _kick_table([5e-3, 0.4e-3, 0, 0, 0, 0, 0])
    assert conversion.kickback(table, 0.6, 300e-9, 2e-6) == pytest.approx(0.4e-3, rel=1e-6)
    table["vcm"][table["time"] > 1.45e-6] += 2e-3        # a step 75 ns after an edge, outside its window
    assert conversion.kickback(table, 0.6, 300e-9, 2e-6) == pytest.approx(0.4e-3, rel=1e-6)


def test_kickback_fails_without_vcm_or_edges():
    table = _kick_table([1e-3])
    with pytest.raises(WaveformError):
        conversion.kickback({k: v for k, v in table.items() if k != "vcm"}, 0.6, 0, 2e-6)
    with pytest.raises(WaveformError):
        conversion.kickback(table, 0.6, 130e-9, 200e-9)
