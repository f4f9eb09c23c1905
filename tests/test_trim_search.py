import pytest

from felsic_ion.trim_search import nearest_code, read_resistor, read_search, span_figures, steps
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


def _designed(i_r=1e-6, units=88, diode=104):
    """Iref of the reference as designed: I_R (units + code)/(diode x 20)."""
    return {code: i_r * (units + code) / (diode * 20) for code in range(32)}


def test_span_figures_known_answer():
    figures = span_figures(_designed(), 1e-6)
    assert figures["i0_na"] == pytest.approx(49.7596, abs=1e-3)      # 1 uA x 103.5/2080
    assert figures["code0_pct"] == pytest.approx(-14.976, abs=1e-3)  # 88/103.5 - 1
    assert figures["code31_pct"] == pytest.approx(14.976, abs=1e-3)  # 119/103.5 - 1
    assert figures["step_max_i0_pct"] == pytest.approx(0.9662, abs=1e-3)
    assert figures["step_max_target_pct"] == pytest.approx(0.9615, abs=1e-3)
    assert figures["step_min_pct"] == pytest.approx(100 / 118, abs=1e-3)
    assert figures["i0_error_pct"] == pytest.approx(0, abs=1e-9)
    # a sink 2% high, or the resistor's current given wrong by a factor of 2, shows in i0_error_pct
    high = {code: value * 1.02 for code, value in _designed().items()}
    assert span_figures(high, 1e-6)["i0_error_pct"] == pytest.approx(2.0, abs=1e-6)
    assert span_figures(_designed(), 2e-6)["i0_error_pct"] == pytest.approx(-50.0, abs=1e-6)


@pytest.mark.parametrize("wide", [2, 28])
def test_span_figures_find_the_largest_step_wherever_it_lies(wide):
    currents = _designed()
    for code in range(wide + 1, 32):
        currents[code] += 0.5e-9                  # one step 0.5 nA wider than the rest
    figures = span_figures(currents, 1e-6)
    assert figures["step_max_target_pct"] == pytest.approx((0.48077 + 0.5) / 50 * 100, abs=1e-3)


def test_span_figures_give_a_falling_step_as_negative():
    currents = _designed()
    currents[20], currents[21] = currents[21], currents[20]
    assert span_figures(currents, 1e-6)["step_min_pct"] < 0


@pytest.mark.parametrize("line", ["", "trim_resistor 1.0x-06\n", "trim_resistor -1e-6\n",
                                  "trim_resistor 1e-6\ntrim_resistor 1e-6\n"])
def test_read_resistor_refuses_a_missing_garbled_or_repeated_line(line):
    with pytest.raises(WaveformError):
        read_resistor("ngspice chatter\n" + line)


def test_read_resistor_reads_its_line_beside_the_search():
    text = "trim_resistor 1.0123E-06\n" + _log(_currents())
    assert read_resistor(text) == pytest.approx(1.0123e-6)
    assert len(read_search(text)) == 32
