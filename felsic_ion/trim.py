"""The trim search's table and the code it chooses.

benches/trim_search.spice prints one line "trim_search CODE AMPERES" for each trim code; the code
chosen is the one whose current lies nearest the target, 50 nA.
"""

import re

from .waveform import WaveformError

CODES = 32
IREF_NOMINAL = 50e-9
_LINE = re.compile(r"(?m)^trim_search\s+(\S+)\s+(\S+)\s*$")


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
