import re
import shutil
import subprocess
from pathlib import Path

import pytest

from char import decks, reader, sequential, tables
from ebpcell import spice
from ebpcell.celldef import load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/sequential"
SERIALISER = load(ROOT / "cells/ebp_ser2_1/cell.toml")
SCHEMATIC = ROOT / "cells/ebp_ser2_1/ebp_ser2_1.spice"
EXTRACTED = ROOT / "build/extracted/ebp_ser2_1.spice"
TYPICAL_LIBERTY = ROOT / "lib/ebpcell_typ_1p20V_25C.lib"
TYPICAL = spice.Corner("tt", 1.2, 25)


def case(pin, rises, **state):
    found = [item for item in sequential.cases(SERIALISER)
             if item.pin == pin and item.rises == rises and item.state.dict() == state]
    assert len(found) == 1
    return found[0]


# CASES AND PICKS
def test_every_sensitising_side_state_is_a_case():
    names = [item.name for item in sequential.cases(SERIALISER)]
    assert len(names) == 12
    assert "s_rise_d00_d11" in names and "s_rise_d00_d10" not in names
    assert case("D0", True, D1=1, S=0).stored == 1
    assert case("S", True, D0=1, D1=0).stored == 0


@pytest.mark.parametrize("values", [(0.120, 0.135), (0.135, 0.120)])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_largest_requirement_over_side_states(values, kind):
    assert sequential.largest(values) == pytest.approx(0.135)
    assert tables.WORST[kind](values) == pytest.approx(0.135)


def test_no_side_state_fails():
    with pytest.raises(sequential.SequentialError, match="no side state"):
        sequential.largest([])


@pytest.mark.parametrize("slew", [sequential.CONSTRAINT_SLEWS[-1] + 0.001, sequential.CONSTRAINT_SLEWS[0] - 0.001])
def test_pulse_width_just_past_the_grid_end_is_refused(slew):
    ports = decks.ports(SCHEMATIC, "ebp_ser2_1")
    with pytest.raises(sequential.SequentialError, match="not a point of the constraint grid"):
        sequential.search_deck("ebp_ser2_1", ports, SERIALISER, "high", None, sequential.CONSTRAINT_SLEWS[0], slew,
                               (0.05, 0.45), 1.2)


# SEARCH OUTPUT
def test_search_that_never_held_its_answer_fails():
    with pytest.raises(sequential.SequentialError, match="did not hold the answer"):
        sequential.search_result({"result": 0.0, "search_failed": 1.0}, "deck setup.sp")
    assert sequential.search_result({"result": 1.5e-10, "search_failed": 0.0}, "deck setup.sp") == pytest.approx(0.15)


