import klayout.db as db

from .draw import Plan, Terminal, diffusion, diffusion_spans, gate, strip
from .frame import N_INNER, N_OUTER, N_ROOM, N_TOP, P_BOTTOM, P_INNER, P_OUTER, P_ROOM
from .rules import RULES as R
from .rules import RuleError

CONTACT_Y = {
    ("n", "inner"): N_INNER,
    ("n", "outer"): N_OUTER,
    ("p", "inner"): P_INNER,
    ("p", "outer"): P_OUTER,
}


def edge(row):
    return N_TOP if row == "n" else P_BOTTOM


def check_width(row, width, what, contacted=True):
    R.require(width, "Act_a", what)
    if contacted:
        R.require(width, "Cnt_c", what, least=R.Cnt_a + 2 * R.Cnt_c)
    if row == "n" and width > N_ROOM + 1e-9:
        raise RuleError(f"pSD.j: {what} = {width:g} um leaves under {R.pSD_j:g} um from the tap's pSD")
    if row == "p" and width > P_ROOM + 1e-9:
        raise RuleError(f"pSD.i: {what} = {width:g} um leaves under {R.pSD_i:g} um of pSD above the gate")


def contact_y(row, side, width):
    if side not in ("inner", "outer"):
        raise ValueError(f"contact side {side!r} is neither inner nor outer")
    room = N_ROOM if row == "n" else P_ROOM
    if side == "outer" and width < room - 1e-9:
        raise RuleError(f"Cnt.c: an outer contact needs the full row, width {room:g} um, not {width:g} um")
    return CONTACT_Y[(row, side)]


def bridge(plan, name, lower, upper):
    """Join an nMOS and a pMOS gate of one column into one poly column."""
    n, p = plan.terminals.pop(lower), plan.terminals.pop(upper)
    if abs(n.x0 - p.x0) > 1e-9 or abs(n.x1 - p.x1) > 1e-9:
        raise ValueError(f"gate {name} is not one column")
    plan.box("GatPoly", n.x0, n.y1, n.x1, p.y0)
    plan.terminals[name] = Terminal("gate", n.x, row="np", x0=n.x0, x1=n.x1, y0=n.y0, y1=p.y1)


def check_length(length, what):
    R.require(length, "Gat_a", what)


# TG PAIR
def tg_pair(wn, wp, l, fingers=1, a_side="inner", b_side="inner"):
    check_width("n", wn, "wn")
    check_width("p", wp, "wp")
    check_length(l, "l")
    if fingers != int(fingers) or fingers < 1:
        raise ValueError(f"fingers = {fingers} is not a whole number of at least 1")
    plan = Plan()
    for row, width, gate_name in (("n", wn, "C"), ("p", wp, "CB")):
        segments = [diffusion(f"A.{row}", contact_y(row, a_side, width))]
        for index in range(1, int(fingers) + 1):
            name = "B" if index % 2 else "A"
            side = b_side if name == "B" else a_side
            suffix = "" if index < 2 else f"{index // 2 + 1}"
            segments.append(gate(f"{gate_name}{index if fingers > 1 else ''}", l, width))
            segments.append(diffusion(f"{name}{suffix}.{row}", contact_y(row, side, width)))
        strip(plan, row, 0.0, segments, edge(row))
    return plan


# PASS-TRANSISTOR XOR
def pt_xor(wn, wp, l, sense="xnor", out_side="outer"):
    check_width("n", wn, "wn")
    check_width("p", wp, "wp")
    check_length(l, "l")
    if sense not in ("xnor", "xor"):
        raise ValueError(f"sense {sense!r} is neither xnor nor xor")
    plan = Plan()
    middle = 2 * R.Cnt_f + R.Cnt_a
    # Pass devices in one row with the output between them, the series stack in the other.
    pass_row, stack_row = ("n", "p") if sense == "xnor" else ("p", "n")
    out = "xn" if sense == "xnor" else "x"
    rail = "VDD" if stack_row == "p" else "VSS"
    width = {"n": wn, "p": wp}
    strip(plan, pass_row, 0.0, [
        diffusion(f"B.{pass_row}", contact_y(pass_row, "inner", width[pass_row])),
        gate(f"A.{pass_row}", l, width[pass_row]),
        diffusion(f"{out}.{pass_row}", contact_y(pass_row, out_side, width[pass_row])),
        gate(f"B.{pass_row}g", l, width[pass_row]),
        diffusion(f"A.{pass_row}d", contact_y(pass_row, "inner", width[pass_row])),
    ], edge(pass_row))
    strip(plan, stack_row, 0.0, [
        diffusion(rail, contact_y(stack_row, "inner", width[stack_row])),
        gate(f"A.{stack_row}", l, width[stack_row]),
        diffusion("stack", None, span=middle),
        gate(f"B.{stack_row}g", l, width[stack_row]),
        diffusion(f"{out}.{stack_row}", contact_y(stack_row, "inner", width[stack_row])),
    ], edge(stack_row))
    bridge(plan, "A", "A.n", "A.p")
    bridge(plan, "B", "B.ng", "B.pg")
    plan.terminals["A.diff"] = plan.terminals.pop(f"A.{pass_row}d")
    plan.terminals["B.diff"] = plan.terminals.pop(f"B.{pass_row}")
    return plan


