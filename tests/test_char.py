import json
import math
import re
from pathlib import Path

import pytest

from char import characterise, decks, liberty, plan, reader, tables
from ebpcell import spice
from ebpcell.celldef import load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/char"
TYPICAL = spice.Corner("tt", 1.2, 25)
XOR = load(ROOT / "cells/ebp_xor2_1/cell.toml")
MUX = load(ROOT / "cells/ebp_mux2_1/cell.toml")
FIRST_DECK = "ebp_xor2_1_X_A_B0_c0.sp"
# Grid point that xor_delay.sp drives, slew in ns and load in pF
DECK_SLEW = 0.3294
DECK_LOAD = 0.0648


@pytest.fixture
def fake_ngspice(tmp_path, ngspice_prints):
    def answer(case):
        ngspice_prints(CASES / case)
        return spice.Runner(tmp_path / "runs", workers=1)

    return answer


@pytest.fixture
def port_netlists(tmp_path):
    """A netlist folder whose xor holds only its ports, which is all the decks read."""
    folder = tmp_path / "netlists"
    folder.mkdir()
    (folder / "ebp_xor2_1.spice").write_text(".subckt ebp_xor2_1 X A B VDD VSS\n.ends ebp_xor2_1\n")
    return folder


def characterise_xor(runner, tmp_path, netlists):
    return characterise.characterise({"ebp_xor2_1": XOR}, TYPICAL, runner, tmp_path / "char", netlists)


def built(path):
    assert path.is_file(), f"{path} is missing; run the build first"
    return path


# MEASURES
def test_garbled_measure_fails_and_names_the_deck(fake_ngspice, tmp_path, port_netlists):
    with pytest.raises(spice.SpiceError, match=rf"deck {FIRST_DECK} .*cannot read 'delay_r3 .*2\.471\.471e-10"):
        characterise_xor(fake_ngspice("xor_a_garbled.out"), tmp_path, port_netlists)


def test_missing_measure_fails_and_names_the_deck(fake_ngspice, tmp_path, port_netlists):
    with pytest.raises(spice.SpiceError, match=rf"deck {FIRST_DECK} .*no figure delay_f3$"):
        characterise_xor(fake_ngspice("xor_a_missing.out"), tmp_path, port_netlists)


def test_unsettled_output_fails_and_names_the_deck(fake_ngspice, tmp_path, port_netlists):
    with pytest.raises(characterise.CharacteriseError,
                       match=rf"deck {FIRST_DECK}: X at 0\.9 V, not 1\.2 V, at the end of edge r0"):
        characterise_xor(fake_ngspice("xor_a_unsettled.out"), tmp_path, port_netlists)


# The limit is 2 % of 1.2 V, so 23 mV from the rail passes and 25 mV fails.
@pytest.mark.parametrize("edge_index, seen, passes", [
    (0, 1.2 - 0.023, True),
    (0, 1.2 - 0.025, False),
    (1, 0.023, True),
    (1, 0.025, False),
])
def test_settled_limit(edge_index, seen, passes):
    arc = next(arc for arc in plan.arcs(XOR) if arc.pin == "A" and arc.state.dict() == {"B": 0})
    edge = decks.edges(plan.LOADS[0])[edge_index]
    figures = {f"vout_{edge.name}": seen, f"vinner_xn_{edge.name}": 1.2 * edge_index}
    if passes:
        characterise.settled(arc, edge, figures, TYPICAL.vdd, XOR, "deck d.sp")
    else:
        with pytest.raises(characterise.CharacteriseError, match=f"deck d.sp: X at .* end of edge {edge.name}"):
            characterise.settled(arc, edge, figures, TYPICAL.vdd, XOR, "deck d.sp")


# The keeper leaves xn a threshold under VDD after its input rises, so xn must be within 2 % of a rail,
# 24 mV at 1.2 V, when each edge starts.
@pytest.mark.parametrize("level, passes", [(1.2 - 0.023, True), (1.2 - 0.025, False), (0.023, True), (0.025, False),
                                           (0.93 * 1.2, False)])
def test_inner_net_limit(level, passes):
    arc = next(arc for arc in plan.arcs(XOR) if arc.pin == "A" and arc.state.dict() == {"B": 1})
    edge = decks.edges(plan.LOADS[0])[1]
    figures = {f"vout_{edge.name}": 1.2, f"vinner_xn_{edge.name}": level}
    if passes:
        characterise.settled(arc, edge, figures, TYPICAL.vdd, XOR, "deck d.sp")
    else:
        with pytest.raises(characterise.CharacteriseError, match=f"deck d.sp: xn at .* off both rails, at the start "
                                                                 f"of edge {edge.name}"):
            characterise.settled(arc, edge, figures, TYPICAL.vdd, XOR, "deck d.sp")


