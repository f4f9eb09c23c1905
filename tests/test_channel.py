import numpy as np
import pytest
from dual_slope import simulate
from felsic_ion.channel import pedestals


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
