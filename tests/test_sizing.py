import importlib.util
from pathlib import Path

import pytest

from ebpcell import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/sizing"

specification = importlib.util.spec_from_file_location("sizing", ROOT / "cells/ebp_xor2_1/sizing/sizing.py")
sizing = importlib.util.module_from_spec(specification)
specification.loader.exec_module(sizing)


def arcs(ratio, rise=1.0, fall=1.0):
    """Arc figures whose every ratio of ours is the given one, and whose delays against the kit's are rise and fall."""
    cold, hot = {}, {}
    for arc, edge in sizing.ARCS.items():
        hot[f"k_{arc}"] = cold[f"k_{arc}"] = 0.5
        hot[f"d_{arc}"] = 0.5 * (rise if edge == "rise" else fall) / ratio
        cold[f"d_{arc}"] = hot[f"d_{arc}"] * ratio
    return sizing.Arcs(cold, hot)


def candidate(ratio, screen=(), rise=0.9, fall=1.0, **sizes):
    return sizing.Candidate(dict(sizing.schematic_sizes(), **sizes), arcs(ratio, rise, fall), list(screen))


# ROW JUDGES
@pytest.mark.parametrize("row, inside, past", [
    ("xn_high", 0.9501, 0.9499),
    ("xn_write", 0.9999, 1.0001),
    ("static_ratio", 1.9999, 2.0001),
])
def test_row_limits(row, inside, past):
    assert sizing.ROWS[row].holds(inside)
    assert not sizing.ROWS[row].holds(past)
    assert not sizing.ROWS[row].holds(float("nan"))


# SPECIFICATION
def test_rows_follow_the_specification():
    rows = sizing.specification()
    every = (("tt", 1.2), ("ss", 1.08), ("ff", 1.32), ("sf", 1.08), ("fs", 1.08))
    assert rows["xn_high"].corners == rows["xn_write"].corners == rows["static_ratio"].corners == every
    assert rows["static_ratio"].samples == 0
    assert {row.temperatures for row in rows.values()} == {(-40, 125)}
    assert rows["xn_high"].samples == rows["xn_write"].samples == 30
    assert len(sizing.corners(rows["xn_write"], True)) == 5 * 2 * 30
    assert len(sizing.corners(rows["xn_write"], False)) == 5 * 2


@pytest.mark.parametrize("case, message", [
    ("missing.limits.toml", "cannot be read"),
    ("garbled.limits.toml", "cannot be read"),
    ("unknown_corner.limits.toml", "unknown corners"),
])
def test_bad_specification_fails(case, message):
    with pytest.raises(ValueError, match=message):
        sizing.specification(CASES / case)


def test_specification_without_a_bench_row_fails():
    with pytest.raises(ValueError, match="no row for xor_static xor_write"):
        sizing.specification(CASES / "unknown_corner.limits.toml", benches=("xor_write", "xor_static"))


@pytest.mark.parametrize("row, inside, past", [
    ("xn_high", 0.9801, 0.9799),
    ("xn_write", 0.4999, 0.5001),
    ("static_ratio", 1.4999, 1.5001),
])
def test_screen_limits(row, inside, past):
    assert sizing.SCREENS[row].holds(inside)
    assert not sizing.SCREENS[row].holds(past)


def test_delay_bounds():
    assert arcs(1.05, rise=sizing.RISE_BOUND - 0.001, fall=sizing.FALL_BOUND - 0.001).within_bounds
    assert not arcs(1.05, rise=sizing.RISE_BOUND + 0.001).within_bounds
    assert not arcs(1.05, fall=sizing.FALL_BOUND + 0.001).within_bounds


def reading(deck, row, value):
    job = spice.Job(ROOT / "benches" / f"{deck}.sp", spice.Corner("ss", 1.08, -40, 1), (), (row,))
    return spice.Result(job, {row: value}, 0.0, Path("run.log"))


@pytest.mark.parametrize("deck, row, low, high, worst", [
    ("xor_high", "xn_high", 0.97, 0.99, 0.97),
    ("xor_write", "xn_write", 0.2, 0.3, 0.3),
    ("xor_static", "static_ratio", 1.1, 1.4, 1.4),
])
def test_worst_sample_in_both_orders(deck, row, low, high, worst):
    for order in ((low, high), (high, low)):
        found = sizing.worst_samples([reading(deck, row, value) for value in order])
        assert found[row][0] == worst


