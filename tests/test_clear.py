import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from char import decks, liberty, reader, sequential, tables
from char.plan import LOADS, SLEWS
from ebpcell import spice, vlog
from ebpcell.celldef import load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/sequential"
DEFINITION = ROOT / "cells/ebp_xdfrbpq_1/cell.toml"
FLOP = load(DEFINITION)
SERIALISER = load(ROOT / "cells/ebp_ser2_1/cell.toml")
SCHEMATIC = ROOT / "cells/ebp_xdfrbpq_1/ebp_xdfrbpq_1.spice"
TYPICAL = spice.Corner("tt", 1.2, 25)
RELEASED = "VRESET_B reset_b 0 1.2"


def ports():
    return decks.ports(SCHEMATIC, "ebp_xdfrbpq_1")


def first_case(pin="A"):
    return next(item for item in sequential.cases(FLOP) if item.pin == pin)


# CLEAR PIN
def test_clear_pin_is_left_out_of_the_data_pins():
    assert sequential.clear_pin(FLOP) == "RESET_B"
    assert sequential.data_pins(FLOP) == ["A", "B"]
    found = sequential.cases(FLOP)
    assert len(found) == 8
    assert {item.pin for item in found} == {"A", "B"}
    assert all("RESET_B" not in item.state.dict() for item in found)


def test_serialiser_has_no_clear():
    assert sequential.clear_pin(SERIALISER) is None
    assert sequential.clear_groups(SERIALISER) == {}
    with pytest.raises(sequential.SequentialError, match="has no clear"):
        sequential.clear_deck("ebp_ser2_1", decks.ports(ROOT / "cells/ebp_ser2_1/ebp_ser2_1.spice", "ebp_ser2_1"),
                              SERIALISER, LOADS[0], 1.2)


def test_clear_that_acts_while_high_is_refused():
    definition = copy.deepcopy(FLOP)
    definition["ff"]["clear"] = "RESET_B"
    with pytest.raises(sequential.SequentialError, match="only clears that act while their pin is low"):
        sequential.data_pins(definition)


def deck_texts():
    cell_ports = ports()
    item = first_case()
    slew = sequential.CONSTRAINT_SLEWS[0]
    found = {"clock": sequential.clock_deck("ebp_xdfrbpq_1", cell_ports, FLOP, LOADS[0], 1.2)[0],
             "data": sequential.data_deck("ebp_xdfrbpq_1", cell_ports, FLOP, item, 1.2)[0]}
    for kind in ("setup", "hold", "keep"):
        found[kind] = sequential.search_deck("ebp_xdfrbpq_1", cell_ports, FLOP, kind, item, slew, slew, (0.0, 0.3), 1.2)[0]
    for kind in ("high", "low"):
        found[kind] = sequential.search_deck("ebp_xdfrbpq_1", cell_ports, FLOP, kind, None, slew, slew, (0.05, 0.4),
                                             1.2, 1)[0]
    return found


@pytest.mark.parametrize("kind", ["clock", "data", "setup", "hold", "keep", "high", "low"])
def test_every_other_deck_holds_the_clear_released(kind):
    text = deck_texts()[kind]
    sources = [line for line in text.splitlines() if line.split()[:2][-1:] == ["reset_b"]]
    assert sources == [RELEASED]


def test_clear_pin_toggles_over_a_stored_zero():
    levels = tuple(sequential.storing(FLOP, 0).items())
    item = sequential.Case("RESET_B", True, sequential.State(levels), 0)
    text, events, _ = sequential.data_deck("ebp_xdfrbpq_1", ports(), FLOP, item, 1.2)
    assert RELEASED not in text
    assert re.search(r"^VRESET_B reset_b 0 PWL\(", text, re.M)
    assert sequential.evaluate("A^B", dict(levels)) == 0
    assert {event["clock"] for event in events} == {0, 1}


def test_leakage_keeps_every_input_state():
    states = sequential.leakage_states(FLOP)
    assert len({state for state, _ in states}) == 16
    assert len(states) == 24
    assert all(stored == 0 for state, stored in states if not state.dict()["RESET_B"])
    text, _, names = sequential.leakage_deck("ebp_xdfrbpq_1", ports(), FLOP, 1.2)
    assert len(re.findall(r"^VRESET_B_\d+ ", text, re.M)) == 24
    assert "ireset_b_23" in names


