import pytest

import bench_module
from dual_slope import judged_table, write_channel

zero_long_post = bench_module.load("zero_long_post")

# priming at 20 nA, fifty zero-input conversions, the judged one at 20 nA, then two more at zero that
# the deck runs on into
CURRENTS = [20e-9] + [0.0] * 50 + [20e-9, 0.0, 0.0]


def _run(tmp_path, monkeypatch, capsys, currents=CURRENTS, high=(0, 51)):
    table, codes = judged_table(currents, high=high)
    write_channel(table, tmp_path / "zero_long.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    zero_long_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {name: float(value) for name, value in printed.items()}, codes


def test_ideal_channel_known_answer(tmp_path, monkeypatch, capsys):
    figures, codes = _run(tmp_path, monkeypatch, capsys)
    # the judged conversion is the 52nd, not the last: 64 x 20/50 = 25.6 LSB, code as the ideal channel
    assert figures["zero_long_ideal"] == pytest.approx(25.6, abs=1e-3)
    assert figures["zero_long_code"] == codes[51]
    assert figures["zero_long_error_lsb"] == pytest.approx(codes[51] - 25.6, abs=1e-3)
    assert figures["zero_conversions"] == 50
    assert figures["zero_code_max"] == max(codes[1:51])
    # an ideal channel's held level does not wander
    assert figures["held_span_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["held_drift_lsb"] == pytest.approx(0, abs=1e-6)


def test_too_few_zero_conversions_fail(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit, match="50 needed"):
        _run(tmp_path, monkeypatch, capsys, currents=[20e-9] + [0.0] * 10 + [20e-9], high=(0, 11))


def test_a_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    with pytest.raises(Exception, match="no such file"):
        zero_long_post.main()
