import importlib.util
import re
import sys
from pathlib import Path

import pytest

from ebpcell import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/xdff_sizing"

specification = importlib.util.spec_from_file_location("xdff_sizing", ROOT / "cells/ebp_xdfrbpq_1/sizing/sizing.py")
sizing = importlib.util.module_from_spec(specification)
sys.modules["xdff_sizing"] = sizing
specification.loader.exec_module(sizing)
Case = sizing.Case


def clock(rise=1.0, fall=1.0, cap=0.9, energy=0.6, ahead=(0.0, 1.0)):
    """Clock figures whose CLK to Q, CLK load and CLK energy over the kit's are the given shares."""
    figures = {"kit_clk_q_rise": 0.245, "kit_clk_q_fall": 0.229, "kit_clk_cap_rise": 0.0037,
               "kit_clk_cap_fall": 0.0037, "kit_clk_energy_0": 0.0191, "kit_clk_energy_1": 0.0192,
               "q_ahead_of_rise": ahead[0], "q_ahead_of_fall": ahead[1],
               "clear_high": 0.238, "clear_low": 0.244, "kit_clear_high": 0.295, "kit_clear_low": 0.287}
    figures |= {"clk_q_rise": 0.245 * rise, "clk_q_fall": 0.229 * fall,
                "clk_cap_rise": 0.0037 * cap, "clk_cap_fall": 0.0037 * cap,
                "clk_energy_0": 0.0191 * energy, "clk_energy_1": 0.0192 * energy}
    figures |= {arc: 0.2 for arc in sizing.CLOCK_FIGURES if arc.startswith("xor_")}
    assert set(figures) == set(sizing.CLOCK_FIGURES)
    return figures


def requirements(setup=0.15, hold=-0.08):
    return {case: setup if case.kind == "setup" else hold for case in sizing.CASES}


KIT = {Case("setup", "d", "rise"): 0.12, Case("setup", "d", "fall"): 0.114,
       Case("hold", "d", "rise"): -0.066, Case("hold", "d", "fall"): -0.033}


def row(table, figure):
    return next(one for one in table if one.figure == figure)


# CASES
@pytest.mark.parametrize("case, x_edge, q_edge, arc", [
    (Case("setup", "a", "rise", "b_0"), "rise", "rise", "xor_a_rise_b_0"),
    (Case("setup", "a", "rise", "b_1"), "fall", "fall", "xor_a_rise_b_1"),
    (Case("hold", "b", "fall", "a_1"), "rise", "fall", "xor_b_fall_a_1"),
    (Case("hold", "b", "fall", "a_0"), "fall", "rise", "xor_b_fall_a_0"),
])
def test_cases_follow_the_xor(case, x_edge, q_edge, arc):
    assert (case.x_edge, case.q_edge, case.xor_arc) == (x_edge, q_edge, arc)


@pytest.mark.parametrize("side", ["a_0", "b_2", ""])
def test_a_side_state_that_names_the_pin_itself_or_nothing_fails(side):
    with pytest.raises(ValueError, match="side state"):
        Case("setup", "a", "rise", side).x_edge


def test_decks_carry_every_case():
    timing = sizing.TIMING_DECK.read_text()
    clock_deck = sizing.CLOCK_DECK.read_text()
    for case in sizing.CASES:
        assert re.search(rf"^\.param {case.name}=", timing, re.M)
        assert re.search(rf"^meas tran at_limit_{case.name} find v\(q_{case.name}\) at=\$&sample_{case.q_edge}$",
                         timing, re.M)
        assert f"meas tran at_late_{case.name} " in timing
        pins = re.search(rf"^X{case.name.upper()} q_{case.name} (\S+) (\S+) clk high vpwr 0 ebp_xdfrbpq_1$",
                         timing, re.M)
        assert pins, case.name
        side = "high" if case.other else "0"
        assert pins.groups() == ((f"in_{case.name}", side) if case.pin == "a" else (side, f"in_{case.name}"))
    for figure in sizing.CLOCK_FIGURES:
        assert re.search(rf"^\s*let {figure} = ", clock_deck, re.M), figure


# LIMITS
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_to_q_bound(edge):
    assert not sizing.clock_faults(clock(**{edge: 1.0999}))
    assert [fault.split(" ")[3] for fault in sizing.clock_faults(clock(**{edge: 1.1001}))] == [edge]
    assert row(sizing.rows(clock(**{edge: 1.0999}), requirements(), KIT), f"CLK to Q {edge}").met
    assert not row(sizing.rows(clock(**{edge: 1.1001}), requirements(), KIT), f"CLK to Q {edge}").met


def test_clock_capacitance_bound():
    assert not sizing.clock_faults(clock(cap=0.9999))
    assert len(sizing.clock_faults(clock(cap=1.0001))) == 2


def test_clock_energy_bound():
    assert not sizing.clock_faults(clock(energy=0.9999))
    assert sizing.clock_faults(clock(energy=1.0001)) == [
        "CLK energy with Q = 0 19.10 fJ over 19.10 fJ", "CLK energy with Q = 1 19.20 fJ over 19.20 fJ"]
    for level in (0, 1):
        figures = clock()
        figures[f"clk_energy_{level}"] = figures[f"kit_clk_energy_{level}"] * 1.0001
        table = sizing.rows(figures, requirements(), KIT)
        assert [one.figure for one in table if not one.met] == [f"CLK energy Q = {level}"]


def test_q_that_moves_before_its_clock_edge_fails():
    assert not sizing.clock_faults(clock(ahead=(0.0999, 0.9001)))
    assert sizing.clock_faults(clock(ahead=(0.1001, 1.0))) == ["Q at 0.10 VDD before the CLK edge that stores 1"]