# RECOVERY, REMOVAL AND PULSE WIDTH DECKS
def test_recovery_and_removal_take_the_states_that_store_one():
    groups = sequential.clear_groups(FLOP)
    assert sorted(groups) == [("recovery", "RESET_B", True), ("removal", "RESET_B", True)]
    for (kind, _, _), members in groups.items():
        assert [member.case.state.dict() for member in members] == [{"A": 0, "B": 1}, {"A": 1, "B": 0}] * 2
        assert [member.kind for member in members] == [kind, kind, f"{kind}_held", f"{kind}_held"]
        assert all(member.case.pin == "RESET_B" and member.case.rises for member in members)


@pytest.mark.parametrize("held, pulses", [(False, 2), (True, 1)])
def test_held_clear_has_no_clock_pulse_under_it(held, pulses):
    item = sequential.clear_groups(FLOP)[("removal", "RESET_B", True)][0].case
    line = sequential.clear_timeline(FLOP, "removal", item, 0.03, 0.03, 1.2, held=held)
    source = next(text for text in line.sources if text.startswith("VCLK "))
    levels = source.split("PWL(")[1].rstrip(")").split()[1::2]
    assert sum(1 for before, after in zip(levels, levels[1:]) if (before, after) == ("0", "1.2")) == pulses


@pytest.mark.parametrize("kind, sign, stored, checked", [("recovery", "-", 1, False), ("removal", "+", 0, True)])
def test_release_stands_before_or_after_the_edge(kind, sign, stored, checked):
    item = sequential.clear_groups(FLOP)[(kind, "RESET_B", True)][0].case
    line = sequential.clear_timeline(FLOP, kind, item, 0.03, 0.03, 1.2)
    source = next(text for text in line.sources if text.startswith("VRESET_B "))
    words = source.split("PWL(")[1].rstrip(")").split()
    assert words[1::2] == ["0", "0", "1.2"]
    assert words[-1 - 1] == f"{{edge{sign}tdata+dramp/2}}"
    assert line.stored == stored
    assert (line.check is not None) == checked


def test_clear_pulse_holds_clock_low_and_ends_at_zero():
    text, names = sequential.search_deck("ebp_xdfrbpq_1", ports(), FLOP, "clear", None, sequential.CONSTRAINT_SLEWS[1],
                                         sequential.CONSTRAINT_SLEWS[0], (0.3, 0.7), 1.2, 0)
    assert names == ["result", "search_failed"]
    clock = next(line for line in text.splitlines() if line.startswith("VCLK "))
    assert clock.rstrip(")").split()[-1] == "0"
    assert "{vdd*(1-height)}" in next(line for line in text.splitlines() if line.startswith("VRESET_B "))
    assert f".param cramp={sequential.ramp(sequential.CONSTRAINT_SLEWS[1]):.6g}n" in text
    assert "(qcheck lt 0.6) & (qend lt 0.12)" in text


def test_clear_search_of_a_cell_without_clear_is_refused():
    cell_ports = decks.ports(ROOT / "cells/ebp_ser2_1/ebp_ser2_1.spice", "ebp_ser2_1")
    for kind in ("recovery", "clear"):
        with pytest.raises(sequential.SequentialError, match=f"no search of kind '{kind}'"):
            sequential.search_deck("ebp_ser2_1", cell_ports, SERIALISER, kind, None, 0.0186, 0.0186, (0.0, 0.3), 1.2)


