import numpy as np
import pytest

from felsic_ion import model, trim
from felsic_ion.spice import BenchError
from felsic_ion.waveform import WaveformError

PERIOD = 250e-9
STEP = 3.9e-3                 # vint's rise a run-down clock
IREF = 50e-9


def _pulses(time, spans, level=1.2):
    out = np.zeros_like(time)
    for start, end in spans:
        out[(time >= start * PERIOD) & (time < end * PERIOD)] = level
    return out


def _pedestal_table(first=0.45, second=0.3, long_clocks=8, order=((6, 70), (76, 140)), wobble=2e-3):
    """Two zero-input conversions (up, then one clock of dn) and a long dn, with vint - sum as the
    charge says, and vcm wobbling under both vint and sum."""
    time = np.arange(0, 160 * PERIOD, PERIOD / 50)
    (up1, dn1), (up2, dn2) = order
    up = _pulses(time, [(up1, dn1), (up2, dn2)])
    dn = _pulses(time, [(dn1, dn1 + 1), (dn2, dn2 + 1), (144, 144 + long_clocks)])
    charge = np.zeros_like(time)
    for start, packet in ((up1, first), (up2, second)):
        charge -= packet * STEP * (time >= start * PERIOD)
    charge += STEP * np.cumsum(dn > 0.6) * (time[1] - time[0]) / PERIOD
    vcm = 1.5 + wobble * np.sin(time / 7e-6)
    return {"time": time, "up": up, "dn": dn, "vint": vcm + 0.01 + charge, "sum": vcm, "vcm": vcm,
            "iref": np.full_like(time, IREF)}


def test_pedestal_known_answer_from_vint_less_sum():
    parameters, figures = model.pedestal_parameters(_pedestal_table())
    assert figures["pedestal_lsb"] == pytest.approx(0.3, abs=0.01)
    assert figures["pedestal_first_lsb"] == pytest.approx(0.45, abs=0.01)
    assert parameters["pedestal"] == pytest.approx(0.3 * IREF * PERIOD, rel=0.03)
    assert parameters["cint"] == pytest.approx(IREF * PERIOD / STEP, rel=0.01)


def test_pedestal_unequal_packets_in_either_order_keep_the_second():
    _, figures = model.pedestal_parameters(_pedestal_table(first=0.2, second=0.45))
    assert figures["pedestal_lsb"] == pytest.approx(0.45, abs=0.01)
    _, figures = model.pedestal_parameters(_pedestal_table(first=0.45, second=0.2))
    assert figures["pedestal_lsb"] == pytest.approx(0.2, abs=0.01)


def test_pedestal_refuses_a_missing_run_down_or_a_falling_step():
    table = _pedestal_table()
    table["dn"][table["time"] > 143 * PERIOD] = 0
    with pytest.raises(WaveformError):
        model.pedestal_parameters(table)
    table = _pedestal_table()
    table["vint"] = 2 * table["sum"] - table["vint"]
    with pytest.raises(WaveformError):
        model.pedestal_parameters(table)


def _comparator_table(offset=-0.13e-3, fall_delay=10e-9, rise_delay=12e-9, flips=None):
    """Three 1 mV decisions (+, -, +) and a ramp of 24 from -3 mV, 0.25 mV a clock."""
    time = np.arange(0, 28.5 * PERIOD, 0.2e-9)
    edges = (np.arange(27) + 1.5) * PERIOD
    clk = np.where((time % PERIOD) < PERIOD / 2, 3.3, 0.0)
    clk[time < PERIOD] = 3.3
    difference = [1e-3, -1e-3, 1e-3] + [-3e-3 + 0.25e-3 * k for k in range(24)]
    decisions = flips if flips is not None else [value > offset for value in difference]
    inp = np.full_like(time, 1.5)
    cmp = np.zeros_like(time)
    for edge, value, high in zip(edges, difference, decisions):
        inp[time > edge - PERIOD / 2] = 1.5 + value
        delay = rise_delay if high else fall_delay
        cmp[time > edge + delay] = 1.2 if high else 0.0
    return {"time": time, "clk_hv": clk, "inp": inp, "inn": np.full_like(time, 1.5), "cmp": cmp}


