import pytest

from felsic_ion.trim import nearest_code, read_search, steps
from felsic_ion.waveform import WaveformError


def _currents(step=0.01, low=0.85):
    return {code: 50e-9 * (low + step * code) for code in range(32)}


def test_nearest_code_known_answer():
    assert nearest_code(_currents()) == 15          # 0.85 + 0.15 = 1.00
    assert nearest_code(_currents(low=0.80)) == 20


@pytest.mark.parametrize("below, above, chosen", [(0.996, 1.010, 14), (0.990, 1.004, 15)])
def test_nearest_code_takes_the_nearer_of_two_unequal_neighbours_in_either_order(below, above, chosen):
    currents = {code: 50e-9 * (below - 0.01 * (14 - code)) for code in range(15)}
    currents |= {code: 50e-9 * (above + 0.01 * (code - 15)) for code in range(15, 32)}
    assert nearest_code(currents) == chosen


def test_nearest_code_refuses_a_missing_code_or_a_falling_current():
    currents = _currents()
    del currents[7]
    with pytest.raises(WaveformError):
        nearest_code(currents)
    currents = _currents()
    currents[7], currents[8] = currents[8], currents[7]
    with pytest.raises(WaveformError):
        nearest_code(currents)


def _log(currents):
    return "\n".join(f"trim_search {code} {value:.6E}" for code, value in currents.items()) + "\n"


def test_read_search_reads_every_code_in_any_order():
    currents = _currents()
    found = read_search("ngspice chatter\n" + _log(dict(reversed(list(currents.items())))))
    assert found == pytest.approx(currents, rel=1e-6)
    assert steps(found)[0] == pytest.approx(0.01 / 0.85, rel=1e-4)


@pytest.mark.parametrize("damage", ["drop", "twice", "garble", "negative"])
def test_read_search_refuses_a_damaged_log(damage):
    lines = _log(_currents()).splitlines()
    if damage == "drop":
        del lines[5]
    elif damage == "twice":
        lines.append(lines[3])
    elif damage == "garble":
        lines[4] = "trim_search 4 4.6x-08"
    else:
        lines[4] = "trim_search 4 -4.6E-08"
    with pytest.raises(WaveformError):
        read_search("\n".join(lines))