def test_arc_deck_reads_each_inner_net_as_each_edge_starts():
    arc = next(arc for arc in plan.arcs(XOR) if arc.pin == "A")
    text, edge_list, names = decks.transient("ebp_xor2_1", ["X", "A", "B", "VDD", "VSS"], arc, plan.LOADS[0], 1.2,
                                             inner=XOR["inner"])
    for edge in edge_list:
        assert f".meas tran vinner_xn_{edge.name} find v(xdut.xn) at={edge.start:.6g}n" in text
        assert f"vinner_xn_{edge.name}" in names
    assert all(later.start - earlier.start >= earlier.ramp + decks.ARC_SETTLE_NS
               for earlier, later in zip(edge_list, edge_list[1:]))


# WORST OF SIDE STATES
LOW_FIRST = [[1.0, 4.0], [2.0, 3.0]]
HIGH_FIRST = [[2.0, 3.0], [1.0, 5.0]]


@pytest.mark.parametrize("kind", ["delay", "hold"])
def test_worst_keeps_the_larger_value_in_both_orders(kind):
    assert tables.worst(kind, [LOW_FIRST, HIGH_FIRST]) == [[2.0, 4.0], [2.0, 5.0]]
    assert tables.worst(kind, [HIGH_FIRST, LOW_FIRST]) == [[2.0, 4.0], [2.0, 5.0]]


def test_worst_hold_keeps_the_larger_requirement_of_negative_holds():
    early, late = [[-0.05, 0.02]], [[-0.03, 0.01]]
    assert tables.worst("hold", [early, late]) == [[-0.03, 0.02]]
    assert tables.worst("hold", [late, early]) == [[-0.03, 0.02]]


def test_fastest_keeps_the_smaller_value_in_both_orders():
    assert tables.fastest([LOW_FIRST, HIGH_FIRST]) == [[1.0, 3.0], [1.0, 3.0]]
    assert tables.fastest([HIGH_FIRST, LOW_FIRST]) == [[1.0, 3.0], [1.0, 3.0]]


@pytest.mark.parametrize("kind, table_list, message", [
    ("skew", [LOW_FIRST], "no worst defined for 'skew'"),
    ("delay", [], "no delay table"),
    ("delay", [LOW_FIRST, [[1.0, 2.0, 3.0], [1.0, 2.0, 3.0]]], r"shapes \(2, 2\) and \(2, 3\)"),
    ("delay", [[[1.0, 2.0, 3.0], [1.0, 2.0, 3.0]], LOW_FIRST], r"shapes \(2, 3\) and \(2, 2\)"),
    ("slew", [[[1.0, 2.0], [1.0]]], "rows of different lengths"),
])
def test_worst_refuses(kind, table_list, message):
    with pytest.raises(tables.TableError, match=message):
        tables.worst(kind, table_list)


@pytest.mark.parametrize("table_list", [
    pytest.param([], id="no tables"),
    pytest.param([LOW_FIRST, [[1.0, 2.0, 3.0], [1.0, 2.0, 3.0]]], id="wider second table"),
])
def test_fastest_refuses(table_list):
    with pytest.raises(tables.TableError):
        tables.fastest(table_list)


def states_with(rise, fall):
    return {"near": [[[1.0, 2.0]], [[1.0, 2.0]]], "far": [[[rise, 2.0]], [[fall, 2.0]]]}


@pytest.mark.parametrize("rise, fall", [(1.049, 1.0), (1.0, 1.049), (1.05, 1.0)])
def test_states_within_the_share_join_in_both_orders(rise, fall):
    delays = states_with(rise, fall)
    assert tables.groups(["near", "far"], delays) == [["near", "far"]]
    assert tables.groups(["far", "near"], delays) == [["far", "near"]]


@pytest.mark.parametrize("rise, fall", [(1.051, 1.0), (1.0, 1.051)])
def test_states_just_past_the_share_split_in_both_orders(rise, fall):
    delays = states_with(rise, fall)
    assert tables.groups(["near", "far"], delays) == [["near"], ["far"]]
    assert tables.groups(["far", "near"], delays) == [["far"], ["near"]]


# TABLE ENDS
SLEW_INDEX = (0.1, 0.5, 1.0)
LOAD_INDEX = (0.01, 0.1)
GRID = [[1.0, 2.0], [3.0, 5.0], [4.0, 7.0]]


@pytest.mark.parametrize("slew, load, name", [
    (math.nextafter(SLEW_INDEX[0], -math.inf), 0.05, "index_1"),
    (math.nextafter(SLEW_INDEX[-1], math.inf), 0.05, "index_1"),
    (0.3, math.nextafter(LOAD_INDEX[0], -math.inf), "index_2"),
    (0.3, math.nextafter(LOAD_INDEX[-1], math.inf), "index_2"),
])
def test_lookup_refuses_a_point_just_outside(slew, load, name):
    with pytest.raises(tables.TableError, match=f"outside {name}"):
        tables.lookup(SLEW_INDEX, LOAD_INDEX, GRID, slew, load)


