import math
from pathlib import Path

import klayout.db as db

from . import LIBRARY_NAME, library, plan
from .draw import DBU, Plan, nm
from .frame import (CONT, LANE, LAYERS, LEVEL1, LEVEL2, LEVEL3, NWELL_BOTTOM, NWELL_OVERHANG, POLY_MID,
                    PSD_BOTTOM, PSD_OVERHANG, PSD_TAP_HALF, PSD_TOP, RAIL_HALF, ROW_HEIGHT, SITE_WIDTH,
                    TAP_HALF, TRACK_HIGH, TRACK_LOW)
from .rules import RULES as R

LEVELS = {"L1": LEVEL1, "L2": LEVEL2, "L3": LEVEL3}
ENDCAP = R.M1_c1
HALF = CONT / 2


def frame_faults(layout, top, rows):
    """How a drawn cell's frame differs from the planned one: prBoundary, rails and their pins,
    taps under the VSS rails and the NWell, each to the nanometre."""
    box = top.dbbox()
    boundary = db.Region(top.shapes(layout.find_layer(*LAYERS["prBoundary"])))
    width = boundary.bbox().to_dtype(DBU).width() if not boundary.is_empty() else box.width()
    height = rows * ROW_HEIGHT
    faults = []

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(top.shapes(index)).merged()

    def exact(name, x0, y0, x1, y1, what):
        expected = db.Region(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
        if not (region(name) ^ expected).is_empty():
            faults.append(f"{what} is not {name} from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")

    def holds(name, x0, y0, x1, y1, what):
        expected = db.Region(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
        if not (expected - region(name)).is_empty():
            faults.append(f"{what} does not cover ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")

    exact("prBoundary", 0, 0, width, height, "prBoundary")
    pins = db.Region(top.shapes(layout.find_layer(*LAYERS["Metal1.pin"])))
    labels = {}
    for shape in top.shapes(layout.find_layer(*LAYERS["Metal1.text"])).each():
        labels.setdefault(shape.text_string, []).append(shape.dtext.y)
    for index in range(rows + 1):
        y = index * ROW_HEIGHT
        name = "VDD" if index % 2 else "VSS"
        rail = db.Box(nm(0), nm(y - RAIL_HALF), nm(width), nm(y + RAIL_HALF))
        holds("Metal1", 0, y - RAIL_HALF, width, y + RAIL_HALF, f"{name} rail at y = {y:.2f}")
        if not (db.Region(rail) - pins).is_empty() or not any(abs(at - y) < 1e-6 for at in labels.get(name, [])):
            faults.append(f"{name} rail at y = {y:.2f} has no pin of its own")
        outside = db.Region(db.Box(nm(0), nm(y - RAIL_HALF - 0.005), nm(width), nm(y + RAIL_HALF + 0.005))) \
            - db.Region(rail)
        if not (outside & region("Metal1")).is_empty():
            faults.append(f"{name} rail at y = {y:.2f} is wider than {2 * RAIL_HALF:g} um")
        if not index % 2:
            holds("Activ", 0, y - TAP_HALF, width, y + TAP_HALF, f"ptap under the VSS rail at y = {y:.2f}")
    top_edge = ROW_HEIGHT + TAP_HALF + NWELL_OVERHANG if rows == 1 else height - NWELL_BOTTOM
    exact("NWell", -NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, top_edge, "NWell")
    return faults


class Row:
    """Devices and wiring of one row, drawn in the row's own frame: nMOS below, pMOS above."""

    def __init__(self):
        self.wiring = Plan()
        self.instances = []
        self.placed = []
        self.pins = []

    # PLACEMENT
    def place(self, pcell, x, mirror_axis=None, **parameters):
        placed = plan(pcell, **parameters)
        if mirror_axis is not None:
            placed = placed.mirrored(mirror_axis)
        placed = placed.shifted(x)
        self.instances.append((pcell, parameters, x, mirror_axis))
        self.placed.append(placed)
        return placed

    # METAL1
    def riser(self, x, y0, y1):
        """Vertical Metal1 of contact width centred on x."""
        self.wiring.metal(x - HALF, min(y0, y1), x + HALF, max(y0, y1))

    def diff_riser(self, terminal, y, endcap="vertical"):
        """From a diffusion contact to height y, with the contact's endcap on the far side.

        endcap "horizontal" puts the endcap on the contact's sides instead, so the metal stops
        level with the contact's far edge and clears a wire one level beyond it."""
        if endcap == "horizontal":
            self.contact_metal(terminal.x, terminal.y, endcap)
            self.riser(terminal.x, min(terminal.y, y), max(terminal.y + CONT, y))
            return
        bottom, top = terminal.y - ENDCAP, terminal.y + CONT + ENDCAP
        self.riser(terminal.x, min(bottom, y), max(top, y))

    def join(self, lower, upper):
        """One vertical wire from an nMOS contact to the pMOS contact above it."""
        self.riser(lower.x, lower.y - ENDCAP, upper.y + CONT + ENDCAP)

    def level_wire(self, level, x0, x1):
        y = LEVELS[level]
        self.wiring.metal(min(x0, x1), y, max(x0, x1), y + CONT)

    def track(self, which, x0, x1):
        y0, y1 = TRACK_LOW if which == "low" else TRACK_HIGH
        self.wiring.metal(min(x0, x1), y0, max(x0, x1), y1)

    def to_rail(self, terminal, endcap="vertical"):
        """endcap "horizontal" stops the metal level with the contact's inner edge."""
        target = -RAIL_HALF if terminal.row == "n" else ROW_HEIGHT + RAIL_HALF
        self.diff_riser(terminal, target, endcap)

    # GATPOLY
    def poly(self, x0, y0, x1, y1):
        self.wiring.box("GatPoly", x0, y0, x1, y1)

    def poly_contact(self, x, y, endcap="vertical"):
        """Contact with its poly pad; y is the contact's lower edge or a level name."""
        y = LEVELS.get(y, y) if isinstance(y, str) else y
        pad = R.Cnt_d
        self.wiring.contact(x, y)
        self.poly(x - HALF - pad, y - pad, x + HALF + pad, y + CONT + pad)
        self.contact_metal(x, y, endcap)

    def contact_metal(self, x, y, endcap):
        if endcap == "vertical":
            self.wiring.metal(x - HALF, y - ENDCAP, x + HALF, y + CONT + ENDCAP)
        elif endcap == "horizontal":
            self.wiring.metal(x - HALF - ENDCAP, y, x + HALF + ENDCAP, y + CONT)
        else:
            raise ValueError(f"endcap {endcap!r} is neither vertical nor horizontal")

    def gate_contact(self, gate, level, x=None, endcap="vertical"):
        """Contact on a poly column at a channel level; x is the contact centre, default the column's.

        endcap names the sides where Metal1 overhangs the contact (M1.c1): "vertical" for top and
        bottom, "horizontal" for left and right."""
        y = LEVELS[level]
        x = gate.x if x is None else x
        pad = R.Cnt_d
        self.wiring.contact(x, y)
        self.poly(x - HALF - pad, y - pad, x + HALF + pad, y + CONT + pad)
        self.poly(min(gate.x0, x - HALF - pad), y - pad, max(gate.x1, x + HALF + pad), y + CONT + pad)
        # Stretch the column into the channel when it stops short of the level.
        if gate.y1 < y + CONT + pad:
            self.poly(gate.x0, gate.y1, gate.x1, y + CONT + pad)
        if gate.y0 > y - pad:
            self.poly(gate.x0, y - pad, gate.x1, gate.y0)
        self.contact_metal(x, y, endcap)
        return x

    def track_contact(self, gate, which, x=None):
        """Contact from a gate column to the track along a rail, beyond the gate's narrow device;
        x is the contact centre, default the column's."""
        y = TRACK_LOW[0] if which == "low" else TRACK_HIGH[0]
        x = gate.x if x is None else x
        pad = R.Cnt_d
        self.wiring.contact(x, y)
        self.poly(x - HALF - pad, y - pad, x + HALF + pad, y + CONT + pad)
        if which == "low":
            self.poly(gate.x0, y, gate.x1, gate.y0)
        else:
            self.poly(gate.x0, gate.y1, gate.x1, y + CONT)
        self.contact_metal(x, y, "horizontal")
        return x

    def lane(self, x0, x1):
        """GatPoly along the VSS rail, under nMOS whose gates stop short of it."""
        self.poly(min(x0, x1), LANE[0], max(x0, x1), LANE[1])

    def to_lane(self, gate):
        self.poly(gate.x0, LANE[0], gate.x1, gate.y0)

    def jog(self, lower, upper):
        """Join the nMOS piece of one crossed column to the pMOS piece of the next at POLY_MID."""
        top = POLY_MID + R.Gat_a
        self.poly(lower.x0, lower.y1, lower.x1, top)
        self.poly(upper.x0, POLY_MID, upper.x1, upper.y0)
        self.poly(min(lower.x0, upper.x0), POLY_MID, max(lower.x1, upper.x1), top)

    # PINS
    def pin(self, name, x0, y0, x1, y1):
        self.pins.append((name, x0, y0, x1, y1))


class CellBuilder(Row):
    """A row cell of one or two rows: PCell instances, Metal1 and GatPoly wiring, frame and pins,
    flattened to one top cell.

    The upper row of a double-height cell is drawn in its own frame through self.upper and
    flipped about the VDD rail, so that both rows share it and their pMOS face each other."""

    def __init__(self, name, sites=None, rows=1):
        """sites None fits the width to the geometry, in whole sites."""
        super().__init__()
        if rows not in (1, 2):
            raise ValueError(f"{name}: a cell has one or two rows, not {rows}")
        self.name = name
        self.width = None if sites is None else sites * SITE_WIDTH
        self.rows = rows
        self.height = rows * ROW_HEIGHT
        self.upper = Row() if rows == 2 else None
        self.shared = Plan()
        self.crossings = []
        self.frame_pins = []

    def row_plans(self):
        """Every Plan of the cell with the cell's y, the upper row flipped."""
        plans = self.placed + [self.wiring, self.shared]
        if self.upper is not None:
            plans += [part.flipped(self.height) for part in self.upper.placed + [self.upper.wiring]]
        return plans

    # WIDTH
    def sites(self):
        """Sites that hold every shape with half a space rule to each side wall, so that any
        neighbour drawn the same way abuts cleanly."""
        margins = {"Activ": R.Act_b / 2, "GatPoly": R.Gat_b / 2, "Cont": R.Cnt_b / 2, "Metal1": R.M1_b / 2}
        right = 0.0
        for plan in self.row_plans():
            for layer, x0, _, x1, _ in plan.shapes:
                if layer not in margins:
                    continue
                if x0 < margins[layer] - 1e-9:
                    raise ValueError(f"{self.name}: {layer} at x = {x0:.3f} um is within "
                                     f"{margins[layer]:g} um of the left wall")
                right = max(right, x1 + margins[layer])
        return math.ceil(right / SITE_WIDTH - 1e-6)

    # RAIL CROSSING
    def cross(self, x0, x1, low, high):
        """GatPoly under the VDD rail of a double-height cell, from y = low in the lower row's frame
        to y = high in the upper row's frame. The ntap under the rail is cut there (Gat.d)."""
        if self.upper is None:
            raise ValueError(f"{self.name}: only a double-height cell crosses its VDD rail")
        R.require(round(x1 - x0, 6), "Gat_a", "rail crossing width")
        self.shared.box("GatPoly", x0, low, x1, self.height - high)
        self.crossings.append((min(x0, x1), max(x0, x1)))

    def band(self, x0, x1, y=ROW_HEIGHT - R.Gat_a / 2):
        """GatPoly along the VDD rail of a double-height cell from y up, cutting the ntap."""
        if self.upper is None:
            raise ValueError(f"{self.name}: only a double-height cell has GatPoly under its VDD rail")
        self.shared.box("GatPoly", x0, y, x1, y + R.Gat_a)
        self.crossings.append((min(x0, x1), max(x0, x1)))

    def tap_pieces(self, width, cuts):
        """Activ of the VDD tap as x ranges, cut at each crossing and rid of pieces too small to
        keep Act.d, with the x of each tap contact."""
        gaps = sorted((x0 - R.Gat_d, x1 + R.Gat_d) for x0, x1 in cuts)
        pieces, start = [], 0.0
        for left, right in gaps:
            if left > start:
                pieces.append((start, left))
            start = max(start, right)
        if start < width:
            pieces.append((start, width))
        area = 2 * TAP_HALF
        # A piece at the cell's side is dropped too when it is small: the cell must pass on its own.
        kept = [(x0, x1) for x0, x1 in pieces if (x1 - x0) * area >= R.Act_d - 1e-9 and x1 - x0 >= R.Act_a - 1e-9]
        reach = R.Cnt_c + HALF
        clear = max(R.Cnt_f, R.Cnt_c + R.Gat_d) + HALF
        contacts = []
        for index in range(int(round(width / SITE_WIDTH))):
            x = SITE_WIDTH * index + SITE_WIDTH / 2
            inside = any(x0 + reach <= x + 1e-9 and x <= x1 - reach + 1e-9 for x0, x1 in kept)
            far = all(x <= x0 - clear + 1e-9 or x >= x1 + clear - 1e-9 for x0, x1 in cuts)
            if inside and far:
                contacts.append(x)
        return kept, contacts

    # FRAME
    def frame(self, target):
        if self.width is None:
            self.width = self.sites() * SITE_WIDTH
        w, h = self.width, self.height
        target.box("prBoundary", 0, 0, w, h)
        for index in range(self.rows + 1):
            y = index * ROW_HEIGHT
            cuts = self.crossings if index % 2 else []
            pieces, contacts = self.tap_pieces(w, cuts)
            target.box("Metal1", 0, y - RAIL_HALF, w, y + RAIL_HALF)
            for x0, x1 in pieces:
                target.box("Activ", x0, y - TAP_HALF, x1, y + TAP_HALF)
            for x in contacts:
                target.contact(x, y - HALF)
        for index in range(0, self.rows + 1, 2):
            y = index * ROW_HEIGHT
            target.box("pSD", -PSD_OVERHANG, y - PSD_TAP_HALF, w + PSD_OVERHANG, y + PSD_TAP_HALF)
        target.box("pSD", -PSD_OVERHANG, PSD_BOTTOM, w + PSD_OVERHANG, PSD_TOP)
        if self.rows == 1:
            target.box("NWell", -NWELL_OVERHANG, NWELL_BOTTOM, w + NWELL_OVERHANG,
                       ROW_HEIGHT + TAP_HALF + NWELL_OVERHANG)
        else:
            target.box("pSD", -PSD_OVERHANG, h - PSD_TOP, w + PSD_OVERHANG, h - PSD_BOTTOM)
            target.box("NWell", -NWELL_OVERHANG, NWELL_BOTTOM, w + NWELL_OVERHANG, h - NWELL_BOTTOM)
        for index in range(self.rows + 1):
            y = index * ROW_HEIGHT
            self.frame_pins.append(("VDD" if index % 2 else "VSS", 0, y - RAIL_HALF, w, y + RAIL_HALF))

    # OUTPUT
    def all_pins(self):
        pins = list(self.pins)
        if self.upper is not None:
            pins += [(name, x0, self.height - y1, x1, self.height - y0) for name, x0, y0, x1, y1 in self.upper.pins]
        return pins + self.frame_pins

    def build(self):
        layout = db.Layout()
        layout.dbu = DBU
        library()
        top = layout.create_cell(self.name)
        rows = [(self, False)] + ([(self.upper, True)] if self.upper is not None else [])
        for row, flipped in rows:
            for pcell, parameters, x, mirror_axis in row.instances:
                variant = layout.create_cell(pcell, LIBRARY_NAME, parameters)
                if variant is None:
                    raise RuntimeError(f"library {LIBRARY_NAME} has no PCell {pcell}")
                top.insert(db.CellInstArray(variant.cell_index(), self.placement(x, mirror_axis, flipped)))
        shapes = Plan()
        self.frame_pins = []
        self.frame(shapes)
        shapes.shapes += self.wiring.shapes + self.shared.shapes
        if self.upper is not None:
            shapes.shapes += self.upper.wiring.flipped(self.height).shapes
        shapes.draw(layout, top)
        pin_layer = layout.layer(*LAYERS["Metal1.pin"])
        text_layer = layout.layer(*LAYERS["Metal1.text"])
        for name, x0, y0, x1, y1 in self.all_pins():
            top.shapes(pin_layer).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
            text = db.Text(name, db.Trans(nm((x0 + x1) / 2), nm((y0 + y1) / 2)))
            top.shapes(text_layer).insert(text)
        top.flatten(-1, True)
        for layer in layout.layer_indexes():
            region = db.Region(top.shapes(layer))
            if layer == text_layer:
                continue
            top.shapes(layer).clear()
            top.shapes(layer).insert(region.merged())
        for cell in list(layout.each_cell()):
            if cell.cell_index() != top.cell_index():
                layout.delete_cell(cell.cell_index())
        return layout, top

    def placement(self, x, mirror_axis, flipped):
        """The transformation of a PCell instance; the upper row is mirrored about the VDD rail."""
        dy = nm(self.height) if flipped else 0
        if mirror_axis is None:
            return db.Trans(0, flipped, nm(x), dy)
        return db.Trans(2, not flipped, nm(2 * mirror_axis + x), dy)

    def write(self, path):
        layout, top = self.build()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))
        return path