def test_comparator_known_answer():
    found = model.comparator_parameters(_comparator_table(), 3.3, 1.2)
    assert found["cmp_offset"] == pytest.approx(-0.125e-3, abs=1e-6)
    assert found["cmp_delay"] == pytest.approx(12e-9, abs=0.3e-9)


@pytest.mark.parametrize("fall, rise", [(10e-9, 14e-9), (14e-9, 10e-9)])
def test_comparator_delay_is_the_later_flip_in_either_order(fall, rise):
    found = model.comparator_parameters(_comparator_table(fall_delay=fall, rise_delay=rise), 3.3, 1.2)
    assert found["cmp_delay"] == pytest.approx(14e-9, abs=0.3e-9)


def test_comparator_refuses_a_ramp_that_flips_twice_or_never():
    difference = [1e-3, -1e-3, 1e-3] + [-3e-3 + 0.25e-3 * k for k in range(24)]
    twice = [value > 0 for value in difference]
    twice[20] = False
    with pytest.raises(WaveformError):
        model.comparator_parameters(_comparator_table(flips=twice), 3.3, 1.2)
    never = [True, False, True] + [False] * 24
    with pytest.raises(WaveformError):
        model.comparator_parameters(_comparator_table(flips=never), 3.3, 1.2)


def _parameters(path, iref_mid=IREF, pedestal_lsb=0.0):
    law = {f"iref_{code}": iref_mid * (88 + code) / 103.5 for code in range(32)}
    model.write_parameters(path, law | {"cint": 3.2e-12, "vcm": 1.5, "cmp_offset": -0.13e-3, "cmp_delay": 10e-9,
                                        "pedestal": pedestal_lsb * IREF * PERIOD})
    return path


def test_model_conversions_give_64_iin_over_iref_plus_the_pedestal(tmp_path):
    path = _parameters(tmp_path / "parameters.txt", pedestal_lsb=0.3)
    currents = [20e-9, 20e-9, 100e-9, 180e-9]
    records = model.run(tmp_path, path, 16, currents)
    iref = IREF * (88 + 16) / 103.5
    for record, current in zip(records, currents[1:]):
        expected = 64 * current / iref + 0.3 * IREF / iref
        assert record.fractional == pytest.approx(expected, abs=2e-3)
        assert abs(record.code - expected) < 1.5


def test_model_run_refuses_a_missing_parameter_or_a_garbled_file(tmp_path):
    with pytest.raises(BenchError, match="no model parameter"):
        model.write_parameters(tmp_path / "short.txt", {"cint": 3.2e-12})
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("cint three\n")
    with pytest.raises(BenchError, match="a garbled line in .*garbled.txt"):
        model.run(tmp_path, garbled, 16, [20e-9, 20e-9])
    with pytest.raises(BenchError, match="cannot open .*absent.txt"):
        model.run(tmp_path, tmp_path / "absent.txt", 16, [20e-9, 20e-9])


def test_model_run_refuses_a_model_that_is_not_built(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "MODEL", tmp_path / "absent.vvp")
    with pytest.raises(BenchError, match=r"absent.vvp is not built \(make model\)"):
        model.run(tmp_path, _parameters(tmp_path / "parameters.txt"), 16, [20e-9, 20e-9])


def test_trim_on_the_model_brings_a_12_percent_low_reference_within_half_a_percent(tmp_path):
    path = _parameters(tmp_path / "parameters.txt", iref_mid=44e-9, pedestal_lsb=0.3)
    low, high = model.trim_records(tmp_path, path)
    assert low.read_text().splitlines()[2] == "tester_current_a,trim_code,code,valid,ovr"
    gain_31 = trim.gain_at_31(trim.read_record(low), trim.read_record(high))
    assert gain_31 == pytest.approx(64 / (44e-9 * 119 / 103.5), rel=4e-4)
    code = trim.code_for_gain(gain_31)
    assert code == 30
    assert abs(44e-9 * (88 + code) / 103.5 / 50e-9 - 1) < 0.005
    assert model.trimmed(tmp_path / "tool", path)[0] == 30