# A 2.5074 ns release is a 4.18 ns ramp, so at ss and 125 C one that starts 0.6 ns after the edge still holds
# the clear part-way on well after the edge, and Q rises only once it has ended.
@pytest.mark.parametrize("at, passes", [(0.6, 0), (0.9, 1)])
def test_removal_of_a_slow_release_is_judged_after_its_ramp(tmp_path, at, passes):
    member = sequential.clear_groups(FLOP)[("removal", "RESET_B", True)][2]
    assert member.kind == "removal_held"
    text, names = sequential.search_deck("ebp_xdfrbpq_1", ports(), FLOP, member.kind, member.case, 2.5074, 0.0186,
                                         None, 1.08, at=at)
    deck = tmp_path / "removal.sp"
    deck.write_text(text)
    runner = spice.Runner(tmp_path / "runs", workers=1)
    slow = spice.Corner("ss", 1.08, 125)
    assert runner.run([spice.Job(deck, slow, (str(SCHEMATIC),), tuple(names), tag="removal")])[0].figures["passes"] == passes


# CLEAR DECK RESULTS
class Fake:
    def __init__(self, figures):
        self.figures = figures
        self.job = type("Job", (), {"deck": Path("clear.sp")})()


def fake_figures(events, delays, vdd=1.2):
    """Figures of a clear deck that behaved, with each clock level's delay given."""
    found = {}
    for event in events:
        found[f"vout_{event.name}"] = vdd * event.q
        if event.clears is not None:
            found.update({f"qvdd_{event.name}": -1e-14, f"vstart_{event.name}": vdd,
                          f"delay_{event.name}": delays[event.clears] * 1e-9,
                          f"slew_{event.name}": delays[event.clears] / 2 * 1e-9})
    return found


def one_point_events():
    _, events, names = sequential.clear_deck("ebp_xdfrbpq_1", ports(), FLOP, LOADS[1], 1.2, slews=(SLEWS[1],))
    return events, names


@pytest.mark.parametrize("low, high", [(0.25, 0.26), (0.26, 0.25)])
def test_clear_arc_keeps_the_slower_clock_level(low, high):
    events, _ = one_point_events()
    found = sequential.clear_tables([(0, events, Fake(fake_figures(events, {0: low, 1: high})))], 1.2, 0.0,
                                    slews=(SLEWS[1],), loads=(LOADS[1],))
    assert found["cell_fall"] == [[pytest.approx(0.26)]]
    assert found["fall_transition"] == [[pytest.approx(0.13)]]
    assert found["clock_low"]["cell_fall"] == [[pytest.approx(low)]]
    assert found["clock_high"]["cell_fall"] == [[pytest.approx(high)]]


@pytest.mark.parametrize("name, value, message", [("vout_r0_1", 0.6, "after r0_1"), ("vstart_r0_6", 0.0, "before the clear"),
                                                  ("vout_r0_2", 1.2, "after r0_2")])
def test_clear_deck_that_did_not_clear_fails(name, value, message):
    events, _ = one_point_events()
    figures = fake_figures(events, {0: 0.25, 1: 0.26})
    figures[name] = value
    with pytest.raises(sequential.SequentialError, match=message):
        sequential.clear_tables([(0, events, Fake(figures))], 1.2, 0.0, slews=(SLEWS[1],), loads=(LOADS[1],))


def test_clear_deck_missing_a_load_fails():
    events, _ = one_point_events()
    with pytest.raises(sequential.SequentialError, match="has holes"):
        sequential.clear_tables([(0, events, Fake(fake_figures(events, {0: 0.25, 1: 0.26})))], 1.2, 0.0,
                                slews=(SLEWS[1],), loads=LOADS[:2])


def output_text(events, names, change=None):
    lines = [f"{name} = {value:.6e}" for name, value in fake_figures(events, {0: 0.25, 1: 0.26}).items()]
    return "\n".join(change(lines) if change else lines) + "\n"


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("delay_r0_6 ")], "no figure delay_r0_6"),
    (lambda lines: [line.replace("=", "= failed") if line.startswith("slew_r0_1 ") else line for line in lines],
     "cannot read"),
])
def test_missing_or_garbled_clear_measure_fails(change, message):
    events, names = one_point_events()
    assert sorted(spice.figures(output_text(events, names), names, "deck clear.sp")) == sorted(names)
    with pytest.raises(spice.SpiceError, match=message):
        spice.figures(output_text(events, names, change), names, "deck clear.sp")


