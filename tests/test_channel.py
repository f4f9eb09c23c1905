import numpy as np
import pytest
from dual_slope import judged_table, simulate
from felsic_ion.channel import PERIOD, judged_conversions, pedestals, read_channel
from felsic_ion.waveform import WaveformError


def _cut(table, end):
    keep = table["time"] <= end
    return {name: values[keep] for name, values in table.items()}


def _with_vcm(table):
    return table | {"vcm": np.full_like(table["time"], 1.5)}


def test_pedestals_of_an_ideal_channel_and_a_cut_run_up_that_still_gives_its_held_level():
    # priming at 20 nA (25.6 LSB of run-up charge, which the figure counts), then zero inputs: no
    # pedestal in an ideal channel
    table, _ = simulate([20e-9, 0, 0, 0])
    whole = pedestals(_with_vcm(table), 0.6)
    assert len(whole) == 3
    assert [charge for _, charge in whole] == pytest.approx([25.6, 0, 0], abs=0.05)
    # cut 2 clocks into the fourth run-up: that conversion is incomplete, but its held level closes
    # the third conversion's balance
    up = table["up"] > 0.6
    fourth = np.nonzero(np.diff(up.astype(int)) == 1)[0][3]
    cut = pedestals(_with_vcm(_cut(table, table["time"][fourth] + 500e-9)), 0.6)
    assert len(cut) == 3
    assert [charge for _, charge in cut] == pytest.approx([charge for _, charge in whole], abs=1e-9)
    assert [code for code, _ in cut] == [code for code, _ in whole]


def test_pedestals_need_a_following_run_up():
    table, _ = simulate([20e-9, 0, 0, 0])
    up = table["up"] > 0.6
    fourth = np.nonzero(np.diff(up.astype(int)) == 1)[0][3]
    cut = pedestals(_with_vcm(_cut(table, table["time"][fourth] - 300e-9)), 0.6)
    assert len(cut) == 2


def test_judged_conversions_known_answer():
    # 20 nA twice and 180 nA against 50 nA: 25.6 and 230.4 LSB; a factor of 2 in Iref or swapped
    # currents would move the ideal codes by tens of LSB. The first conversion has no trip level
    # before it, so no fractional code.
    table, codes = judged_table([20e-9, 20e-9, 180e-9])
    records = judged_conversions(table, 0.6)
    assert [record.code for record in records] == codes
    assert [record.ideal for record in records] == pytest.approx([25.6, 25.6, 230.4], abs=1e-6)
    assert records[0].fractional is None
    assert [record.fractional for record in records[1:]] == pytest.approx([25.6, 230.4], abs=0.05)
    assert [record.iin for record in records] == pytest.approx([20e-9, 20e-9, 180e-9], rel=1e-6)
    assert [record.high_input for record in records] == [False, False, False]


def test_judged_conversions_refuse_a_reference_current_of_the_wrong_sign():
    table, _ = judged_table([20e-9, 20e-9, 180e-9])
    table["iref"] = -table["iref"]
    with pytest.raises(WaveformError, match="wrong sign"):
        judged_conversions(table, 0.6)


def test_read_channel_fails_on_a_missing_column(tmp_path):
    path = tmp_path / "channel.txt"
    path.write_text("time clk xcore.up\n0 0 0\n1e-9 0 0\n2e-9 0 0\n")
    with pytest.raises(WaveformError, match="no column"):
        read_channel(path)
