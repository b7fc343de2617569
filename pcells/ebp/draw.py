import klayout.db as db

from .frame import CONT, LAYERS, ROW_HEIGHT
from .rules import RULES as R

DBU = 0.001


def nm(value):
    return int(round(value / DBU))


class Plan:
    """Shapes in um by layer, with the terminal positions that the same code placed."""

    def __init__(self):
        self.shapes = []
        self.terminals = {}

    def box(self, layer, x0, y0, x1, y1):
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer}")
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def contact(self, x, y):
        half = CONT / 2
        self.box("Cont", x - half, y, x + half, y + CONT)

    def metal(self, x0, y0, x1, y1):
        self.box("Metal1", x0, y0, x1, y1)

    def shifted(self, dx, dy=0.0):
        moved = Plan()
        moved.shapes = [(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy) for layer, x0, y0, x1, y1 in self.shapes]
        moved.terminals = {name: term.shifted(dx, dy) for name, term in self.terminals.items()}
        return moved

    def mirrored(self, axis):
        flipped = Plan()
        flipped.shapes = [(layer, 2 * axis - x1, y0, 2 * axis - x0, y1) for layer, x0, y0, x1, y1 in self.shapes]
        flipped.terminals = {name: term.mirrored(axis) for name, term in self.terminals.items()}
        return flipped

    def flipped(self, height):
        """The plan mirrored about y = height / 2, as the upper row of a double-height cell."""
        flipped = Plan()
        flipped.shapes = [(layer, x0, height - y1, x1, height - y0) for layer, x0, y0, x1, y1 in self.shapes]
        flipped.terminals = {name: term.flipped(height) for name, term in self.terminals.items()}
        return flipped

    def extent(self, layer="Activ", row=None):
        """Leftmost and rightmost x of a layer, in one row ("n" or "p") or in both."""
        middle = ROW_HEIGHT / 2
        boxes = [s for s in self.shapes if s[0] == layer
                 and (row is None or (row == "n") == (s[4] <= middle))]
        return min(b[1] for b in boxes), max(b[3] for b in boxes)

    def draw(self, layout, cell):
        for layer, x0, y0, x1, y1 in self.shapes:
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))


class Terminal:
    """A diffusion contact (x is its centre, y its lower edge) or a gate column (x0, x1)."""

    def __init__(self, kind, x, y=None, row=None, x0=None, x1=None, y0=None, y1=None):
        self.kind, self.x, self.y, self.row = kind, x, y, row
        self.x0, self.x1, self.y0, self.y1 = x0, x1, y0, y1

    def shifted(self, dx, dy):
        def move(value, step):
            return None if value is None else value + step
        return Terminal(self.kind, move(self.x, dx), move(self.y, dy), self.row,
                        move(self.x0, dx), move(self.x1, dx), move(self.y0, dy), move(self.y1, dy))

    def mirrored(self, axis):
        def flip(value):
            return None if value is None else 2 * axis - value
        x0, x1 = flip(self.x1), flip(self.x0)
        return Terminal(self.kind, flip(self.x), self.y, self.row, x0, x1, self.y0, self.y1)

    def flipped(self, height):
        def flip(value):
            return None if value is None else height - value
        y = None if self.y is None else height - self.y - CONT
        return Terminal(self.kind, self.x, y, self.row, self.x0, self.x1, flip(self.y1), flip(self.y0))

    def __repr__(self):
        if self.kind == "gate":
            return f"gate({self.x0:.3f}..{self.x1:.3f}, {self.y0:.3f}..{self.y1:.3f})"
        return f"{self.kind}({self.x:.3f}, {self.y:.3f}, {self.row})"


def diffusion(name, contact_y=None, span=None):
    return ("d", name, contact_y, span)


def gate(name, length, width):
    return ("g", name, length, width)


