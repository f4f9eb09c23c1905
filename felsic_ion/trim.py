"""The trim code from two tester records of 32 conversions each, taken at trim code 31.

A record holds what a tester reads at the pins after each conversion: code[7:0], valid and ovr. With
the residue carried from one conversion to the next, a code is 64 Iin/Iref + pedestal + r(n-1) - r(n),
so the mean of N successive codes at one current is 64 Iin/Iref + pedestal within 1/N LSB:

    gain = (mean_high - mean_low) / (I_high - I_low)  codes per ampere, ideally 64 / Iref
    Iref(code) = Iref(31) (88 + code) / 119           xschem/reference.sch
    gain(code) = gain(31) 119 / (88 + code)

The pedestal cancels in the difference, and two means of 32 put the gain within about 0.04%. The
code chosen is the one whose gain lies nearest 64 / 50 nA. The records are taken at code 31, the
highest Iref, so that the high tester current stays below over-range across the whole trim span.

A record is a title line, a header naming the columns, and one row for each conversion. Further
lines that begin with '#' are comments. A fractional column, which no pin gives, may stand in the
header; it is never read.

    python3 -m felsic_ion.trim LOW.csv HIGH.csv
"""

import math
import sys
from pathlib import Path
from typing import NamedTuple

from .gain import IREF_NOMINAL, RUNUP_CLOCKS, gain
from .waveform import WaveformError

CONVERSIONS = 32
TRIM_CODES = 32
MEASURED_CODE = 31
FIXED_UNITS = 88                                # always-on trim units
TARGET_GAIN = RUNUP_CLOCKS / IREF_NOMINAL       # codes per ampere
CODE_MAX = 255
CODE_SPREAD = 2                                 # codes at one current; beyond, a garbled record
TITLE = "# felsic-ion conversion record"
COLUMNS = ("tester_current_a", "trim_code", "code", "valid", "ovr")
IGNORED = ("fractional",)


class TrimError(WaveformError):
    """A record the trim refuses, or a gain outside the trim range."""


class Record(NamedTuple):
    path: Path
    tester_current: float
    trim_code: int
    codes: tuple

    @property
    def mean_code(self):
        return sum(self.codes) / len(self.codes)


def write_record(path, tester_current, trim_code, codes, ovr=None, comment=None):
    """One tester current's conversions, each with valid, in the form read_record reads."""
    ovr = [0] * len(codes) if ovr is None else list(ovr)
    if len(codes) != len(ovr):
        raise TrimError(f"{path}: {len(codes)} codes and {len(ovr)} ovr flags")
    rows = [f"{float(tester_current)!r},{int(trim_code)},{int(code)},1,{int(flag)}" for code, flag in zip(codes, ovr)]
    comments = [f"# {line}" for line in comment.splitlines()] if comment else []
    Path(path).write_text("\n".join([TITLE, *comments, ",".join(COLUMNS), *rows]) + "\n")


def _header(path, line):
    names = [word.strip() for word in line.split(",")]
    missing = [name for name in COLUMNS if name not in names]
    unknown = [name for name in names if name not in COLUMNS + IGNORED]
    if missing or unknown or len(set(names)) != len(names):
        raise TrimError(f"{path}: the header '{line}' is not the columns {','.join(COLUMNS)}"
                        + (f" (no column {', '.join(missing)})" if missing else "")
                        + (f" (unknown column {', '.join(unknown)})" if unknown else ""))
    return {name: names.index(name) for name in COLUMNS}, len(names)


def _row(path, number, line, places, width):
    words = [word.strip() for word in line.split(",")]
    if len(words) != width:
        raise TrimError(f"{path}:{number}: {len(words)} values for {width} columns")
    try:
        current = float(words[places["tester_current_a"]])
        trim_code, code, valid, ovr = (int(words[places[name]]) for name in ("trim_code", "code", "valid", "ovr"))
    except ValueError:
        raise TrimError(f"{path}:{number}: not a number in '{line}'") from None
    if valid not in (0, 1) or ovr not in (0, 1):
        raise TrimError(f"{path}:{number}: valid {valid} and ovr {ovr}, each 0 or 1")
    if not valid:
        raise TrimError(f"{path}:{number}: valid 0, so the code is no conversion's; record codes with valid only")
    if ovr:
        raise TrimError(f"{path}:{number}: over-range (ovr = 1); the tester current is too high")
    if not math.isfinite(current):
        raise TrimError(f"{path}:{number}: the tester current is not finite")
    if not 0 <= code <= CODE_MAX:
        raise TrimError(f"{path}:{number}: code {code} outside 0 to {CODE_MAX}")
    return current, trim_code, code


