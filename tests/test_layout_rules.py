import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from felsic_ion.layout_rules import WINDOW_UM, main, measure

ROOT = Path(__file__).parent.parent
LAYERS = {"activ": (1, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "metal1": (8, 0),
          "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}


def draw(path, boxes, cell="blk"):
    """A GDS of one top cell holding (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, *box in boxes:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y):
    """A contacted 1 um p+ substrate tie with its lower left corner at (x, y)."""
    return [("activ", x, y, x + 1, y + 1), ("psd", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            ("cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def beside(layer, x, y, width, length, gap, run, other=0.2):
    """A line `width` wide and `length` long upwards from (x, y), and on its right, `gap` away,
    a line `other` wide whose run beside it is `run`, centred on its length."""
    start = y + (length - run) / 2
    return [(layer, x, y, x + width, y + length),
            (layer, x + width + gap, start, x + width + gap + other, start + run)]


def figures(tmp_path, boxes, name="blk"):
    return dict(measure(draw(tmp_path / f"{name}.gds", boxes, name))[1])


BASE = tie(0, 0) + [("activ", 3, 0, 6, 1), ("metal1", 0, -5, 2, -4.8)]    # N+ 2 to 5 um from the tie
PASSING = (BASE
           + beside("metal1", 0, 10, 0.5, 5, 0.25, 2)                   # 0.22 rule: +0.03
           + beside("metal2", 0, 10, 0.5, 5, 0.26, 2)                   # 0.24 rule: +0.02
           + beside("metal3", 0, 10, 12, 12, 0.65, 12)                  # 0.6 rule: +0.05
           + beside("metal4", 0, 10, 0.5, 5, 0.30, 2)                   # +0.06; Metal5 has no wide line
           + beside("topmetal2", 0, 10, 6, 60, 5.5, 60, other=2))       # 5 rule: +0.5
PASS_MARGINS = {"metal1": 0.03, "metal2": 0.02, "metal3": 0.05, "metal4": 0.06,
                "metal5": WINDOW_UM, "topmetal2": 0.5}


def test_a_layout_that_keeps_every_rule(tmp_path):
    got = figures(tmp_path, PASSING)
    assert got["blk_lub_max_um"] == pytest.approx(5.0, abs=0.01)
    assert (got["blk_lub_nplus_areas"], got["blk_lub_ties"]) == (1, 1)
    for layer, margin in PASS_MARGINS.items():
        assert got[f"blk_wide_space_margin_um_{layer}"] == pytest.approx(margin, abs=1e-6), layer
        assert got[f"blk_wide_lines_{layer}"] == (0 if layer == "metal5" else 1), layer


def test_prints_name_equals_number_and_exits_zero(tmp_path, capsys):
    assert main([str(draw(tmp_path / "ok.gds", PASSING, "integrator_ota"))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "integrator_ota_lub_max_um = 5.0000" in lines
    assert "integrator_ota_wide_space_margin_um_metal2 = 0.0200" in lines
    assert "integrator_ota_wide_lines_metal5 = 0" in lines
    assert len(lines) == 3 + 2 * 6


def test_lub_n_plus_area_reaching_25_um_from_the_tie(tmp_path):
    got = figures(tmp_path, tie(0, 0) + [("activ", 23, 0, 26, 1), ("metal1", 0, -5, 2, -4.8)])
    assert got["blk_lub_max_um"] == pytest.approx(25.0, abs=0.01)     # farthest point, not nearest 22


def test_lub_distance_is_euclidean(tmp_path):
    got = figures(tmp_path, tie(0, 0) + [("activ", 21, 21, 22, 22), ("metal1", 0, -5, 2, -4.8)])
    assert got["blk_lub_max_um"] == pytest.approx(21 * 2 ** 0.5, abs=0.01)


def test_lub_counts_only_contacted_ties_and_n_plus_outside_nwell(tmp_path):
    bare = [("activ", 10, 0, 11, 1), ("psd", 9.8, -0.2, 11.2, 1.2)]        # p+ without a contact
    in_well = [("activ", 60, 0, 61, 1), ("nwell", 59, -1, 62, 2)]          # an N+ tap in NWell
    got = figures(tmp_path, tie(0, 0) + bare + in_well + [("activ", 23, 0, 26, 1), ("metal1", 0, -5, 2, -4.8)])
    assert got["blk_lub_max_um"] == pytest.approx(25.0, abs=0.01)
    assert (got["blk_lub_nplus_areas"], got["blk_lub_ties"]) == (1, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_lub_takes_the_farthest_area_in_either_order(tmp_path, order):
    areas = [("activ", 23, 0, 26, 1), ("activ", 0, 20, 1, 23)][::order]  # 25 and 22 um
    got = figures(tmp_path, tie(0, 0) + areas + [("metal1", 0, -5, 2, -4.8)])
    assert got["blk_lub_max_um"] == pytest.approx(25.0, abs=0.01)
    assert got["blk_lub_nplus_areas"] == 2


@pytest.mark.parametrize("layer, boxes, margin", [
    ("metal1", beside("metal1", 0, 10, 0.5, 5, 0.20, 2), -0.02),
    ("metal1", beside("metal1", 0, 10, 0.5, 5, 0.22, 2), 0.0),           # Metal1's 0.22 on 0.22
    ("metal2", beside("metal2", 0, 10, 0.5, 5, 0.22, 2), -0.02),         # Metal2's 0.24
    ("metal5", beside("metal5", 0, 10, 0.5, 5, 0.30, 2), 0.06),
    ("metal3", beside("metal3", 0, 10, 12, 12, 0.5, 12), -0.1),          # width and run over 10
    ("metal3", beside("metal3", 0, 10, 12, 12, 0.5, 8), 0.26),           # run 8: the 0.24 rule only
    ("metal4", beside("metal4", 0, 10, 10, 12, 0.5, 12), 0.26),          # exactly 10 wide: 0.24 only
    ("topmetal2", beside("topmetal2", 0, 10, 6, 60, 4, 60, other=2), -1.0),
])
def test_wide_space_broken_or_met_by_a_known_amount(tmp_path, layer, boxes, margin):
    got = figures(tmp_path, BASE + boxes)
    assert got[f"blk_wide_space_margin_um_{layer}"] == pytest.approx(margin, abs=1e-6)
    assert got[f"blk_wide_lines_{layer}"] == 1


@pytest.mark.parametrize("layer, boxes, wide", [
    ("metal1", beside("metal1", 0, 10, 0.5, 5, 0.20, 0.8), 1),             # run 0.8 um
    ("metal1", beside("metal1", 0, 10, 0.5, 5, 0.20, 1.0), 1),             # run of exactly 1 um
    ("metal2", beside("metal2", 0, 10, 0.35, 5, 0.22, 2), 0),              # not wider than 0.39
    ("metal1", beside("metal1", 0, 10, 0.3, 5, 0.20, 2), 0),               # exactly 0.3 wide
    ("topmetal2", beside("topmetal2", 0, 10, 6, 60, 4, 40, other=2), 1),   # run 40 of 50
])
def test_short_run_or_narrow_line_is_not_flagged(tmp_path, layer, boxes, wide):
    got = figures(tmp_path, BASE + boxes)
    assert got[f"blk_wide_space_margin_um_{layer}"] == WINDOW_UM
    assert got[f"blk_wide_lines_{layer}"] == wide


def test_run_just_over_1_um_is_flagged(tmp_path):
    got = figures(tmp_path, BASE + beside("metal1", 0, 10, 0.5, 5, 0.20, 1.01))
    assert got["blk_wide_space_margin_um_metal1"] == pytest.approx(-0.02, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_wide_space_takes_the_worst_in_either_order(tmp_path, order):
    pairs = [beside("metal1", 0, 10, 0.5, 5, 0.18, 2), beside("metal1", 0, 20, 0.5, 5, 0.21, 2)]
    got = figures(tmp_path, BASE + [box for pair in pairs[::order] for box in pair])
    assert got["blk_wide_space_margin_um_metal1"] == pytest.approx(-0.04, abs=1e-6)
    assert got["blk_wide_lines_metal1"] == 2


def test_the_neighbour_on_either_side_counts(tmp_path):
    left = [("metal1", -0.4, 11, -0.19, 13)]                                 # 0.19 on the left
    got = figures(tmp_path, BASE + beside("metal1", 0, 10, 0.5, 5, 0.21, 2) + left)
    assert got["blk_wide_space_margin_um_metal1"] == pytest.approx(-0.03, abs=1e-6)


def _fails(capsys, argv):
    status = main(argv)
    out, err = capsys.readouterr()
    assert status != 0 and out == "" and "layout_rules:" in err
    return err


def test_missing_file_fails(tmp_path, capsys):
    _fails(capsys, [str(tmp_path / "absent.gds")])


def test_garbled_and_truncated_files_fail(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file" * 20)
    _fails(capsys, [str(garbled)])
    whole = draw(tmp_path / "whole.gds", PASSING).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    _fails(capsys, [str(truncated)])


def test_missing_cell_missing_layers_and_untied_n_plus_fail(tmp_path, capsys):
    ok = str(draw(tmp_path / "ok.gds", PASSING))
    assert "no cell" in _fails(capsys, ["--cell", "other", ok])
    assert "no Activ" in _fails(capsys, [str(draw(tmp_path / "bare.gds", [("metal2", 0, 0, 1, 1)]))])
    untied = [("activ", 3, 0, 6, 1), ("metal1", 0, -5, 2, -4.8)]
    assert "no substrate tie" in _fails(capsys, [str(draw(tmp_path / "untied.gds", untied))])


def test_one_bad_layout_among_good_ones_fails_the_run(tmp_path, capsys):
    ok = str(draw(tmp_path / "ok.gds", PASSING))
    assert main([ok, str(tmp_path / "absent.gds")]) == 1
    out, err = capsys.readouterr()
    assert "blk_lub_max_um = 5.0000" in out and "absent.gds" in err


def test_runs_as_a_module(tmp_path):
    ok = draw(tmp_path / "ok.gds", PASSING)
    done = subprocess.run([sys.executable, "-m", "felsic_ion.layout_rules", str(ok)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0 and "blk_wide_space_margin_um_topmetal2 = 0.5000" in done.stdout
    done = subprocess.run([sys.executable, "-m", "felsic_ion.layout_rules", str(tmp_path / "no.gds")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""