def diffusion_spans(row, segments, edge):
    """(span, least span, contact gaps, Activ height the contact needs) of each diffusion of a
    strip, in order; a diffusion's span is the one it gives, or else its least."""
    if not segments or segments[0][0] != "d" or segments[-1][0] != "d":
        raise ValueError("a strip starts and ends with diffusion")

    # DIFFUSION SPANS
    # A contact beside a gate narrower than the contact's Activ keeps Gat.d plus Cnt.c from
    # that gate instead of Cnt.f, since its own wider Activ must stop Gat.d short of the gate.
    spans = []
    for index, segment in enumerate(segments):
        if segment[0] != "d":
            continue
        _, name, contact_y, span = segment
        first, last = index == 0, index == len(segments) - 1
        gap = {}
        need = 0.0
        if contact_y is None:
            if first or last:
                least, rule = R.Act_c, "Act_c"
            else:
                least, rule = R.Gat_b, "Gat_b"
        else:
            far = contact_y - R.Cnt_c if row == "n" else contact_y + CONT + R.Cnt_c
            need = abs(far - edge)
            for side, neighbour in (("left", index - 1), ("right", index + 1)):
                if 0 <= neighbour < len(segments):
                    narrow = segments[neighbour][3] < need - 1e-9
                    gap[side] = R.Gat_d + R.Cnt_c if narrow else R.Cnt_f
                else:
                    gap[side] = R.Cnt_c
            least = gap["left"] + CONT + gap["right"]
            rule = "Cnt_f"
        span = least if span is None else span
        R.require(span, rule, f"diffusion {name} span", least=least)
        spans.append((span, least, gap, need))
    return spans


def strip(plan, row, x, segments, edge):
    """Draw diffusion and gates from x, each gate with its own device width.

    edge is the y of the row's fixed edge: the nMOS top or the pMOS bottom, so that every
    device of a row meets the channel at the same place."""
    sign = -1 if row == "n" else 1
    found = diffusion_spans(row, segments, edge)
    spans = [span for span, _, _, _ in found]
    gaps = [(gap, least) for _, least, gap, _ in found]
    needs = [need for _, _, _, need in found]

    cursor = x
    gates = []
    regions = []
    contacts = []
    for index, segment in enumerate(segments):
        if segment[0] == "d":
            _, name, contact_y, _ = segment
            number = len(regions)
            span = spans[number]
            first, last = index == 0, index == len(segments) - 1
            gap, least = gaps[number]
            if contact_y is not None:
                if first:
                    centre = cursor + span - gap["right"] - CONT / 2
                elif last:
                    centre = cursor + gap["left"] + CONT / 2
                else:
                    centre = cursor + gap["left"] + (span - least) / 2 + CONT / 2
                plan.contact(centre, contact_y)
                plan.terminals[name] = Terminal("diff", centre, contact_y, row)
                contacts.append(number)
            regions.append((cursor, cursor + span))
            cursor += span
        else:
            _, name, length, width = segment
            R.require(length, "Gat_a", f"gate {name} length")
            R.require(width, "Act_a", f"gate {name} width")
            far = edge + sign * width
            y0, y1 = min(edge, far) - R.Gat_c, max(edge, far) + R.Gat_c
            plan.box("GatPoly", cursor, y0, cursor + length, y1)
            plan.terminals[name] = Terminal("gate", cursor + length / 2, row=row, x0=cursor,
                                            x1=cursor + length, y0=y0, y1=y1)
            gates.append((cursor, cursor + length, width))
            cursor += length

    for index, (g0, g1, width) in enumerate(gates):
        left, right = regions[index], regions[index + 1]
        x0, x1 = left[0], right[1]
        # A taller device stops short of its shorter neighbour's gate (Gat.d).
        if index > 0 and gates[index - 1][2] < width:
            x0 = gates[index - 1][1] + R.Gat_d
        if index + 1 < len(gates) and gates[index + 1][2] < width:
            x1 = gates[index + 1][0] - R.Gat_d
        far = edge + sign * width
        plan.box("Activ", x0, min(edge, far), x1, max(edge, far))

    # CONTACT ACTIV BESIDE NARROW GATES
    for number in contacts:
        need = needs[number]
        x0, x1 = regions[number]
        narrow = False
        if number > 0 and gates[number - 1][2] < need - 1e-9:
            x0, narrow = gates[number - 1][1] + R.Gat_d, True
        if number < len(gates) and gates[number][2] < need - 1e-9:
            x1, narrow = gates[number][0] - R.Gat_d, True
        if narrow:
            far = edge + sign * need
            plan.box("Activ", x0, min(edge, far), x1, max(edge, far))
    return cursor
