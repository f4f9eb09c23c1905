"""An area estimate of undrawn blocks from their netlists.

Each transistor takes W (L + 1 um), its source and drain beside the gate; each cap_cmim and rppd its
drawn w l (an rppd's b bends add nothing here). The sum is multiplied by 3 for spacing, wells, ties
and wiring: the drawn integrator OTA takes 2.9 times its device sum (the comparator, of small
devices, 12 times).

    python3 -m felsic_ion.area build/reference.spice build/level_up.spice:5 ...   (netlist[:copies])
"""

import re
import sys
from pathlib import Path

from .waveform import WaveformError

SOURCE_DRAIN = 1e-6
LAYOUT_FACTOR = 3.0
_VALUE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_MOS = re.compile(r"sg13_(hv|lv)_(nmos|pmos)$")


def _number(text):
    found = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not found:
        raise WaveformError(f"a size that is not a number: {text}")
    return float(found[1]) * _VALUE[found[2]]


def device_area(line):
    """Area in m2 of one device line of a netlist, or 0 for anything that is not a device with a size."""
    words = line.split()
    if not words or words[0][0].upper() != "X":
        return 0.0
    sizes = dict(word.split("=", 1) for word in words if "=" in word)
    model = next((word for word in words[1:] if "=" not in word and (_MOS.match(word) or word in ("cap_cmim", "rppd"))), None)
    if model is None:
        return 0.0
    try:
        width, length = _number(sizes["w"]), _number(sizes["l"])
        multiple = _number(sizes.get("m", "1"))
    except KeyError as missing:
        raise WaveformError(f"no {missing} in: {line.strip()}") from None
    if _MOS.match(model):
        return width * (length + SOURCE_DRAIN) * multiple
    return width * length * multiple


def netlist_area(text):
    """Device area in m2 of a netlist's lines (continuations joined)."""
    joined = re.sub(r"\n\+", " ", text)
    return sum(device_area(line) for line in joined.splitlines())


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: python3 -m felsic_ion.area NETLIST[:COPIES]...")
    total = 0.0
    for argument in argv[1:]:
        name, _, copies = argument.partition(":")
        path = Path(name)
        if not path.is_file():
            sys.exit(f"area: no file {path}")
        if copies and not copies.isdigit():
            sys.exit(f"area: {copies} copies of {path}")
        area = netlist_area(path.read_text()) * int(copies or 1)
        total += area
        print(f"{path.stem}_device_um2 = {area * 1e12:.0f}")
    print(f"estimate_um2 = {total * LAYOUT_FACTOR * 1e12:.0f}")


if __name__ == "__main__":
    main(sys.argv)
