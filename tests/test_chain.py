import pytest

from ebp import library, plan
from ebp.frame import N_ROOM, P_ROOM
from ebp.rules import RULES, RuleError

STEP = RULES.grid
LATCH = {"n": "m T.n:0.30 ma F.n:0.30 ~ B:0.30 VSS A:0.58 mb",
         "p": "m T.p:0.30 ma F.p:0.30 ~ B:0.30 VDD A:0.64 mb"}


def inverter(wn=0.30, wp=0.30, l=0.13):
    return plan("chain", n=f"VSS A:{wn:g} Y", p=f"VDD A:{wp:g} Y", l=l)


# RULES JUST PAST THEIR LIMITS
def test_length_just_under_gat_a():
    inverter(l=RULES.Gat_a)
    with pytest.raises(RuleError, match=r"^Gat\.a"):
        inverter(l=RULES.Gat_a - STEP)


def test_width_just_under_act_a():
    inverter(wn=RULES.Act_a)
    with pytest.raises(RuleError, match=r"^Act\.a"):
        inverter(wn=RULES.Act_a - STEP)


def test_nmos_just_over_its_row():
    inverter(wn=N_ROOM)
    with pytest.raises(RuleError, match=r"^pSD\.j"):
        inverter(wn=N_ROOM + STEP)


def test_pmos_just_over_its_row():
    inverter(wp=P_ROOM)
    with pytest.raises(RuleError, match=r"^pSD\.i"):
        inverter(wp=P_ROOM + STEP)


def test_off_grid_width_fails():
    with pytest.raises(RuleError, match="^grid"):
        inverter(wn=0.30 + STEP / 5)


def test_stack_middle_just_under_gat_b():
    plan("chain", n=f"VSS A:0.30 ~{RULES.Gat_b:g} B:0.30 Y", p="VDD A:0.30 Y1 B:0.30 Y2", l=0.13)
    with pytest.raises(RuleError, match=r"^Gat\.b"):
        plan("chain", n=f"VSS A:0.30 ~{RULES.Gat_b - STEP:g} B:0.30 Y", p="VDD A:0.30 Y1 B:0.30 Y2", l=0.13)


# GARBLED TEXT
@pytest.mark.parametrize("n, p, message", [
    ("VSS A:0.30", "VDD A:0.30", "not diffusion, gate"),
    ("VSS A:0.30 Y:0.30", "VDD A:0.30 Y", "where a diffusion belongs"),
    ("VSS A Y", "VDD A:0.30 Y", "no width"),
    ("VSS :0.30 Y", "VDD A:0.30 Y", "no name"),
    ("Y A:0.30 Y", "VDD A:0.30 Z", "appears twice"),
    ("VSS A:0.30 Y", "VDD A:0.30 Y B:0.30 Z", "different numbers"),
    ("VSS A:0.30 ~x B:0.30 Y", "VDD A:0.30 Z B:0.30 Y", "not ~ or ~ with a span"),
    ("VSS A:0.30 Y B:0.30 Z", "VDD C:0.30 Y A:0.30 Z", "two columns"),
])
def test_garbled_rows_fail(n, p, message):
    with pytest.raises(ValueError, match=message):
        plan("chain", n=n, p=p, l=0.13)


# COLUMNS
def test_gates_line_up_in_columns():
    terminals = plan("chain", l=0.13, **LATCH).terminals
    for n_gate, p_gate in (("T.n", "T.p"), ("F.n", "F.p")):
        assert terminals[n_gate].x0 == pytest.approx(terminals[p_gate].x0)
        assert terminals[n_gate].y1 < terminals[p_gate].y0
    for name in ("B", "A"):
        assert terminals[name].row == "np"
    assert terminals["ma.n"].x == pytest.approx(terminals["ma.p"].x)
    assert "~.n" not in terminals and "~.p" not in terminals


def test_wider_row_sets_the_span():
    wide = plan("chain", n="VSS A:0.30 ~0.40 B:0.30 Y", p="VDD A:0.30 Z B:0.30 Y", l=0.13).terminals
    narrow = plan("chain", n="VSS A:0.30 ~ B:0.30 Y", p="VDD A:0.30 Z B:0.30 Y", l=0.13).terminals
    assert wide["B"].x - wide["A"].x == pytest.approx(0.40 + 0.13)
    assert narrow["B"].x - narrow["A"].x > RULES.Gat_b + 0.13


def test_library_draws_the_chain():
    layout = library().layout()
    assert layout.pcell_declaration("chain") is not None
