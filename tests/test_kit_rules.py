import klayout.db as db
import pytest

from measure.kit_rules import ACTIV, CONT, METALS, NWELL, PSD, check, main, tie_distance, wide_spacing, load
from measure.records import RecordError


def write(path, shapes):
    """A one-cell GDS from (layer, (x1, y1, x2, y2)) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)), (CONT, (x + 0.4, y + 0.4, x + 0.56, y + 0.56))]


def lu(path):
    layout, top = load(path)
    return tie_distance(layout, top)


def test_n_active_beyond_20_um_is_found(tmp_path):
    # a 50 um strip with a tie at its left end: the part past x = 21 um is too far
    strip = [(ACTIV, (1.5, 0, 51.5, 1))]
    pieces, area = lu(write(tmp_path / "far.gds", strip + tie(0, 0)))
    assert pieces == 1
    assert area == pytest.approx(51.5 - 21, abs=0.05)


def test_ties_at_both_ends_cover_the_strip(tmp_path):
    strip = [(ACTIV, (1.5, 0, 36.5, 1))]
    assert lu(write(tmp_path / "near.gds", strip + tie(0, 0) + tie(37, 0)))[0] == 0


def test_uncontacted_tie_and_well_are_handled(tmp_path):
    strip = [(ACTIV, (1.5, 0, 30, 1))]
    bare = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]
    assert lu(write(tmp_path / "bare.gds", strip + bare))[0] == 1
    # the same strip inside an NWell is no N+ area outside a well
    assert lu(write(tmp_path / "well.gds", strip + [(NWELL, (-1, -1, 31, 2))]))[0] == 0


def spacing(tmp_path, metal, width, gap, run, extra=()):
    layer = METALS[metal]
    shapes = [(layer, (0, 0, run, width)), (layer, (0, width + gap, run, width + gap + 0.3))] + list(extra)
    layout, top = load(write(tmp_path / f"{metal}.gds", shapes))
    return layout, top


@pytest.mark.parametrize("gap, expected", [(0.2, 1), (0.23, 0)])
def test_metal1_wide_space(tmp_path, gap, expected):
    layout, top = spacing(tmp_path, "Metal1", 0.5, gap, 2.0)
    assert wide_spacing(layout, top, "Metal1", 0.3, 1.0, 0.22) == expected


def test_short_run_and_narrow_line_pass(tmp_path):
    layout, top = spacing(tmp_path, "Metal1", 0.5, 0.2, 0.9)
    assert wide_spacing(layout, top, "Metal1", 0.3, 1.0, 0.22) == 0
    layout, top = spacing(tmp_path, "Metal1", 0.28, 0.2, 2.0)
    assert wide_spacing(layout, top, "Metal1", 0.3, 1.0, 0.22) == 0


@pytest.mark.parametrize("gap, expected", [(0.23, 1), (0.25, 0)])
def test_metal3_wide_space(tmp_path, gap, expected):
    layout, top = spacing(tmp_path, "Metal3", 0.5, gap, 2.0)
    assert wide_spacing(layout, top, "Metal3", 0.39, 1.0, 0.24) == expected


@pytest.mark.parametrize("width, expected", [(12.0, 1), (9.0, 0)])
def test_very_wide_line_needs_0_6(tmp_path, width, expected):
    layout, top = spacing(tmp_path, "Metal2", width, 0.5, 12.0)
    assert wide_spacing(layout, top, "Metal2", 10.0, 10.0, 0.6) == expected


def test_topmetal2_and_the_whole_check(tmp_path):
    layer = METALS["TopMetal2"]
    path = write(tmp_path / "tm2.gds", [(layer, (0, 0, 60, 6)), (layer, (0, 10, 60, 16))])
    counts = check(path)
    assert counts["topmetal2_wide_5_space"] == 1
    assert sum(value for name, value in counts.items() if name != "topmetal2_wide_5_space") == 0
    assert main(["kit_rules", str(path)]) == 1


def test_clean_layout_passes(tmp_path):
    path = write(tmp_path / "clean.gds", [(ACTIV, (1.5, 0, 20, 1))] + tie(0, 0) + [(METALS["Metal2"], (0, 0, 5, 1))])
    assert main(["kit_rules", str(path)]) == 0


def test_missing_and_garbled_layouts_fail(tmp_path):
    with pytest.raises(RecordError):
        check(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    with pytest.raises(RecordError):
        check(garbled)
    assert main(["kit_rules", str(garbled)]) == 1
    empty = write(tmp_path / "empty.gds", [(NWELL, (0, 0, 5, 5))])
    with pytest.raises(RecordError, match="no active area and no metal"):
        check(empty)