# LIBERTY
def library_text(change=None):
    results = json.loads((CASES / "clear_record.json").read_text())
    if change:
        change(results["cells"]["ebp_xdfrbpq_1"])
    return liberty.library(results, {"ebp_xdfrbpq_1": FLOP}, CASES)


def written_cell(tmp_path):
    path = tmp_path / "clear.lib"
    path.write_text(library_text())
    return path, reader.read(path).child("cell", "ebp_xdfrbpq_1")


def test_liberty_writes_the_clear_in_the_ff_group(tmp_path):
    _, cell = written_cell(tmp_path)
    flop = cell.children("ff")[0]
    assert flop.names == ["IQ", "IQN"]
    assert flop.attributes == {"clear": "!RESET_B", "clocked_on": "CLK", "next_state": "A^B"}


def test_liberty_writes_the_clear_arc_on_q(tmp_path):
    _, cell = written_cell(tmp_path)
    record = json.loads((CASES / "clear_record.json").read_text())["cells"]["ebp_xdfrbpq_1"]["clear_arc"]
    timings = [timing for timing in cell.child("pin", "Q").children("timing")
               if timing.attributes["related_pin"] == "RESET_B"]
    assert len(timings) == 1
    assert timings[0].attributes == {"related_pin": "RESET_B", "timing_sense": "positive_unate", "timing_type": "clear"}
    assert [group.kind for group in timings[0].groups] == ["cell_fall", "fall_transition"]
    for group in timings[0].groups:
        first, second, values = reader.table(group)
        assert (first, second) == (list(SLEWS), list(LOADS))
        assert values == record[group.kind]
    powers = [power for power in cell.child("pin", "Q").children("internal_power")
              if power.attributes["related_pin"] == "RESET_B"]
    assert len(powers) == 1
    assert powers[0].child("rise_power", "scalar").complex["values"] == ["0"]
    assert reader.table(powers[0].child("fall_power", liberty.POWER_TEMPLATE))[2] == record["fall_energy"]


def test_liberty_writes_recovery_removal_and_pulse_width_on_the_clear_pin(tmp_path):
    _, cell = written_cell(tmp_path)
    record = json.loads((CASES / "clear_record.json").read_text())["cells"]["ebp_xdfrbpq_1"]
    pin = cell.child("pin", "RESET_B")
    assert "nextstate_type" not in pin.attributes
    timings = {timing.attributes["timing_type"]: timing for timing in pin.children("timing")}
    assert sorted(timings) == ["min_pulse_width", "recovery_rising", "removal_rising"]
    for kind in ("recovery", "removal"):
        timing = timings[f"{kind}_rising"]
        assert timing.attributes["related_pin"] == "CLK"
        assert [group.kind for group in timing.groups] == ["rise_constraint"]
        first, second, values = reader.table(timing.groups[0])
        assert first == second == list(sequential.CONSTRAINT_SLEWS)
        assert values == record["constraints"]["RESET_B"][kind]["rise"]
    width = timings["min_pulse_width"]
    assert width.attributes["related_pin"] == "RESET_B"
    assert [group.kind for group in width.groups] == ["fall_constraint"]
    assert reader.table(width.groups[0])[2] == record["pulse_width"]["clear"]
    assert [power.attributes["when"] for power in pin.children("internal_power")] == ["!CLK", "CLK"]
    assert pin.attributes["rise_capacitance"] == "0.0024"


def test_liberty_keeps_the_clear_pin_out_of_the_data_pins(tmp_path):
    _, cell = written_cell(tmp_path)
    for pin in ("A", "B"):
        kinds = [timing.attributes["timing_type"] for timing in cell.child("pin", pin).children("timing")]
        assert kinds == ["hold_rising", "setup_rising"]


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("clear"), "disagree on a clear"),
    (lambda record: record["constraints"]["RESET_B"].pop("removal"), "no recovery or removal of RESET_B"),
])
def test_liberty_without_the_clear_runs_fails(change, message):
    with pytest.raises(liberty.LibertyError, match=message):
        library_text(change)


