import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from felsic_ion.trim import (CONVERSIONS, TARGET_GAIN, TrimError, code_for_gain, gain_at_31, read_record,
                             write_record)
from felsic_ion.waveform import WaveformError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "trim"
LOW, HIGH = CASES / "low_20na.csv", CASES / "high_160na.csv"
IREF_TARGET = 50e-9


def _write(path, current, iref_31, pedestal=0.7, trim_code=31):
    """Codes 64 I / Iref + pedestal, dithered +-0.06 about the mean."""
    mean = 64 * current / iref_31 + pedestal
    fractional = [mean + 0.06 * (-1) ** index for index in range(CONVERSIONS)]
    write_record(path, current, trim_code, [math.floor(value) for value in fractional], fractional)
    return path


def _run(*paths):
    return subprocess.run([sys.executable, "-m", "felsic_ion.trim", *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True)


# Iref(31) 55 nA, pedestal 0.7 codes: F = 64 I / 55 nA + 0.7, 23.97 at 20 nA and 186.88 at 160 nA.
# gain(31) = 162.91 / 140 nA = 1.16364 per nA = 64 / 55 nA.
# 88 + c = 119 x 50 / 55 = 108.18: code 20, gain +0.17% (21 gives -0.75%).
# A gain off by 2 wants code 128 or -34 and code 0 as the reference point wants -8, all out of range;
# the swapped records are refused.
def test_known_answer_through_the_command():
    done = _run(LOW, HIGH)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["trim_code = 20", "gain_code31_per_na = 1.16364",
                                        "iref_code31_na = 55.000", "predicted_gain_error_pct = 0.168"]


def test_known_answer_through_the_functions():
    gain_31 = gain_at_31(read_record(LOW), read_record(HIGH))
    assert gain_31 == pytest.approx(64 / 55e-9, rel=1e-5)
    assert code_for_gain(gain_31) == 20


def test_an_iref_12_percent_low_is_trimmed_within_half_a_percent(tmp_path):
    i0 = 44e-9                                  # 88 + c = 50 / 44 x 103.5 = 117.61: code 30
    iref_31 = i0 * 119 / 103.5
    low = read_record(_write(tmp_path / "low.csv", 20e-9, iref_31))
    high = read_record(_write(tmp_path / "high.csv", 160e-9, iref_31))
    code = code_for_gain(gain_at_31(low, high))
    residual = IREF_TARGET / (i0 * (88 + code) / 103.5) - 1
    assert code == 30 and abs(residual) < 0.005



@pytest.mark.parametrize("wanted, chosen", [(12.4, 12), (12.6, 13), (12.499, 13),   # 0.499/100 > 0.501/101
                                            (31.4, 31), (-0.4, 0)])
def test_the_code_nearest_in_gain_is_chosen(wanted, chosen):
    assert code_for_gain(TARGET_GAIN * (88 + wanted) / 119) == chosen


@pytest.mark.parametrize("wanted", [31.6, -0.6])
def test_a_gain_beyond_the_trim_range_fails(wanted):
    with pytest.raises(TrimError, match="out of trim range"):
        code_for_gain(TARGET_GAIN * (88 + wanted) / 119)


def test_swapped_records_fail():
    with pytest.raises(TrimError, match="swapped"):
        gain_at_31(read_record(HIGH), read_record(LOW))
    done = _run(HIGH, LOW)
    assert done.returncode != 0 and done.stdout == "" and "swapped" in done.stderr


def test_equal_currents_or_falling_codes_fail(tmp_path):
    with pytest.raises(TrimError, match="two tester currents"):
        gain_at_31(read_record(LOW), read_record(LOW))
    falling = read_record(_write(tmp_path / "high.csv", 160e-9, iref_31=1e-6))
    with pytest.raises(WaveformError, match="fall"):
        gain_at_31(read_record(LOW), falling)


DAMAGES = {                                     # damage: what the refusal says
    "non-number": "not a number",
    "missing column": "4 values for 5 columns",
    "no header": "header",
    "31 rows": "31 conversions, 32 expected",
    "ovr": "low.csv:15: over-range",
    "far fractional": "far from code",
    "two currents": "more than one tester current",
    "trim code 16": "trim code 16",
    "missing file": "no such file",
}


def _damaged(tmp_path, damage):
    path = tmp_path / "low.csv"
    if damage == "missing file":
        return path
    title, header, *lines = LOW.read_text().splitlines()
    rows = [line.split(",") for line in lines]
    if damage == "non-number":
        rows[5][3] = "24.O327"
    elif damage == "missing column":
        del rows[7][4]
    elif damage == "no header":
        header = None
    elif damage == "31 rows":
        del rows[-1]
    elif damage == "ovr":
        rows[12][4] = "1"                       # line 15
    elif damage == "far fractional":
        rows[3][3] = "26.5"
    elif damage == "two currents":
        rows[9][0] = "2.1e-08"
    elif damage == "trim code 16":
        for row in rows:
            row[1] = "16"
    path.write_text("\n".join([title, *[header] * (header is not None), *map(",".join, rows)]) + "\n")
    return path


@pytest.mark.parametrize("damage", DAMAGES)
def test_a_damaged_record_fails_in_the_functions(tmp_path, damage):
    with pytest.raises(WaveformError, match=re.escape(DAMAGES[damage])):
        gain_at_31(read_record(_damaged(tmp_path, damage)), read_record(HIGH))


@pytest.mark.parametrize("damage", DAMAGES)
def test_a_damaged_record_fails_in_the_command(tmp_path, damage):
    done = _run(_damaged(tmp_path, damage), HIGH)
    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr.startswith("trim: ") and DAMAGES[damage] in done.stderr


def test_write_then_read_round_trips(tmp_path):
    codes = list(range(100, 100 + CONVERSIONS))
    fractional = [code + 0.1 + index / 1000 for index, code in enumerate(codes)]
    write_record(tmp_path / "record.csv", 1.234e-7, 31, codes, fractional)
    record = read_record(tmp_path / "record.csv")
    assert (record.tester_current, record.trim_code) == (1.234e-7, 31)
    assert list(record.codes) == codes and list(record.fractional) == fractional
