"""The whole-channel benches: each deck run up the ladder of largest steps (felsic_ion.ladder), then
its post on the finished run's table.

    python3 benches/channel_bench.py zero|convert|idd|power_up|zero_long

A command bench of signoff: $SIGNOFF_HEADER and $SIGNOFF_NETLIST go in front of each deck, and each
run works in $SIGNOFF_DIR. The convert bench runs two decks side by side, at 10% and at 90% of full
scale, each with its own priming, in folders of their own.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from felsic_ion import ladder  # noqa: E402
from felsic_ion.spice import BenchError, bench_deck, command_run, deck  # noqa: E402

# bench: [(deck template, run folder under $SIGNOFF_DIR, post command or None)]
BENCHES = {
    "zero": [("zero.spice", ".", ["benches/zero_post.py"])],
    "convert": [("convert_low.spice", "low", ["benches/convert_post.py", "low"]),
                ("convert_high.spice", "high", ["benches/convert_post.py", "high"])],
    "idd": [("idd.spice", ".", None)],
    "power_up": [("power_up.spice", ".", ["benches/power_up_post.py"])],
    "zero_long": [("zero_long.spice", ".", ["benches/zero_long_post.py"])],
}

_ECHOED = re.compile(r"(?m)^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$")


def run_deck(template, folder, post, header, cells):
    """Run one deck up the ladder; the text of its ladder figures and its post's (or its echoed) figures."""
    name = Path(template).stem
    log, tries = ladder.run_channel(folder, name, deck(bench_deck(template), header, cells))
    printed = ladder.report(tries) + "\n"
    if post is None:
        figures = _ECHOED.findall(log)
        if not figures:
            raise BenchError(f"{folder / name}.log prints no figure")
        return printed + "".join(f"{key} = {value}\n" for key, value in figures)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, *post], cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(post)} exited with {done.returncode}: {done.stderr.strip()}")
    return printed + done.stdout


def sample_header(path, corner):
    """The header of another bench's run at this corner, for one chosen mismatch sample: its first
    line names the corner and the sample."""
    text = Path(path).read_text()
    words = text.split("\n", 1)[0].split()
    if len(words) != 4 or words[0] != "*" or words[1] != corner or words[2] != "sample":
        raise BenchError(f"{path} is not a header of a mismatch sample at {corner}")
    print(f"sample = {int(words[3])}")
    return text


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise BenchError(f"usage: channel_bench.py {'|'.join(BENCHES)}")
    folder, header, cells, _, _ = command_run()
    # make zero-long runs its deck on the zero bench's worst mismatch sample at the corner
    if argv[1] == "zero_long" and os.environ.get("FELSIC_SAMPLE_HEADER"):
        header = sample_header(os.environ["FELSIC_SAMPLE_HEADER"], os.environ["SIGNOFF_CORNER"])
    # The decks of one bench are independent runs, so they run side by side: the convert bench's two
    # decks then take the time of the longer, which shortens the sign-off's last minutes.
    decks = BENCHES[argv[1]]
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        done = [pool.submit(run_deck, template, (folder / place).resolve(), post, header, cells)
                for template, place, post in decks]
    failures = []
    for one in done:
        try:
            print(one.result(), end="")
        except BenchError as error:
            failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, OSError) as error:
        sys.exit(f"channel_bench.py: {error}")
