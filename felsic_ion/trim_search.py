"""The trim search's table, the code it chooses and the figures of the trim's span.

benches/trim_search.spice prints one line "trim_search CODE AMPERES" for each trim code and one line
"trim_resistor AMPERES", the current of a copy of the reference's 500 kohm rppd at 0.5 V; the code
chosen is the one whose current lies nearest the target, 50 nA.

The reference's design (xschem/reference.sch): Iref = I0 (88 + code)/103.5, I0 the mean of codes 15
and 16, and ideally I0 = I_R 103.5/(104 x 20) with I_R = 0.5 V over the resistor.
"""

import re

from .waveform import WaveformError

CODES = 32
IREF_NOMINAL = 50e-9
_LINE = re.compile(r"(?m)^trim_search\s+(\S+)\s+(\S+)\s*$")
_RESISTOR = re.compile(r"(?m)^trim_resistor\s+(\S+)\s*$")
IDEAL_I0_PER_IR = 103.5 / (104 * 20)      # trim units over diode units, then the 1/5 and 1/4 mirrors


def read_search(text, codes=CODES):
    """{code: current} from the search's log; every code once, each current a positive number."""
    currents = {}
    for code, value in _LINE.findall(text):
        try:
            code, value = int(code), float(value)
        except ValueError:
            raise WaveformError(f"a garbled trim_search line: {code} {value}") from None
        if code in currents:
            raise WaveformError(f"trim code {code} printed twice")
        if not value > 0:
            raise WaveformError(f"trim code {code} gives {value} A, not a sink current")
        currents[code] = value
    if sorted(currents) != list(range(codes)):
        raise WaveformError(f"currents for {len(currents)} trim codes, {codes} expected")
    return currents


def steps(currents):
    """Relative step from each code to the next."""
    return [currents[code + 1] / currents[code] - 1 for code in range(len(currents) - 1)]


def nearest_code(currents, target=IREF_NOMINAL):
    """The trim code whose current lies nearest target; the current must rise with every code."""
    if sorted(currents) != list(range(len(currents))) or len(currents) < 2:
        raise WaveformError(f"currents for codes {sorted(currents)}, not 0 to {len(currents) - 1}")
    if min(steps(currents)) <= 0:
        raise WaveformError("the reference current does not rise with every trim code")
    return min(currents, key=lambda code: abs(currents[code] - target))


def read_resistor(text):
    """The current of the resistor copy at 0.5 V, printed once, positive."""
    found = _RESISTOR.findall(text)
    if len(found) != 1:
        raise WaveformError(f"{len(found)} trim_resistor lines, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise WaveformError(f"a garbled trim_resistor line: {found[0]}") from None
    if not value > 0:
        raise WaveformError(f"the resistor copy carries {value} A")
    return value


def span_figures(currents, resistor_current, target=IREF_NOMINAL):
    """Figures of the trim's span, in percent.

    i0 is the mean of codes 15 and 16. code0_pct and code31_pct are the ends against i0; the largest
    step is given against i0 and against the target (50 nA); step_min_pct is the smallest step
    against the current it starts from (negative where the current falls); i0_error_pct is i0
    against the ideal I_R 103.5/2080.
    """
    if sorted(currents) != list(range(CODES)):
        raise WaveformError(f"currents for codes {sorted(currents)}, not 0 to {CODES - 1}")
    i0 = (currents[15] + currents[16]) / 2
    rises = [currents[code + 1] - currents[code] for code in range(CODES - 1)]
    return {
        "i0_na": i0 * 1e9,
        "code0_pct": (currents[0] / i0 - 1) * 100,
        "code31_pct": (currents[CODES - 1] / i0 - 1) * 100,
        "step_max_i0_pct": max(rises) / i0 * 100,
        "step_max_target_pct": max(rises) / target * 100,
        "step_min_pct": min(steps(currents)) * 100,
        "i0_error_pct": (i0 / (resistor_current * IDEAL_I0_PER_IR) - 1) * 100,
    }