@pytest.mark.parametrize("text, message", [
    ("result = 1.5E-10\n", "no figure search_failed"),
    ("result = 1.5E-10 ps\nsearch_failed = 0\n", "cannot read"),
])
def test_missing_or_garbled_search_output_fails(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.figures(text, ["result", "search_failed"], "deck setup.sp")


# SEARCHES IN NGSPICE
def search(tmp_path, bracket, widenings=sequential.WIDENINGS, monkeypatch=None, at=None):
    if monkeypatch is not None:
        monkeypatch.setattr(sequential, "WIDENINGS", widenings)
    ports = decks.ports(SCHEMATIC, "ebp_ser2_1")
    text, names = sequential.search_deck("ebp_ser2_1", ports, SERIALISER, "setup", case("D0", True, D1=0, S=0),
                                         0.0186, 0.0186, bracket, 1.2, at=at)
    deck = tmp_path / "setup.sp"
    deck.write_text(text)
    runner = spice.Runner(tmp_path / "runs", workers=1)
    result = runner.run([spice.Job(deck, TYPICAL, (str(SCHEMATIC),), tuple(names), tag="setup")])[0]
    if at is not None:
        return result.figures["passes"]
    return sequential.search_result(result.figures, "deck setup.sp")


def test_setup_search_fails_when_capture_fails_just_past_its_bracket(tmp_path, monkeypatch):
    found = search(tmp_path, (0.0, 0.4))
    assert 0.05 < found < 0.3
    with pytest.raises(sequential.SequentialError, match="did not hold the answer"):
        search(tmp_path, (found - 0.05, found - 0.002), widenings=0, monkeypatch=monkeypatch)
    assert search(tmp_path, None, at=found + 0.003) == 1
    assert search(tmp_path, None, at=found - 0.003) == 0


# AGAINST SIMULATIONS WRITTEN APART
def liberty_cell():
    if not TYPICAL_LIBERTY.is_file() or not EXTRACTED.is_file():
        pytest.fail(f"{TYPICAL_LIBERTY} or {EXTRACTED} is missing; run make first")
    return reader.read(TYPICAL_LIBERTY).child("cell", "ebp_ser2_1")


def table_value(pin, timing_type, name, row, column):
    for timing in liberty_cell().child("pin", pin).children("timing"):
        if timing.attributes.get("timing_type") == timing_type:
            _, _, values = reader.table(timing.children(name)[0])
            return values[row][column]
    pytest.fail(f"no {timing_type} on {pin}")


def run_case(tmp_path, name, replacements, figures):
    text = (CASES / name).read_text()
    for key, value in replacements.items():
        text = text.replace(key, value)
    deck = tmp_path / name
    deck.write_text(text)
    runner = spice.Runner(tmp_path / "runs", workers=1)
    return runner.run([spice.Job(deck, TYPICAL, (str(EXTRACTED),), tuple(figures), tag=deck.stem)])[0].figures


def test_setup_agrees_with_a_sweep_of_the_data_time(tmp_path):
    setup = table_value("D0", "setup_rising", "rise_constraint", 0, 0)
    found = run_case(tmp_path, "setup_sweep.sp", {"SETUP_NS": f"{setup:.6f}"}, ["early_ok", "late_ok"])
    assert found["early_ok"] == 1, f"D0 rising {setup * 1.2:.4f} ns before CLK does not capture in time"
    assert found["late_ok"] == 0, f"D0 rising {setup * 0.8:.4f} ns before CLK still captures in time"


def test_hold_agrees_with_runs_either_side_of_it(tmp_path):
    # At a slow CLK and fast data the two edges' holds lie far apart, so a swapped edge fails here.
    rise = table_value("D0", "hold_rising", "rise_constraint", 0, 2)
    fall = table_value("D0", "hold_rising", "fall_constraint", 0, 2)
    found = run_case(tmp_path, "hold_sweep.sp", {"HOLD_RISE_NS": f"{rise:.6f}", "HOLD_FALL_NS": f"{fall:.6f}"},
                     ["rise_after_ok", "rise_before_ok", "fall_after_ok", "fall_before_ok"])
    for edge, value in (("rise", rise), ("fall", fall)):
        assert found[f"{edge}_after_ok"] == 1, f"D0 {edge} {value + 0.02:.4f} ns after CLK disturbs the cell"
        assert found[f"{edge}_before_ok"] == 0, f"D0 {edge} {value - 0.02:.4f} ns after CLK still leaves it right"


def test_clock_to_q_agrees_with_a_second_simulation(tmp_path):
    found = run_case(tmp_path, "clock_to_q.sp", {}, ["q_rise", "q_fall"])
    assert found["q_rise"] * 1e9 == pytest.approx(table_value("Q", "rising_edge", "cell_rise", 1, 1), abs=0.001)
    assert found["q_fall"] * 1e9 == pytest.approx(table_value("Q", "rising_edge", "cell_fall", 1, 1), abs=0.001)


def test_model_carries_the_liberty_setup_and_hold(tmp_path):
    from ebpcell import vlog
    output = tmp_path / "ebp_ser2_1.v"
    assert vlog.main([str(ROOT / "cells/ebp_ser2_1/cell.toml"), str(output), "--liberty", str(TYPICAL_LIBERTY)]) == 0
    text = output.read_text()
    assert re.search(r"\(CLK => Q\) = \(\d+\.\d{4}, \d+\.\d{4}\);", text)
    for pin in ("D0", "D1", "S"):
        assert re.search(rf"\$setuphold\(posedge CLK, {pin}, -?\d+\.\d{{4}}, -?\d+\.\d{{4}}\);", text)
    if shutil.which("yosys"):
        run = subprocess.run(["yosys", "-q", "-p", f"read_verilog -specify {output}"], capture_output=True, text=True)
        assert run.returncode == 0, run.stderr


# BRACKETS
def test_bracket_comes_from_the_finished_corners():
    found = {(0, 0): 0.10, (0, 1): 0.05, (1, 0): 0.30}
    low, high = sequential.bracket_from("setup", found, (1, 1))
    assert (low + high) / 2 == pytest.approx(0.25)
    assert high - low == pytest.approx(2 * sequential.BRACKET_NS)


def test_bracket_follows_the_slope_along_an_index():
    slews = sequential.CONSTRAINT_SLEWS
    found = {(0, 0): 0.10, (1, 0): 0.20}
    centre = sequential.guess(found, (2, 0))
    assert centre == pytest.approx(0.20 + sequential.DAMPING * 0.10 / (slews[1] - slews[0]) * (slews[2] - slews[1]))


def test_first_point_takes_the_first_bracket():
    assert sequential.bracket_from("hold", {}, (0, 0)) == sequential.FIRST_BRACKET["hold"]


# LARGEST OVER MEMBERS
class Simulated:
    """Requirements per member and point, answered as a search or a try at one tdata would answer."""

    def __init__(self, needs, fail=()):
        self.needs, self.fail, self.searched, self.tried = needs, fail, [], []

    def make(self, member, point, bracket, at):
        return (member, point, bracket, at)

    def run(self, jobs):
        results = []
        for member, point, bracket, at in jobs:
            need = self.needs[(member.name, point)]
            deck = type("Deck", (), {"name": f"{member.name}_{point}.sp"})()
            if at is None:
                self.searched.append((member.name, point))
                failed = (member.name, point) in self.fail
                figures = {"result": 0.0 if failed else need * 1e-9, "search_failed": float(failed)}
            else:
                self.tried.append((member.name, point))
                figures = {"passes": 1.0 if at >= need else 0.0}
            results.append(type("Result", (), {"figures": figures, "job": type("Job", (), {"deck": deck})()})())
        return results


def pulse_members():
    return {"high": [sequential.Member("high", stored=1), sequential.Member("high", stored=0)]}


@pytest.mark.parametrize("first, second", [(0.120, 0.135), (0.135, 0.120)])
def test_group_takes_its_largest_member_in_either_order(first, second):
    simulated = Simulated({("high_q1", 0): first, ("high_q0", 0): second,
                           ("high_q1", 1): first + 0.1, ("high_q0", 1): second + 0.1})
    found = sequential.group_requirements(pulse_members(), [(0,), (1,)], simulated.make,
                                          lambda member, done, point: (0.0, 0.5), simulated.run)
    assert found["high"] == {0: pytest.approx(0.135), 1: pytest.approx(0.235)}
    # The larger member leads at the second point, so only a follower that needs more is searched twice.
    assert simulated.searched[-1] == ("high_q1" if first > second else "high_q0", 1)
    assert len(simulated.searched) == (2 if first > second else 3)


@pytest.mark.parametrize("first, second", [(-0.060, 0.015), (0.015, -0.060)])
def test_recovery_takes_the_larger_side_state_in_either_order(first, second):
    groups = sequential.clear_groups(load(ROOT / "cells/ebp_xdfrbpq_1/cell.toml"))
    recovery = {key: members for key, members in groups.items() if key[0] == "recovery"}
    names = [member.name for member in recovery[("recovery", "RESET_B", True)]]
    assert names == ["recovery_reset_b_rise_a0_b1", "recovery_reset_b_rise_a1_b0",
                     "recovery_held_reset_b_rise_a0_b1", "recovery_held_reset_b_rise_a1_b0"]
    waves = [((0, 0),), ((0, 1),)]
    simulated = Simulated({(names[0], (0, 0)): first, (names[1], (0, 0)): second,
                           (names[0], (0, 1)): first + 0.05, (names[1], (0, 1)): second + 0.05,
                           (names[2], (0, 0)): -0.1, (names[3], (0, 0)): -0.1,
                           (names[2], (0, 1)): -0.05, (names[3], (0, 1)): -0.05})
    found = sequential.group_requirements(recovery, waves, simulated.make,
                                          lambda member, done, point: (-0.2, 0.6), simulated.run)
    assert found[("recovery", "RESET_B", True)] == {(0, 0): pytest.approx(0.015), (0, 1): pytest.approx(0.065)}
    larger = names[0] if first > second else names[1]
    assert simulated.searched[-1] == (larger, (0, 1))


def test_member_just_over_the_answer_is_searched():
    simulated = Simulated({("high_q1", 0): 0.120, ("high_q0", 0): 0.1201})
    found = sequential.group_requirements(pulse_members(), [(0,)], simulated.make,
                                          lambda member, done, point: (0.0, 0.5), simulated.run)
    assert found["high"][0] == pytest.approx(0.1201)
    assert ("high_q0", 0) in simulated.searched


def test_follower_search_that_never_held_its_answer_fails():
    simulated = Simulated({("high_q1", 0): 0.120, ("high_q0", 0): 0.135}, fail={("high_q0", 0)})
    with pytest.raises(sequential.SequentialError, match="did not hold the answer"):
        sequential.group_requirements(pulse_members(), [(0,)], simulated.make,
                                      lambda member, done, point: (0.0, 0.5), simulated.run)


def test_garbled_try_fails():
    simulated = Simulated({("high_q1", 0): 0.120, ("high_q0", 0): 0.100})
    original = simulated.run

    def garbled(jobs):
        results = original(jobs)
        for result in results:
            if "passes" in result.figures:
                result.figures["passes"] = 0.5
        return results

    with pytest.raises(sequential.SequentialError, match="not 0 or 1"):
        sequential.group_requirements(pulse_members(), [(0,)], simulated.make,
                                      lambda member, done, point: (0.0, 0.5), garbled)


# HOLD SENSE
@pytest.mark.parametrize("rises", [True, False])
def test_hold_case_makes_its_edge_after_the_clock(rises):
    item = case("D0", rises, D1=1 - int(rises), S=0)
    for kind in ("hold", "keep"):
        line = sequential.data_timeline(SERIALISER, kind, item, 0.03, 0.03, 1.2)
        source = next(text for text in line.sources if text.startswith("VD0 "))
        words = source.split("PWL(")[1].rstrip(")").split()
        times, levels = words[0::2], words[1::2]
        assert levels[-2:] == (["0", "1.2"] if rises else ["1.2", "0"])
        assert times[-1] == "{edge+tdata+dramp/2}"
        assert line.stored == 1 - item.stored


# CLOCK TO Q DECK
def test_first_storing_rise_waits_for_q_to_settle_after_the_first_pulse():
    for load in (sequential.LOADS[0], sequential.LOADS[-1]):
        events, _ = sequential.clock_events(load)
        settle = decks.SETTLE_NS + decks.SETTLE_NS_PER_PF * load
        assert events[0].start >= sequential.FIRST_PULSE[-1] + settle


def settled_clock_figures(events, vdd=1.2):
    figures = {}
    for event in events:
        figures[f"vstart_{event.name}"] = vdd * sequential.stored_before(event)
        figures[f"vout_{event.name}"] = vdd * sequential.stored_after(event)
    return figures


def test_settled_clock_deck_passes():
    events, _ = sequential.clock_events(sequential.LOADS[-1])
    sequential.check_clock_levels(settled_clock_figures(events), events, 1.2, "Q", "deck c.sp")


# Into 0.3 pF at typical the first storing rise once started with Q still at 0.108 V, 9 % of VDD.
@pytest.mark.parametrize("name, level, moment", [("vstart", 0.108, "before"), ("vstart", 0.025, "before"),
                                                 ("vout", 1.2 - 0.025, "after")])
def test_clock_deck_off_its_rail_fails(name, level, moment):
    events, _ = sequential.clock_events(sequential.LOADS[-1])
    figures = settled_clock_figures(events)
    figures[f"{name}_{events[0].name}"] = level
    with pytest.raises(sequential.SequentialError, match=f"deck c.sp: Q at .* V {moment} {events[0].name}, not"):
        sequential.check_clock_levels(figures, events, 1.2, "Q", "deck c.sp")


def test_clock_deck_just_inside_its_rail_passes():
    events, _ = sequential.clock_events(sequential.LOADS[-1])
    figures = settled_clock_figures(events)
    figures[f"vstart_{events[0].name}"] = 0.023
    sequential.check_clock_levels(figures, events, 1.2, "Q", "deck c.sp")


def test_level_before_each_event_is_the_last_one_after():
    events, _ = sequential.clock_events(sequential.LOADS[0])
    assert sequential.stored_before(events[0]) == 0
    for earlier, later in zip(events, events[1:]):
        assert sequential.stored_before(later) == sequential.stored_after(earlier)


@pytest.mark.parametrize("kind, data_slew, clock_slew, fine", [
    ("hold", 0.0186, 2.5074, True), ("keep", 0.0186, 0.0186, True), ("hold", 0.51636, 0.0186, False),
    ("hold", 2.5074, 2.5074, False), ("setup", 0.0186, 0.0186, False)])
def test_hold_with_a_fast_data_ramp_tightens_the_error_control(kind, data_slew, clock_slew, fine):
    ports = decks.ports(SCHEMATIC, "ebp_ser2_1")
    text, _ = sequential.search_deck("ebp_ser2_1", ports, SERIALISER, kind, case("D0", False, D1=0, S=0),
                                     data_slew, clock_slew, (-0.1, 0.0), 1.2)
    assert (f".option method=gear {sequential.FINE_OPTIONS}\n" in text) is fine
    assert ".option method=gear\n" in text or fine
