import json

import pytest

from ebp import plan
from ebp.frame import N_ROOM, P_ROOM
from ebp.rules import RULES, Rules, RuleError

MIN_CONTACTED = RULES.Cnt_a + 2 * RULES.Cnt_c
STEP = RULES.grid


def draw(name, **overrides):
    base = {
        "tg_pair": dict(wn=0.58, wp=0.97, l=0.13),
        "pt_xor": dict(wn=0.58, wp=0.97, l=0.13),
        "inverter": dict(wn=0.58, wp=0.97, l=0.13),
    }[name]
    base.update(overrides)
    return plan(name, **base)


# RULE TABLE
def test_values_come_from_the_kit_table():
    assert RULES.Gat_a == pytest.approx(0.13)
    assert RULES.Cnt_f == pytest.approx(0.11)


def test_missing_table_fails(tmp_path):
    with pytest.raises(RuleError, match="missing"):
        Rules(tmp_path / "nokit_tech.json")


def test_missing_rule_fails(tmp_path):
    table = tmp_path / "tech.json"
    table.write_text(json.dumps({"techParams": {"Act_a": 0.15}}))
    with pytest.raises(RuleError, match="Act.b is missing"):
        Rules(table)


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "tech.json"
    table.write_text("{techParams: ")
    with pytest.raises(RuleError, match="cannot be read"):
        Rules(table)


# LIMITS OF EACH PRIMITIVE
@pytest.mark.parametrize("name", ["tg_pair", "pt_xor", "inverter"])
def test_length_just_under_gat_a(name):
    draw(name, l=RULES.Gat_a)
    with pytest.raises(RuleError, match=r"^Gat\.a"):
        draw(name, l=RULES.Gat_a - STEP)


@pytest.mark.parametrize("name, width", [
    ("tg_pair", "wn"), ("tg_pair", "wp"), ("pt_xor", "wp"), ("inverter", "wn"), ("inverter", "wp"),
])
def test_width_just_under_a_contact(name, width):
    draw(name, **{width: MIN_CONTACTED})
    with pytest.raises(RuleError, match=r"^Cnt\.c"):
        draw(name, **{width: MIN_CONTACTED - STEP})


@pytest.mark.parametrize("name", ["tg_pair", "pt_xor", "inverter"])
def test_width_under_act_a(name):
    with pytest.raises(RuleError, match=r"^Act\.a"):
        draw(name, wn=RULES.Act_a - STEP)


@pytest.mark.parametrize("name", ["tg_pair", "pt_xor", "inverter"])
def test_nmos_just_over_its_row(name):
    draw(name, wn=N_ROOM)
    with pytest.raises(RuleError, match=r"^pSD\.j"):
        draw(name, wn=N_ROOM + STEP)


@pytest.mark.parametrize("name", ["tg_pair", "pt_xor", "inverter"])
def test_pmos_just_over_its_row(name):
    draw(name, wp=P_ROOM)
    with pytest.raises(RuleError, match=r"^pSD\.i"):
        draw(name, wp=P_ROOM + STEP)


@pytest.mark.parametrize("name", ["tg_pair", "pt_xor", "inverter"])
def test_off_grid_fails(name):
    with pytest.raises(RuleError, match=r"^grid"):
        draw(name, l=RULES.Gat_a + STEP / 2)


def test_outer_contact_needs_the_full_row():
    draw("tg_pair", b_side="outer")
    with pytest.raises(RuleError, match=r"^Cnt\.c"):
        draw("tg_pair", b_side="outer", wn=N_ROOM - STEP)
    with pytest.raises(RuleError, match=r"^Cnt\.c"):
        draw("pt_xor", wn=N_ROOM - STEP)


def test_keeper_just_under_gat_a():
    draw("inverter", keeper_w=0.30, keeper_l=RULES.Gat_a)
    with pytest.raises(RuleError, match=r"^Gat\.a"):
        draw("inverter", keeper_w=0.30, keeper_l=RULES.Gat_a - STEP)


def test_keeper_narrower_than_its_contacts():
    draw("inverter", keeper_w=RULES.Act_a, keeper_l=RULES.Gat_a)
    with pytest.raises(RuleError, match=r"^Act\.a"):
        draw("inverter", keeper_w=RULES.Act_a - STEP, keeper_l=0.5)
    with pytest.raises(RuleError, match=r"^pSD\.i"):
        draw("inverter", keeper_w=P_ROOM + STEP, keeper_l=0.5)


# OUTPUT STACK OF THE INVERTER
def test_stack_width_limits():
    draw("inverter", stack_w=MIN_CONTACTED)
    draw("inverter", stack_w=N_ROOM)
    with pytest.raises(RuleError, match=r"^Cnt\.c"):
        draw("inverter", stack_w=MIN_CONTACTED - STEP)
    with pytest.raises(RuleError, match=r"^Act\.a"):
        draw("inverter", stack_w=RULES.Act_a - STEP)
    with pytest.raises(RuleError, match=r"^pSD\.j"):
        draw("inverter", stack_w=N_ROOM + STEP)
    with pytest.raises(RuleError, match=r"^grid"):
        draw("inverter", stack_w=0.58 + STEP / 2)


def test_stack_middle_just_under_gat_b():
    draw("inverter", stack_w=0.58, stack_tail=RULES.Gat_b)
    with pytest.raises(RuleError, match=r"^Gat\.b"):
        draw("inverter", stack_w=0.58, stack_tail=RULES.Gat_b - STEP)


def test_stack_and_keeper_to_vss_do_not_share_the_row():
    with pytest.raises(ValueError, match="no room for the stack"):
        draw("inverter", stack_w=0.58, keeper_w=0.3, keeper_l=0.5, keeper_rail="VSS")


# NARROW PASS ROW
def test_output_contact_can_sit_inside_a_narrow_pass_row():
    draw("pt_xor", wn=MIN_CONTACTED, out_side="inner")
    with pytest.raises(ValueError, match="contact side"):
        draw("pt_xor", out_side="middle")


def test_garbled_choices_fail():
    with pytest.raises(ValueError, match="fingers"):
        draw("tg_pair", fingers=0)
    with pytest.raises(ValueError, match="sense"):
        draw("pt_xor", sense="nand")
    with pytest.raises(ValueError, match="keeper rail"):
        draw("inverter", keeper_w=0.3, keeper_l=0.5, keeper_rail="VCC")
    with pytest.raises(ValueError, match="contact side"):
        draw("tg_pair", a_side="middle")