def test_lookup_gives_the_grid_value_at_every_point():
    for row, slew in enumerate(SLEW_INDEX):
        for column, load in enumerate(LOAD_INDEX):
            assert tables.lookup(SLEW_INDEX, LOAD_INDEX, GRID, slew, load) == GRID[row][column]


def test_lookup_interpolates_between_points():
    # Bilinear weights a quarter of the way along index_1 and half along index_2:
    # 0.375 * 1 + 0.125 * 3 + 0.375 * 2 + 0.125 * 5 = 2.125; swapped axes would give 2.375.
    assert tables.lookup(SLEW_INDEX, LOAD_INDEX, GRID, 0.2, 0.055) == pytest.approx(2.125)
    assert tables.lookup(SLEW_INDEX, LOAD_INDEX, GRID, 0.75, 0.1) == pytest.approx(6.0)


# INDEPENDENT DECK
def timing_table(library, cell, related_pin, when, name):
    output = library.child("cell", cell).child("pin", "X")
    found = [group for group in output.children("timing")
             if group.attributes.get("related_pin") == related_pin and group.attributes.get("when") == when]
    assert len(found) == 1, f"{cell}: {len(found)} timing groups of {related_pin} when {when}"
    named = found[0].children(name)
    assert len(named) == 1, f"{cell}: {len(named)} {name} tables of {related_pin} when {when}"
    return reader.table(named[0])


def test_own_deck_delay_matches_the_liberty(tmp_path):
    library = reader.read(ROOT / "lib/ebpcell_typ_1p20V_25C.lib")
    netlists = tuple(str(path) for path in spice.extracted(["ebp_xor2_1"]))
    job = spice.Job(CASES / "xor_delay.sp", TYPICAL, netlists, ("slew_a", "delay_rise", "delay_fall"))
    figures = spice.Runner(tmp_path / "runs", workers=1).run([job])[0].figures
    assert figures["slew_a"] * 1e9 == pytest.approx(DECK_SLEW, rel=0.005)
    for name, figure in (("cell_rise", "delay_rise"), ("cell_fall", "delay_fall")):
        slews, loads, values = timing_table(library, "ebp_xor2_1", "A", "!B", name)
        expected = tables.lookup(slews, loads, values, DECK_SLEW, DECK_LOAD)
        assert figures[figure] * 1e9 == pytest.approx(expected, rel=0.03), name


