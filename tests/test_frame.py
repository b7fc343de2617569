import klayout.db as db
import pytest

from ebp.cell import CellBuilder, frame_faults
from ebp.draw import nm
from ebp.frame import LAYERS, NWELL_BOTTOM, RAIL_HALF, ROW_HEIGHT, SITE_WIDTH
from ebp.rules import RULES

STEP = nm(RULES.grid)


def drawn(rows, sites=6, crossings=()):
    cell = CellBuilder("ebp_frame", sites=sites, rows=rows)
    for x0, x1 in crossings:
        cell.cross(x0, x1, 3.3, 3.3)
    layout, top = cell.build()
    return cell, layout, top


def moved(layout, top, name, box, dy=0, grow=0):
    """The frame with one shape of a layer shifted or grown by whole grid steps."""
    index = layout.find_layer(*LAYERS[name])
    region = db.Region(top.shapes(index))
    piece = region & db.Region(box)
    changed = (region - piece) + piece.moved(0, dy).sized(0, grow)
    top.shapes(index).clear()
    top.shapes(index).insert(changed.merged())


# FRAMES AS PLANNED
@pytest.mark.parametrize("rows", [1, 2])
def test_frame_holds_the_planned_rails_and_well(rows):
    _, layout, top = drawn(rows)
    assert frame_faults(layout, top, rows) == []


def test_double_height_rails_and_well():
    cell, layout, top = drawn(2)
    pins = sorted((name, round((y0 + y1) / 2, 3)) for name, _, y0, _, y1 in cell.all_pins())
    assert pins == [("VDD", 3.78), ("VSS", 0.0), ("VSS", 7.56)]
    well = db.Region(top.shapes(layout.find_layer(*LAYERS["NWell"]))).bbox().to_dtype(0.001)
    assert (well.bottom, well.top) == pytest.approx((1.75, 5.81))


# ONE GRID STEP OFF
@pytest.mark.parametrize("rail_y", [0.0, ROW_HEIGHT, 2 * ROW_HEIGHT])
@pytest.mark.parametrize("step", [STEP, -STEP])
def test_rail_one_step_off_fails(rail_y, step):
    _, layout, top = drawn(2)
    box = db.Box(0, nm(rail_y - RAIL_HALF), nm(6 * SITE_WIDTH), nm(rail_y + RAIL_HALF))
    moved(layout, top, "Metal1", box, dy=step)
    assert any(f"y = {rail_y:.2f}" in fault for fault in frame_faults(layout, top, 2))


@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_well_one_step_off_fails(edge):
    _, layout, top = drawn(2)
    index = layout.find_layer(*LAYERS["NWell"])
    well = db.Region(top.shapes(index)).bbox()
    grown = db.Box(well.left, well.bottom - (STEP if edge == "bottom" else 0),
                   well.right, well.top + (STEP if edge == "top" else 0))
    top.shapes(index).clear()
    top.shapes(index).insert(grown)
    assert any("NWell" in fault for fault in frame_faults(layout, top, 2))


def test_well_of_a_single_row_is_not_taken_for_a_double_one():
    _, layout, top = drawn(1)
    assert any("NWell" in fault or "prBoundary" in fault for fault in frame_faults(layout, top, 2))


# RAIL CROSSINGS
def test_crossing_cuts_the_ntap_and_its_contacts():
    cell, layout, top = drawn(2, crossings=[(1.0, 1.13)])
    pieces, contacts = cell.tap_pieces(cell.width, cell.crossings)
    assert pieces == [(0.0, pytest.approx(1.0 - RULES.Gat_d)), (pytest.approx(1.13 + RULES.Gat_d), cell.width)]
    clear = max(RULES.Cnt_f, RULES.Cnt_c + RULES.Gat_d) + RULES.Cnt_a / 2
    assert all(x <= 1.0 - clear + 1e-9 or x >= 1.13 + clear - 1e-9 for x in contacts)
    assert contacts == pytest.approx([0.24, 0.72, 1.68, 2.16, 2.64])
    assert frame_faults(layout, top, 2) == []


def test_ntap_piece_under_the_area_rule_is_dropped():
    cell, _, _ = drawn(2, crossings=[(1.0, 1.13), (1.5, 1.63)])
    pieces, _ = cell.tap_pieces(cell.width, cell.crossings)
    assert all((x1 - x0) * 0.3 >= RULES.Act_d for x0, x1 in pieces)
    assert not any(1.13 < x0 < 1.5 for x0, _ in pieces)


def test_small_ntap_piece_at_the_side_is_dropped():
    cell, _, _ = drawn(2, crossings=[(0.2, 0.33)])
    pieces, _ = cell.tap_pieces(cell.width, cell.crossings)
    assert pieces[0][0] > 0.33


def test_crossing_rules():
    with pytest.raises(ValueError, match="only a double-height cell"):
        CellBuilder("ebp_frame", sites=4).cross(1.0, 1.13, 3.3, 3.3)
    with pytest.raises(ValueError, match=r"^Gat\.a"):
        CellBuilder("ebp_frame", sites=4, rows=2).cross(1.0, 1.0 + RULES.Gat_a - RULES.grid, 3.3, 3.3)
    with pytest.raises(ValueError, match="one or two rows"):
        CellBuilder("ebp_frame", rows=3)


def test_missing_layer_fails():
    _, layout, top = drawn(2)
    top.shapes(layout.find_layer(*LAYERS["NWell"])).clear()
    assert any("NWell" in fault for fault in frame_faults(layout, top, 2))
    assert NWELL_BOTTOM == pytest.approx(1.75)


def test_rail_without_its_pin_fails():
    _, layout, top = drawn(2)
    top.shapes(layout.find_layer(*LAYERS["Metal1.text"])).clear()
    faults = frame_faults(layout, top, 2)
    assert sum("has no pin" in fault for fault in faults) == 3


# WIRING BESIDE THE DEVICES
def test_band_needs_two_rows_and_cuts_the_ntap():
    with pytest.raises(ValueError, match="only a double-height cell"):
        CellBuilder("ebp_frame", sites=4).band(1.0, 2.0)
    cell = CellBuilder("ebp_frame", sites=8, rows=2)
    cell.band(1.0, 2.0)
    pieces, contacts = cell.tap_pieces(cell.width, cell.crossings)
    assert all(x1 <= 1.0 - RULES.Gat_d + 1e-9 or x0 >= 2.0 + RULES.Gat_d - 1e-9 for x0, x1 in pieces)
    assert not any(1.0 - 0.2 < x < 2.0 + 0.2 for x in contacts)


def test_track_contact_away_from_its_column_still_meets_it():
    cell = CellBuilder("ebp_frame", sites=4)
    gate = cell.place("inverter", 0.12, wn=0.30, wp=0.30, l=0.13).terminals["A"]
    x = cell.track_contact(gate, "low", x=gate.x - 0.085)
    poly = db.Region()
    for layer, x0, y0, x1, y1 in cell.wiring.shapes + cell.placed[0].shapes:
        if layer == "GatPoly":
            poly.insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
    contact = [s for s in cell.wiring.shapes if s[0] == "Cont"][0]
    assert (contact[1] + contact[3]) / 2 == pytest.approx(x)
    assert poly.merged().count() == 1
