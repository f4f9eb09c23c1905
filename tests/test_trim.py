import re
import subprocess
import sys
from pathlib import Path

import pytest

from dual_slope import integer_codes
from felsic_ion.trim import (CONVERSIONS, TARGET_GAIN, TrimError, code_for_gain, gain_at_31, read_record,
                             write_record)
from felsic_ion.waveform import WaveformError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "trim"
LOW, HIGH = CASES / "low_20na.csv", CASES / "high_160na.csv"
IREF_TARGET = 50e-9


def _write(path, current, iref_31, pedestal=0.7, trim_code=31, residue=0.5):
    """32 codes of the ideal converter with the residue carried, after a priming conversion."""
    codes = integer_codes([current] * (CONVERSIONS + 1), iref_31, pedestal, residue)[1:]
    write_record(path, current, trim_code, codes)
    return path


def _run(*paths):
    return subprocess.run([sys.executable, "-m", "felsic_ion.trim", *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True)


# The case files (tests/cases/trim/generate.py): Iref(31) 55 nA, pedestal 0.7 LSB, 64 I / 55 nA + 0.7
# is 23.973 at 20 nA and 186.882 at 160 nA; the mean codes read 23.96875 and 186.875.
# gain(31) = 162.90625 / 140 nA = 1.163616 per nA, 64 / 55 nA less 0.002%.
# 88 + c = 119 x 50 / 55 = 108.18: code 20, gain +0.17% (21 gives -0.75%).
# A gain off by 2 wants code 128 or -34 and code 0 as the reference point wants -8, all out of range;
# the swapped records are refused.
def test_known_answer_through_the_command():
    done = _run(LOW, HIGH)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["trim_code = 20", "gain_code31_per_na = 1.16362",
                                        "iref_code31_na = 55.001", "predicted_gain_error_pct = 0.167"]


def test_known_answer_through_the_functions():
    gain_31 = gain_at_31(read_record(LOW), read_record(HIGH))
    assert gain_31 == pytest.approx(64 / 55e-9, rel=4e-4)
    assert code_for_gain(gain_31) == 20


@pytest.mark.parametrize("residue", [0.01, 0.5, 1.0])
@pytest.mark.parametrize("current", [20e-9, 77.7e-9, 180e-9])
def test_the_mean_of_32_codes_lies_within_one_32nd_of_an_lsb(current, residue):
    codes = integer_codes([current] * CONVERSIONS, 53.3e-9, 0.4, residue)
    assert abs(sum(codes) / CONVERSIONS - (64 * current / 53.3e-9 + 0.4)) <= 1 / CONVERSIONS + 1e-12


@pytest.mark.parametrize("residue", [0.01, 0.33, 0.5, 0.77, 1.0])
def test_an_iref_12_percent_low_is_trimmed_within_half_a_step(tmp_path, residue):
    i0 = 44e-9                                  # 88 + c = 50 / 44 x 103.5 = 117.61: code 30
    iref_31 = i0 * 119 / 103.5
    low = read_record(_write(tmp_path / "low.csv", 20e-9, iref_31, residue=residue))
    high = read_record(_write(tmp_path / "high.csv", 180e-9, iref_31, residue=1.01 - residue))
    gain_31 = gain_at_31(low, high)
    assert gain_31 == pytest.approx(64 / iref_31, rel=4e-4)
    code = code_for_gain(gain_31)
    residual = IREF_TARGET / (i0 * (88 + code) / 103.5) - 1
    assert code == 30 and abs(residual) < 0.5 / (88 + code)


@pytest.mark.parametrize("iref_31", [50.5e-9, 54.1e-9, 57.5e-9, 62.0e-9, 66.3e-9])
def test_the_gain_from_two_means_lies_within_four_hundredths_of_a_percent(tmp_path, iref_31):
    for residue in (0.02, 0.5, 0.98):
        low = read_record(_write(tmp_path / "low.csv", 20e-9, iref_31, residue=residue))
        high = read_record(_write(tmp_path / "high.csv", 180e-9, iref_31, residue=1 - residue))
        assert abs(gain_at_31(low, high) * iref_31 / 64 - 1) < 4e-4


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
    "no header": "no header",
    "no valid column": "no column valid",
    "unknown column": "unknown column temperature",
    "31 rows": "31 conversions, 32 expected",
    "valid 0": "low.csv:12: valid 0",
    "ovr": "low.csv:16: over-range",
    "code 256": "code 256 outside 0 to 255",
    "far code": "codes 23 to 27 at one current",
    "two currents": "more than one tester current",
    "trim code 16": "trim code 16",
    "missing file": "no such file",
}


def _damaged(tmp_path, damage):
    path = tmp_path / "low.csv"
    if damage == "missing file":
        return path
    title, comment, header, *lines = LOW.read_text().splitlines()
    rows = [line.split(",") for line in lines]
    if damage == "non-number":
        rows[5][2] = "2A"
    elif damage == "missing column":
        del rows[7][4]
    elif damage == "no header":
        header = None
    elif damage == "no valid column":                 # the layout of release 0.3, fractional in valid's place
        header = header.replace("valid", "fractional")
    elif damage == "unknown column":
        header += ",temperature"
        rows = [row + ["27"] for row in rows]
    elif damage == "31 rows":
        del rows[-1]
    elif damage == "valid 0":
        rows[8][3] = "0"                        # line 12
    elif damage == "ovr":
        rows[12][4] = "1"                       # line 16
    elif damage == "code 256":
        rows[3][2] = "256"
    elif damage == "far code":
        rows[3][2] = "27"
    elif damage == "two currents":
        rows[9][0] = "2.1e-08"
    elif damage == "trim code 16":
        for row in rows:
            row[1] = "16"
    path.write_text("\n".join([title, comment, *[header] * (header is not None), *map(",".join, rows)]) + "\n")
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


def _with_fractional(source, path, values, first):
    """source with a fractional column of the given values, placed first or last."""
    title, comment, header, *lines = source.read_text().splitlines()
    join = (lambda row, extra: f"{extra},{row}") if first else (lambda row, extra: f"{row},{extra}")
    rows = [join(line, value) for line, value in zip(lines, values)]
    path.write_text("\n".join([title, comment, join(header, "fractional"), *rows]) + "\n")
    return path


@pytest.mark.parametrize("first", [True, False])
def test_a_fractional_column_is_never_read(tmp_path, first):
    """Fractional codes that would give twice the gain, or no number at all, change nothing."""
    low = _with_fractional(LOW, tmp_path / "low.csv", ["11.98"] * CONVERSIONS, first)
    high = _with_fractional(HIGH, tmp_path / "high.csv", ["n/a"] * CONVERSIONS, first)
    assert read_record(low).codes == read_record(LOW).codes
    assert gain_at_31(read_record(low), read_record(high)) == gain_at_31(read_record(LOW), read_record(HIGH))
    assert _run(low, high).stdout == _run(LOW, HIGH).stdout


def test_write_then_read_round_trips(tmp_path):
    codes = [100 + index % 2 for index in range(CONVERSIONS)]
    write_record(tmp_path / "record.csv", 1.234e-7, 31, codes, comment="two\nlines")
    record = read_record(tmp_path / "record.csv")
    assert (record.tester_current, record.trim_code) == (1.234e-7, 31)
    assert list(record.codes) == codes and record.mean_code == 100.5