# ENERGY
CAPACITOR = re.compile(r"^Cw\w*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def net_capacitance_pf(text, net):
    """Sum of the extracted wire capacitors that touch net."""
    total = 0.0
    count = 0
    for line in text.splitlines():
        if not line.startswith("Cw"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise ValueError(f"cannot read {line!r}")
        first, second, value = match.groups()
        if net in (first, second):
            total += float(value) * 1e12
            count += 1
    if not count:
        raise ValueError(f"no Cw capacitor on net {net}")
    return total


def test_net_capacitance_sums_the_net_only():
    text = "Cw0 X A 1e-16\nCw1 B X 2e-16\nCw2 A B 4e-16\nX0 X A tail VSS sg13_lv_nmos w=0.58u l=0.13u\n"
    assert net_capacitance_pf(text, "X") == pytest.approx(3e-4)


@pytest.mark.parametrize("text, message", [
    ("Cw0 X A 1e-16\nCw1 X B 2.0.1e-16\n", "could not convert"),
    ("Cw0 X A\n", "cannot read"),
    ("Cw0 A B 1e-16\n", "no Cw capacitor on net X"),
])
def test_net_capacitance_refuses(text, message):
    with pytest.raises(ValueError, match=message):
        net_capacitance_pf(text, "X")


def test_mux_energy_matches_c_v_squared():
    results = json.loads(built(ROOT / "build/char/typ_1p20V_25C.json").read_text())
    netlist = built(ROOT / "build/extracted/ebp_mux2_1.spice").read_text()
    vdd = results["vdd"]
    slew = results["slews"].index(min(results["slews"]))
    load = results["loads"].index(max(results["loads"]))
    load_pf = results["loads"][load]
    assert (vdd, load_pf) == (TYPICAL.vdd, 0.3)
    swing_pj = (load_pf + net_capacitance_pf(netlist, "X")) * vdd ** 2
    records = [record for record in results["cells"]["ebp_mux2_1"]["arcs"]
               if record["pin"] == "A0" and record["state"]["S"] == 0]
    assert len(records) == 2
    for record in records:
        supplied = record["rise_energy"][slew][load] + load_pf * vdd ** 2
        assert supplied == pytest.approx(swing_pj, rel=0.15), record["when"]
        assert record["fall_energy"][slew][load] < swing_pj / 4, record["when"]


# PLAN
def test_evaluate_gives_the_mux_truth_table():
    for s in (0, 1):
        for a1 in (0, 1):
            for a0 in (0, 1):
                levels = {"S": s, "A1": a1, "A0": a0}
                assert plan.evaluate("(S & A1) | (!S & A0)", levels) == (a1 if s else a0), levels


def test_xor_arcs_of_a_follow_b():
    senses = {arc.state.when: arc.sense for arc in plan.arcs(XOR) if arc.pin == "A"}
    assert senses == {"!B": "positive_unate", "B": "negative_unate"}


def test_mux_arcs_of_a0_are_passive_when_s_is_high():
    found = [arc for arc in plan.arcs(MUX) if arc.pin == "A0" and arc.state.dict()["S"] == 1]
    assert [arc.state.when for arc in found] == ["!A1&S", "A1&S"]
    assert all(arc.sense is None and arc.output_rises(True) is None for arc in found)


def test_function_of_an_undefined_input_fails():
    with pytest.raises(plan.PlanError, match="needs C"):
        plan.evaluate("A & C", {"A": 1, "B": 0})
    with pytest.raises(plan.PlanError, match="needs C"):
        plan.arcs({"inputs": ["A", "B"], "outputs": {"X": "A & C"}})


# SEQUENTIAL CELLS
def test_characteriser_takes_a_sequential_cell_only_with_its_netlist(tmp_path, capsys):
    assert characterise.main(["--corner", "typ_1p20V_25C", "--cells", "ebp_ser2_1", "--out",
                              str(tmp_path / "typ.json"), "--run", str(tmp_path / "run"), "--workers", "1",
                              "--netlists", str(tmp_path / "nokit")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "typ.json").exists()


def test_jobs_refuse_a_sequential_cell(tmp_path, port_netlists):
    with pytest.raises(characterise.CharacteriseError, match="ebp_ser2_1 is sequential"):
        characterise.jobs(load(ROOT / "cells/ebp_ser2_1/cell.toml"), "ebp_ser2_1", port_netlists / "ebp_xor2_1.spice",
                          TYPICAL, tmp_path / "decks")
    assert not (tmp_path / "decks").exists()


# LIBERTY READER
TABLE = 'cell_rise (delay_7x7) {{ {index} values ("0.5", "{second}"); }}'


@pytest.mark.parametrize("text, message", [
    pytest.param('library (x) { cell (a) { area : 1; }', r"library \(x\) is not closed", id="unclosed group"),
    pytest.param('library (x) { ' + TABLE.format(index='index_1 ("0.1, 0.2"); index_2 ("0.01");', second="0.6x") + ' }',
                 "cannot read numbers '0.6x'", id="bad number list"),
    pytest.param('library (x) { ' + TABLE.format(index='index_1 ("0.1, 0.2"); index_2 ("0.01");', second="0.6, 0.7")
                 + ' }', "values do not fit", id="row too long"),
    pytest.param('library (x) { comment : "open; }', "cannot read Liberty", id="unclosed string"),
    pytest.param('library (x) { cell (', "not closed", id="cut after a parenthesis"),
    pytest.param('library (x) { ' + TABLE.format(index='', second="0.6") + ' }', "index_1", id="no index_1"),
])
def test_garbled_liberty_fails(tmp_path, text, message):
    path = tmp_path / "garbled.lib"
    path.write_text(text + "\n")
    with pytest.raises(reader.ReadError, match=message):
        for group in reader.read(path).groups:
            reader.table(group)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(reader.ReadError, match="no Liberty"):
        reader.read(tmp_path / "ebpcell_none.lib")


# CELL AREA
def test_lef_area_reads_the_size():
    assert liberty.lef_area(ROOT / "lef/ebp_xor2_1.lef", "ebp_xor2_1") == pytest.approx(3.84 * 3.78)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("ebp_xor2_1", "ebp_other"), "has no MACRO ebp_xor2_1"),
    (lambda text: re.sub(r"^\s*SIZE .*\n", "", text, flags=re.M), "MACRO ebp_xor2_1 has no SIZE"),
])
def test_lef_without_macro_or_size_fails(tmp_path, change, message):
    path = tmp_path / "ebp_xor2_1.lef"
    path.write_text(change((ROOT / "lef/ebp_xor2_1.lef").read_text()))
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.lef_area(path, "ebp_xor2_1")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no LEF"):
        liberty.lef_area(tmp_path / "ebp_xor2_1.lef", "ebp_xor2_1")