@pytest.mark.parametrize("pin, edge", [("a", "rise"), ("a", "fall"), ("b", "rise"), ("b", "fall")])
def test_setup_against_the_kit_pair(pin, edge):
    """The pair's path is the XOR's 0.2 ns, the kit's setup for the edge D sees and its CLK to Q."""
    figures = clock()
    cases = [case for case in sizing.CASES if case.kind == "setup" and case.pin == pin and case.edge == edge]
    pair = max(0.2 + KIT[Case("setup", "d", case.x_edge)] + figures[f"kit_clk_q_{case.q_edge}"] for case in cases)

    def table(margin):
        found = requirements()
        for case in cases:
            found[case] = pair - figures[f"clk_q_{case.q_edge}"] + margin
        return row(sizing.rows(figures, found, KIT), f"{pin.upper()} {edge} setup + CLK to Q")

    assert table(-0.0001).met
    assert not table(0.0001).met


@pytest.mark.parametrize("pin, edge", [("a", "rise"), ("a", "fall"), ("b", "rise"), ("b", "fall")])
def test_hold_allowance(pin, edge):
    """Each hold is held to the larger of the kit's holds for the edges D sees, plus 0.02 ns."""
    cases = [case for case in sizing.CASES if case.kind == "hold" and case.pin == pin and case.edge == edge]
    bound = max(KIT[Case("hold", "d", case.x_edge)] for case in cases) + sizing.HOLD_ALLOWANCE

    def table(margin):
        found = requirements()
        found[cases[0]] = bound + margin
        return row(sizing.rows(clock(), found, KIT), f"{pin.upper()} {edge} hold")

    assert table(-0.0001).met
    assert not table(0.0001).met


@pytest.mark.parametrize("device, width, allowed", [
    ("XMNQ", 0.58, True), ("XMNQ", 0.5801, False), ("XMPQ", 0.97, True), ("XMPQ", 0.9701, False),
    ("XMNA", 0.30, True), ("XMNA", 0.2999, False), ("XMPA", 0.2999, False),
])
def test_width_ranges(device, width, allowed):
    widths = sizing.schematic_widths() | {device: width}
    assert (sizing.outside(widths) == []) is allowed
    if not allowed:
        with pytest.raises(ValueError, match=f"{device}={width:g}"):
            sizing.schematic_text(widths)


def test_an_unknown_device_fails():
    assert sizing.outside({"XMNX": 0.3}) == ["XMNX: no such device"]


# WORST OF SEVERAL
def test_setup_row_keeps_the_worst_side_state_in_both_orders():
    for first, second in (("b_0", "b_1"), ("b_1", "b_0")):
        for order in (1, -1):
            found = requirements()
            found[Case("setup", "a", "fall", first)] = 0.25
            found[Case("setup", "a", "fall", second)] = 0.20
            found = dict(list(found.items())[::order])
            table = sizing.rows(clock(), found, KIT)
            kept = row(table, "A fall setup + CLK to Q")
            case = Case("setup", "a", "fall", first)
            assert kept.worst == first
            assert kept.ours == pytest.approx(0.25 + clock()[f"clk_q_{case.q_edge}"])


def test_hold_row_keeps_the_worst_side_state_in_both_orders():
    for first, second in (("a_0", "a_1"), ("a_1", "a_0")):
        for order in (1, -1):
            found = requirements()
            found[Case("hold", "b", "rise", first)] = -0.05
            found[Case("hold", "b", "rise", second)] = -0.09
            found = dict(list(found.items())[::order])
            kept = row(sizing.rows(clock(), found, KIT), "B rise hold")
            assert (kept.worst, kept.ours) == (first, -0.05)


def test_clear_keeps_the_slower_phase_in_both_orders():
    for high, low in ((0.25, 0.24), (0.24, 0.25)):
        figures = clock() | {"clear_high": high, "clear_low": low, "kit_clear_high": low, "kit_clear_low": high}
        ours, kit, phase = sizing.clear(figures)
        assert (ours, kit) == (0.25, 0.25)
        assert phase == ("high" if high > low else "low")


def test_changes_list_every_moved_device():
    base = sizing.schematic_widths()
    moved = base | {"XMNC": 0.42, "XMPQ": 0.80}
    assert sizing.changes(moved, base) == [("XMNC", base["XMNC"], 0.42), ("XMPQ", base["XMPQ"], 0.80)]
    assert sizing.changes(base, base) == []


# MEASURES
@pytest.fixture
def fake_clock(tmp_path, ngspice_prints):
    def answer(case):
        ngspice_prints(CASES / case)
        runner = spice.Runner(tmp_path / "runs", workers=1)
        return runner.run([sizing.clock_job((), "fake")])[0].figures
    return answer


def test_good_clock_output_is_read(fake_clock):
    figures = fake_clock("clock_good.out")
    assert set(figures) == set(sizing.CLOCK_FIGURES)
    assert figures["clk_energy_1"] == pytest.approx(1.134897e-02)


def test_missing_measure_fails(fake_clock):
    with pytest.raises(spice.SpiceError, match="xdff_clock.sp .*no figure clk_energy_0 clk_energy_1 "
                                               "kit_clk_energy_0 kit_clk_energy_1"):
        fake_clock("clock_missing.out")


def test_garbled_measure_fails(fake_clock):
    with pytest.raises(spice.SpiceError, match="cannot read 'clk_cap_fall = 1.85.2170e-03'"):
        fake_clock("clock_garbled.out")
