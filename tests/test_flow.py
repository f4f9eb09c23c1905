import json

import pytest
from felsic_ion.flow import corner_slacks, design_size, figures, main, route_violations, worst_slack

DRC_TWO = """violation type: Metal Spacing
	srcs: net:VDD net:clk
	bbox = (131.1200, 30.3400) - (131.4200, 30.5600) on Layer Metal3
violation type: Short
	srcs: net:net12 net:code[3]
	bbox = (40.0800, 55.4400) - (40.2800, 55.6400) on Layer Metal2
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 82.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
"""

UNITS = """ time 1{time}
 capacitance 1pF
 resistance 1kohm
 voltage 1v
 current 1uA
 power 1pW
 distance 1um
"""


def _section(corner, check, groups):
    rows = "".join(f"{name:<30}{value:>16.4f}\n" for name, value in groups)
    return f"\n{corner} {check}\nGroup                                    Slack\n{'-' * 46}\n{rows}\n"


def _corners(order=("slow", "fast"), swap_groups=False, time="ns"):
    groups = {("slow", "setup"): [("asynchronous", 199.5708), ("clk", 148.8376)],
              ("slow", "hold"): [("asynchronous", 0.2578), ("clk", 0.2642)],
              ("fast", "setup"): [("asynchronous", 199.8294), ("clk", 149.5295)],
              ("fast", "hold"): [("asynchronous", 0.1001), ("clk", 0.1113)]}
    text = UNITS.format(time=time)
    for corner in order:
        for check in ("setup", "hold"):
            rows = groups[(corner, check)]
            text += _section(corner, check, rows[::-1] if swap_groups else rows)
    return text


METRICS = {"finish__design__instance__count__stdcell": 234, "finish__design__instance__area__stdcell": 4162.23,
           "finish__design__die__area": 17588.1, "finish__timing__setup__ws": 148.838}


def test_route_violations_counts_the_report_against_the_router():
    assert route_violations(DRC_TWO, ROUTE_LOG.format(last=2)) == 2
    assert route_violations("", ROUTE_LOG.format(last=0)) == 0


@pytest.mark.parametrize("report, log", [
    (DRC_TWO, ROUTE_LOG.format(last=0)),                                 # counts disagree
    ("", "[INFO DRT-0195] Start 0th optimization iteration.\n"),         # router never counted
    (DRC_TWO.replace("\tbbox = (40.0800", "\tbox = (40.0800"), ROUTE_LOG.format(last=2)),  # no bbox
    (DRC_TWO + "Segmentation fault\n", ROUTE_LOG.format(last=2)),        # garbled
    ("\tsrcs: net:VDD\n", ROUTE_LOG.format(last=0)),                     # detail before any violation
])
def test_route_violations_refuses_a_report_it_cannot_trust(report, log):
    with pytest.raises(ValueError):
        route_violations(report, log)


def test_corner_slacks_reads_each_corner_and_check():
    slacks = corner_slacks(_corners())
    assert slacks == {("slow", "setup"): 148.8376, ("slow", "hold"): 0.2578,
                      ("fast", "setup"): 149.5295, ("fast", "hold"): 0.1001}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
@pytest.mark.parametrize("swap_groups", [False, True])
def test_worst_slack_is_the_least_over_groups_and_corners(order, swap_groups):
    slacks = corner_slacks(_corners(order, swap_groups))
    assert worst_slack(slacks, "setup") == 148.8376
    assert worst_slack(slacks, "hold") == 0.1001


def test_a_negative_slack_is_read_as_such():
    text = _corners().replace("148.8376", "-0.2309")
    assert worst_slack(corner_slacks(text), "setup") == -0.2309


@pytest.mark.parametrize("text", [
    "",
    _corners(time="ps"),                                                   # not ns
    _corners().replace(" time 1ns\n", ""),                                 # no unit
    _corners(order=("slow",)),                                             # fast corner missing
    _corners().replace("clk                                   148.8376", "No paths found."),  # garbled
    _corners() + "\nslow hold\n",                                          # a section twice
    _corners().replace("148.8376", "148.8376 (MET)"),                      # unread row
])
def test_corner_slacks_refuses_a_missing_or_garbled_report(text):
    with pytest.raises(ValueError):
        corner_slacks(text)


def test_corner_slacks_refuses_a_check_without_groups():
    text = _corners().replace(_section("fast", "hold", [("asynchronous", 0.1001), ("clk", 0.1113)]),
                              _section("fast", "hold", []))
    with pytest.raises(ValueError):
        corner_slacks(text)


def test_design_size_reads_the_final_metrics():
    assert design_size(json.dumps(METRICS)) == (234, 4162.23, 17588.1)


@pytest.mark.parametrize("text", ["", '{"finish__design__die__area": 17588.1', json.dumps({"finish__design__die__area": 1})])
def test_design_size_refuses_missing_metrics(text):
    with pytest.raises(ValueError):
        design_size(text)


def _work(root, drc=DRC_TWO, corners=None):
    reports = root / "reports" / "ihp-sg13g2" / "controller" / "base"
    logs = root / "logs" / "ihp-sg13g2" / "controller" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(last=2))
    if corners is not False:
        (reports / "6_corners.rpt").write_text(_corners() if corners is None else corners)
    (logs / "6_report.json").write_text(json.dumps(METRICS))


def test_figures_of_a_work_folder(tmp_path, capsys):
    _work(tmp_path)
    found = dict(figures(tmp_path))
    assert found["route_violations"] == 2
    assert found["setup_slack_ns"] == 148.8376
    assert found["hold_slack_ns"] == 0.1001
    assert found["hold_slack_slow_ns"] == 0.2578
    assert found["cells"] == 234
    main([str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["route_violations = 2", "setup_slack_ns = 148.8376", "hold_slack_ns = 0.1001"]


@pytest.mark.parametrize("corners", [False, "slow setup\n"])
def test_a_missing_or_garbled_report_fails_the_command(tmp_path, corners):
    _work(tmp_path, corners=corners)
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path)])
    assert stop.value.code not in (0, None)