# VERILOG
def test_model_carries_the_clear_path_and_recrem(tmp_path):
    path, cell = written_cell(tmp_path)
    output = tmp_path / "ebp_xdfrbpq_1.v"
    assert vlog.main([str(DEFINITION), str(output), "--liberty", str(path)]) == 0
    text = output.read_text()
    arc = next(timing for timing in cell.child("pin", "Q").children("timing")
               if timing.attributes["related_pin"] == "RESET_B")
    fall = tables.lookup(*reader.table(arc.child("cell_fall", liberty.DELAY_TEMPLATE)), vlog.SPECIFY_SLEW,
                         vlog.SPECIFY_LOAD)
    assert f"    (RESET_B => Q) = ({fall:.4f}, {fall:.4f});\n" in text
    limits = []
    for kind in ("recovery", "removal"):
        timing = next(timing for timing in cell.child("pin", "RESET_B").children("timing")
                      if timing.attributes["timing_type"] == f"{kind}_rising")
        limits.append(tables.lookup(*reader.table(timing.groups[0]), vlog.SPECIFY_SLEW, vlog.SPECIFY_SLEW))
    assert limits[0] != limits[1]
    assert f"    $recrem(posedge RESET_B, posedge CLK, {limits[0]:.4f}, {limits[1]:.4f});\n" in text
    assert [line.split(",")[1].strip() for line in text.splitlines() if "$setuphold" in line] == ["A", "B"]
    assert shutil.which("yosys"), "yosys is not on the PATH"
    run = subprocess.run(["yosys", "-q", "-p", f"read_verilog -specify {output}"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def test_model_without_the_recovery_fails(tmp_path, capsys):
    path = tmp_path / "clear.lib"
    path.write_text(library_text().replace("timing_type : recovery_rising;", "timing_type : recovery_falling;"))
    output = tmp_path / "ebp_xdfrbpq_1.v"
    assert vlog.main([str(DEFINITION), str(output), "--liberty", str(path)]) == 1
    assert "0 recovery_rising timings from CLK to RESET_B" in capsys.readouterr().err
    assert not output.exists()


# AGAINST A SIMULATION WRITTEN APART
def test_clear_arc_agrees_with_a_second_simulation(tmp_path):
    # With CLK high and with CLK low the delays lie 4 ps apart, so the tolerance tells the two apart.
    text, events, names = sequential.clear_deck("ebp_xdfrbpq_1", ports(), FLOP, LOADS[1], 1.2, slews=(SLEWS[1],))
    deck = tmp_path / "clear.sp"
    deck.write_text(text)
    runner = spice.Runner(tmp_path / "runs", workers=1)
    ours = runner.run([spice.Job(deck, TYPICAL, (str(SCHEMATIC),), tuple(names), tag="clear")])[0]
    found = sequential.clear_tables([(0, events, ours)], 1.2, 0.0, slews=(SLEWS[1],), loads=(LOADS[1],))
    figures = ["qh_before", "ql_before", "high_fall", "low_fall", "high_slew", "low_slew"]
    apart = runner.run([spice.Job(CASES / "clear_arc.sp", TYPICAL, (str(SCHEMATIC),), tuple(figures), tag="apart")])[0]
    assert apart.figures["qh_before"] > 1.1 and apart.figures["ql_before"] > 1.1
    for level, side in ((1, "high"), (0, "low")):
        tables_ = found["clock_high" if level else "clock_low"]
        assert tables_["cell_fall"][0][0] == pytest.approx(apart.figures[f"{side}_fall"] * 1e9, abs=0.001)
        assert tables_["fall_transition"][0][0] == pytest.approx(apart.figures[f"{side}_slew"] * 1e9, abs=0.001)
    slower = max(apart.figures["high_fall"], apart.figures["low_fall"]) * 1e9
    assert found["cell_fall"][0][0] == pytest.approx(slower, abs=0.001)


@pytest.mark.parametrize("clock_high, last", [(False, "0"), (True, "1.2")])
def test_clear_pulse_runs_with_either_clock_level(clock_high, last):
    line = sequential.clear_pulse_timeline(FLOP, 0.03, 1.2, clock_high=clock_high)
    source = next(text for text in line.sources if text.startswith("VCLK "))
    assert source.split("PWL(")[1].rstrip(")").split()[-1] == last
    assert line.stored == 0