def test_worst_arc_in_both_orders():
    for slow, fast in (("a_rise_b1", "b_rise_a1"), ("b_rise_a1", "a_rise_b1")):
        found = arcs(1.02)
        found.cold[f"d_{slow}"] = found.hot[f"d_{slow}"] * 1.07
        found.cold[f"d_{fast}"] = found.hot[f"d_{fast}"] * 1.05
        assert found.worst_arc == slow
        assert found.worst_ratio == pytest.approx(1.07)


def test_failed_run_fails_the_screen():
    error = spice.SpiceError("deck xor_write.sp at fs 1.08 V -40 C: no figure xn_write")
    assert sizing.row_faults([error], sizing.SCREENS) == [str(error)]


# PICK
def test_pick_does_not_depend_on_order():
    candidates = [
        candidate(1.060, stack=0.58),
        candidate(1.058, stack=0.58, inv_n=0.44),
        candidate(1.090, stack=0.44),
        candidate(1.040, stack=0.58, rise=1.2),
        candidate(1.050, screen=["xn_write = 1.2 at fs 1.08 V -40 C"], stack=0.58, **{"pass": 0.30}),
    ]
    forward = sizing.pick(candidates)
    backward = sizing.pick(list(reversed(candidates)))
    assert forward is backward
    assert forward.sizes["inv_n"] == 0.44


def test_pick_prefers_the_smaller_cell_within_the_tolerance():
    wide = candidate(1.050, keeper_l=1.00)
    narrow = candidate(1.050 + sizing.TOLERANCE / 2, keeper_l=0.50)
    assert sizing.pick([wide, narrow]) is narrow
    assert sizing.pick([narrow, wide]) is narrow
    narrow.arcs = arcs(1.050 + sizing.TOLERANCE * 2)
    assert sizing.pick([wide, narrow]) is wide
    assert sizing.pick([narrow, wide]) is wide


def test_pick_takes_the_lower_ratio_among_cells_of_one_size():
    lower = candidate(1.052, stack=0.58, inv_p=0.97)
    higher = candidate(1.055, stack=0.44, inv_p=0.80)
    assert sizing.pick([lower, higher]) is lower
    assert sizing.pick([higher, lower]) is lower


def test_pick_of_nothing_passing_is_none():
    assert sizing.pick([candidate(1.05, screen=["static_ratio = 2.5"]), candidate(1.02, rise=1.3)]) is None


# NETLISTS
def test_sizing_netlist_follows_the_schematic(tmp_path):
    sizes = dict(sizing.schematic_sizes(), stack=0.44, keeper_l=0.75)
    text = sizing.netlist(sizes, tmp_path).read_text()
    schematic = sizing.SCHEMATIC.read_text()
    assert [line.split()[:6] for line in text.splitlines()] == [line.split()[:6] for line in schematic.splitlines()]
    assert "XMNA X A tail VSS sg13_lv_nmos w=0.440u l=0.13u" in text
    assert "XMPK xn X VDD VDD sg13_lv_pmos w=" in text and "l=0.750u" in text
    assert sizing.schematic_sizes(text) == sizes


def test_sizes_outside_the_layout_ranges_fail(tmp_path):
    with pytest.raises(ValueError, match="stack=0.6"):
        sizing.netlist(dict(sizing.schematic_sizes(), stack=0.6), tmp_path)
    with pytest.raises(ValueError, match="keeper_l=0.1"):
        sizing.netlist(dict(sizing.schematic_sizes(), keeper_l=0.1), tmp_path)


# STACK AGAINST A HAND CALCULATION
def test_stack_fall_time_matches_charge_over_current(tmp_path):
    """X falls from VDD to VDD/2 through the stack alone into 300 fF in C (VDD/2) / I, with I the mean on-current."""
    corner = spice.Corner("tt", 1.20, 25)
    found = {}
    for width in (0.30, 0.58):
        text = sizing.netlist(dict(sizing.schematic_sizes(), stack=width), tmp_path).read_text()
        devices = [line for line in text.splitlines() if line.split()[:1] in (["XMNA"], ["XMNB"])]
        cell = tmp_path / f"stack_{width}.spice"
        cell.write_text(".subckt stack X A B VSS\n" + "\n".join(devices) + "\n.ends\n")
        job = spice.Job(CASES / "stack_fall.sp", corner, (cell,), ("t_fall", "i_half", "i_full"))
        found[width] = spice.Runner(tmp_path / "runs", workers=1).run([job])[0].figures
    for figures in found.values():
        current = (figures["i_half"] + figures["i_full"]) / 2
        assert figures["t_fall"] == pytest.approx(300e-15 * corner.vdd / 2 / current, rel=0.2)
    assert found[0.58]["i_full"] / found[0.30]["i_full"] == pytest.approx(0.58 / 0.30, rel=0.1)
