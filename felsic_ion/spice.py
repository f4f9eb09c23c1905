"""ngspice runs of a command bench: decks built from a template, signoff's header and the cells."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Lines of an ngspice log that void its results (as signoff reads a deck's log).
FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open input file|Message: .*(failed to|cannot open)", re.M)


class BenchError(Exception):
    pass


def command_run():
    """(run folder, header text, cells file, vdd, dvdd) that signoff gives a command bench's run."""
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"]))


def at_temperature(header, temp):
    """The header with its .temp card set to temp."""
    text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", header)
    if count != 1:
        raise BenchError(f"the header has {count} .temp cards, one expected")
    return text


def expanded(text):
    """The text with each .include of a project file ($ROOT/...) read in, and $ROOT written out."""
    def read_in(match):
        return expanded((ROOT / match[1]).read_text())
    return re.sub(r"(?m)^\.include\s+\$ROOT/(\S+)\s*$", read_in, text).replace("$ROOT", str(ROOT))


def _process(command, folder, log, errors):
    """(exit code, CPU seconds) of one process; the CPU is that process's own, so that runs side by
    side each count theirs."""
    process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=errors)
    _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def ngspice(folder, name, text):
    """Write and run one deck in its own folder; (its standard output, its standard error, exit code,
    CPU seconds)."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(expanded(text) + "\n.end\n")
    # stderr apart: its notes (gmin stepping) otherwise land inside the echoed lines that are read
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as errors:
        code, cpu = _process(["ngspice", "-b", deck.name], folder, log, errors)
    return ((folder / f"{name}.log").read_text(errors="replace"),
            (folder / f"{name}.err").read_text(errors="replace"), code, cpu)


def failure(text, notes, code):
    """Why a run failed, from its exit code and its output, or None."""
    if code != 0:
        return f"exit code {code}"
    failed = FAILED.search(text) or FAILED.search(notes)
    return failed.group(0).strip() if failed else None


def run_ngspice(folder, name, text):
    """Write and run one deck in its own folder; its standard output, or BenchError if the run failed."""
    text, notes, code, _ = ngspice(folder, name, text)
    if reason := failure(text, notes, code):
        raise BenchError(f"ngspice failed in {folder / name}.sp: {reason}")
    return text


def deck(template, header, cells, extra=""):
    """A deck: the template's title, the header, the cells, extra cards, then the template's body."""
    title, body = template.split("\n", 1)
    return f"{title}\n{header}\n.include {cells}\n{extra}\n{body}"


def bench_deck(name):
    """A deck template under benches/, without its .end card."""
    return (ROOT / "benches" / name).read_text().replace("\n.end\n", "\n")