# INVERTER WITH OPTIONAL KEEPER AND STACK
def inverter(wn, wp, l, keeper_w=0.0, keeper_l=0.0, keeper_rail="VDD", stack_w=0.0, stack_tail=0.0):
    check_width("n", wn, "wn")
    check_width("p", wp, "wp")
    check_length(l, "l")
    if keeper_rail not in ("VDD", "VSS"):
        raise ValueError(f"keeper rail {keeper_rail!r} is neither VDD nor VSS")
    keeper = keeper_w > 0
    stack = stack_w > 0
    keeper_row = "p" if keeper_rail == "VDD" else "n"
    if keeper:
        # A keeper narrower than its contacts gets wider Activ around them (a dog bone).
        check_width(keeper_row, keeper_w, "keeper_w", contacted=False)
        check_length(keeper_l, "keeper_l")
    if stack:
        if keeper and keeper_row == "n":
            raise ValueError("a keeper to VSS leaves no room for the stack in the nMOS row")
        check_width("n", stack_w, "stack_w")
        if stack_tail:
            R.require(stack_tail, "Gat_b", "stack_tail")
    rails = {"n": "VSS", "p": "VDD"}
    width = {"n": wn, "p": wp}
    segments = {}
    for row in ("n", "p"):
        inner = contact_y(row, "inner", width[row])
        if stack and row == "n":
            # With the stack, the nMOS turns round so that its output diffusion is the stack's too.
            segments[row] = [diffusion("VSS.stack", inner), gate("stack.rail", l, stack_w),
                             diffusion("stack.middle", None, span=stack_tail or None),
                             gate("stack.output", l, stack_w), diffusion("Y.n", inner),
                             gate("A.n", l, wn), diffusion("VSS", inner)]
            continue
        chain = []
        if keeper and row == keeper_row:
            chain += [diffusion("K", inner), gate("KG", keeper_l, keeper_w)]
        chain += [diffusion(rails[row], inner), gate(f"A.{row}", l, width[row]), diffusion(f"Y.{row}", inner)]
        segments[row] = chain

    # Rows drawn apart, then moved so that their gate columns line up.
    drawn = {}
    for row in ("n", "p"):
        drawn[row] = Plan()
        strip(drawn[row], row, 0.0, segments[row], edge(row))
    start = {row: drawn[row].terminals[f"A.{row}"].x0 for row in ("n", "p")}
    column = max(start.values())
    plan = Plan()
    for row in ("n", "p"):
        moved = drawn[row].shifted(column - start[row])
        plan.shapes += moved.shapes
        plan.terminals.update(moved.terminals)
    bridge(plan, "A", "A.n", "A.p")
    return plan


# CHAIN OF DEVICES
def chain_segments(row, text, l):
    """Segments of one row from text: a diffusion is a net name, or ~ for a stack's middle without a
    contact (~0.35 for one 0.35 um long), and a gate is NAME:WIDTH in um."""
    tokens = text.split()
    if len(tokens) < 3 or len(tokens) % 2 == 0:
        raise ValueError(f"{row} row {text!r} is not diffusion, gate, diffusion, ... diffusion")
    segments, names = [], set()
    for index, token in enumerate(tokens):
        if index % 2 == 0:
            if ":" in token:
                raise ValueError(f"{row} row: {token!r} stands where a diffusion belongs")
            if token.startswith("~"):
                span = None
                if token != "~":
                    try:
                        span = float(token[1:])
                    except ValueError:
                        raise ValueError(f"{row} row: {token!r} is not ~ or ~ with a span in um") from None
                segments.append(diffusion("~", None, span))
                continue
            if token in names:
                raise ValueError(f"{row} row: diffusion {token} appears twice")
            names.add(token)
            segments.append(diffusion(f"{token}.{row}", CONTACT_Y[(row, "inner")]))
            continue
        name, _, width = token.partition(":")
        try:
            width = float(width)
        except ValueError:
            raise ValueError(f"{row} row: gate {token!r} has no width in um") from None
        if not name:
            raise ValueError(f"{row} row: gate {token!r} has no name")
        check_width(row, width, f"gate {name} width", contacted=False)
        segments.append(gate(f"{name}@{row}", l, width))
    return segments