def read_record(path, conversions=CONVERSIONS):
    """One tester current's conversions at one trim code; anything odd raises TrimError."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no such file")
    lines = [(number, line.strip()) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), start=1) if line.strip()]
    if not lines or lines[0][1] != TITLE:
        raise TrimError(f"{path}: the first line is not '{TITLE}'")
    lines = [(number, line) for number, line in lines[1:] if not line.startswith("#")]
    if not lines or not {word.strip() for word in lines[0][1].split(",")} & set(COLUMNS + IGNORED):
        raise TrimError(f"{path}: no header after the title, the columns {','.join(COLUMNS)}")
    places, width = _header(path, lines[0][1])

    rows = [_row(path, number, line, places, width) for number, line in lines[1:]]
    if len(rows) != conversions:
        raise TrimError(f"{path}: {len(rows)} conversions, {conversions} expected")
    currents, trim_codes, codes = zip(*rows)
    if len(set(currents)) != 1:
        raise TrimError(f"{path}: more than one tester current")
    if len(set(trim_codes)) != 1:
        raise TrimError(f"{path}: more than one trim code")
    if not currents[0] > 0 or not 0 <= trim_codes[0] < TRIM_CODES:
        raise TrimError(f"{path}: tester current {currents[0]} A at trim code {trim_codes[0]}")
    # successive codes at one current differ by the residue's change, under 1 LSB, and the noise
    if max(codes) - min(codes) > CODE_SPREAD:
        raise TrimError(f"{path}: codes {min(codes)} to {max(codes)} at one current, more than {CODE_SPREAD} "
                        "apart: a garbled record or a current that moved")
    return Record(path, currents[0], trim_codes[0], codes)


def gain_at_31(low, high):
    """Codes per ampere between two records at trim code 31, the low tester current first."""
    for record in (low, high):
        if record.trim_code != MEASURED_CODE:
            raise TrimError(f"{record.path}: taken at trim code {record.trim_code}; "
                            f"the trim measures at code {MEASURED_CODE}")
    if low.tester_current == high.tester_current:
        raise TrimError(f"{low.path} and {high.path}: both at {low.tester_current:.4g} A; "
                        "two tester currents are needed")
    if low.tester_current > high.tester_current:
        raise TrimError(f"{low.path} at {low.tester_current:.4g} A is above {high.path} at "
                        f"{high.tester_current:.4g} A: the records look swapped, the low current comes first")
    if not high.mean_code > low.mean_code:
        raise TrimError(f"mean codes {low.mean_code:.4f} at {low.tester_current:.4g} A and {high.mean_code:.4f} "
                        f"at {high.tester_current:.4g} A: the codes fall as the current rises")
    # runup 1: codes per ampere, not per clock
    return gain(low.mean_code, low.tester_current, high.mean_code, high.tester_current, runup=1)


def gain_at_code(gain_31, code):
    """The law's gain at a trim code from the gain at code 31."""
    return gain_31 * (FIXED_UNITS + MEASURED_CODE) / (FIXED_UNITS + code)


def code_for_gain(gain_31, target=TARGET_GAIN):
    """The trim code whose gain lies nearest target; TrimError beyond half a step outside the range."""
    wanted = gain_31 / target * (FIXED_UNITS + MEASURED_CODE) - FIXED_UNITS
    if not -0.5 <= wanted <= TRIM_CODES - 0.5:
        raise TrimError(f"out of trim range: gain {gain_31 * 1e-9:.4f} per nA at code {MEASURED_CODE} "
                        f"wants code {wanted:.1f}, outside 0 to {TRIM_CODES - 1}")
    return min(range(TRIM_CODES), key=lambda code: abs(gain_at_code(gain_31, code) / target - 1))


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 2:
        print("trim: usage: python3 -m felsic_ion.trim LOW.csv HIGH.csv", file=sys.stderr)
        return 2
    try:
        low, high = (read_record(path) for path in arguments)
        gain_31 = gain_at_31(low, high)
        code = code_for_gain(gain_31)
    except (WaveformError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    print(f"gain_code31_per_na = {gain_31 * 1e-9:.5f}")
    print(f"iref_code31_na = {RUNUP_CLOCKS / gain_31 * 1e9:.3f}")
    print(f"predicted_gain_error_pct = {(gain_at_code(gain_31, code) / TARGET_GAIN - 1) * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