def chain(n, p, l):
    """nMOS and pMOS strips whose gates stand in columns. A gate with the same name in both rows
    is one poly column; the two pieces of a column with different names stay apart."""
    check_length(l, "l")
    rows = {"n": chain_segments("n", n, l), "p": chain_segments("p", p, l)}
    if [segment[0] for segment in rows["n"]] != [segment[0] for segment in rows["p"]]:
        raise ValueError("the n and p rows have different numbers of devices")

    # Each diffusion takes the larger span of its two rows, so that the gates line up.
    found = [[span for span, *_ in diffusion_spans(row, rows[row], edge(row))] for row in rows]
    spans = [max(pair) for pair in zip(*found)]
    plan = Plan()
    for row, segments in rows.items():
        widths = iter(spans)
        placed = [diffusion(s[1], s[2], next(widths)) if s[0] == "d" else s for s in segments]
        strip(plan, row, 0.0, placed, edge(row))
    plan.terminals.pop("~.n", None)
    plan.terminals.pop("~.p", None)

    # GATE COLUMNS
    for low, high in zip(rows["n"], rows["p"]):
        if low[0] != "g":
            continue
        n_name, p_name = low[1][:-2], high[1][:-2]
        if n_name == p_name:
            bridge(plan, n_name, low[1], high[1])
            continue
        for old, new in ((low[1], n_name), (high[1], p_name)):
            if new in plan.terminals:
                raise ValueError(f"gate {new} stands in two columns")
            plan.terminals[new] = plan.terminals.pop(old)
    return plan


# PCELL DECLARATIONS
class PlannedCell(db.PCellDeclarationHelper):
    planner = None
    names = ()

    def arguments(self):
        return {name: getattr(self, name) for name in self.names}

    def display_text_impl(self):
        values = ", ".join(f"{name}={getattr(self, name)}" for name in self.names)
        return f"{type(self).__name__}({values})"

    def produce_impl(self):
        type(self).planner(**self.arguments()).draw(self.layout, self.cell)


class TgPair(PlannedCell):
    planner = staticmethod(tg_pair)
    names = ("wn", "wp", "l", "fingers", "a_side", "b_side")

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "nMOS width (um)", default=0.58)
        self.param("wp", self.TypeDouble, "pMOS width (um)", default=0.97)
        self.param("l", self.TypeDouble, "Gate length (um)", default=0.13)
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("a_side", self.TypeString, "Contact of A (inner or outer)", default="inner")
        self.param("b_side", self.TypeString, "Contact of B (inner or outer)", default="inner")


class PtXor(PlannedCell):
    planner = staticmethod(pt_xor)
    names = ("wn", "wp", "l", "sense", "out_side")

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "nMOS width (um)", default=0.58)
        self.param("wp", self.TypeDouble, "pMOS width (um)", default=0.97)
        self.param("l", self.TypeDouble, "Gate length (um)", default=0.13)
        self.param("sense", self.TypeString, "Sense (xnor or xor)", default="xnor")
        self.param("out_side", self.TypeString, "Contact of the output (inner or outer)", default="outer")


class Inverter(PlannedCell):
    planner = staticmethod(inverter)
    names = ("wn", "wp", "l", "keeper_w", "keeper_l", "keeper_rail", "stack_w", "stack_tail")

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "nMOS width (um)", default=0.58)
        self.param("wp", self.TypeDouble, "pMOS width (um)", default=0.97)
        self.param("l", self.TypeDouble, "Gate length (um)", default=0.13)
        self.param("keeper_w", self.TypeDouble, "Keeper width (um), 0 for none", default=0.0)
        self.param("keeper_l", self.TypeDouble, "Keeper length (um)", default=0.5)
        self.param("keeper_rail", self.TypeString, "Keeper rail (VDD or VSS)", default="VDD")
        self.param("stack_w", self.TypeDouble, "Output stack nMOS width (um), 0 for none", default=0.0)
        self.param("stack_tail", self.TypeDouble, "Stack middle node span (um), 0 for the least", default=0.0)


class Chain(PlannedCell):
    planner = staticmethod(chain)
    names = ("n", "p", "l")

    def __init__(self):
        super().__init__()
        self.param("n", self.TypeString, "nMOS row", default="VSS A:0.30 Y")
        self.param("p", self.TypeString, "pMOS row", default="VDD A:0.30 Y")
        self.param("l", self.TypeDouble, "Gate length (um)", default=0.13)


PLANNERS = {"tg_pair": tg_pair, "pt_xor": pt_xor, "inverter": inverter, "chain": chain}
DECLARATIONS = {"tg_pair": TgPair, "pt_xor": PtXor, "inverter": Inverter, "chain": Chain}
