import importlib.util
import re
from pathlib import Path

import pytest

from ebpcell import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/ser_sizing"
VDD = 1.2

specification = importlib.util.spec_from_file_location("ser_sizing", ROOT / "cells/ebp_ser2_1/sizing/sizing.py")
sizing = importlib.util.module_from_spec(specification)
specification.loader.exec_module(sizing)


def clock(rise=1.0, fall=1.0, cap=0.9, ahead=(0.0, 1.0)):
    """Clock figures whose CLK to Q over the kit's are rise and fall, and whose CLK load is cap of the kit's."""
    figures = {"kit_clk_q_rise": 0.25, "kit_clk_q_fall": 0.23, "kit_clk_cap_rise": 0.0037, "kit_clk_cap_fall": 0.0037,
               "q_ahead_of_rise": ahead[0], "q_ahead_of_fall": ahead[1]}
    figures |= {"clk_q_rise": 0.25 * rise, "clk_q_fall": 0.23 * fall,
                "clk_cap_rise": 0.0037 * cap, "clk_cap_fall": 0.0037 * cap}
    figures |= {arc: 0.18 for arc in sizing.CLOCK_FIGURES if arc.startswith("mux_")}
    return figures


def requirements(setup=0.12, hold=-0.06):
    return {case: setup if case.kind == "setup" else hold for case in sizing.CASES}


KIT = {sizing.Case("setup", "d", "rise"): 0.12, sizing.Case("setup", "d", "fall"): 0.11,
       sizing.Case("hold", "d", "rise"): -0.066, sizing.Case("hold", "d", "fall"): -0.033}


def candidate(ratio=1.0, met=True, **sizes):
    found = sizing.Candidate(dict(sizing.START, **sizes), clock(ratio, ratio))
    found.table = sizing.rows(found.clock, requirements(hold=-0.06 if met else 0.1), KIT)
    return found


# CASES
def test_select_cases_store_the_level_that_s_picks():
    case = sizing.Case("setup", "s", "rise", "10")
    assert (case.x_edge, case.q_edge, case.mux_arc) == ("fall", "fall", "mux_s_rise_10")
    case = sizing.Case("hold", "s", "rise", "10")
    assert (case.x_edge, case.q_edge) == ("fall", "rise")
    case = sizing.Case("hold", "d0", "rise", "d1_1")
    assert (case.x_edge, case.q_edge, case.mux_arc) == ("rise", "fall", "mux_a0_rise_a1_1")
    with pytest.raises(ValueError, match="S moves nothing"):
        sizing.Case("setup", "s", "rise", "11").x_edge


def test_decks_carry_every_case():
    timing = (ROOT / "benches/ser_timing.sp").read_text()
    kit = (ROOT / "benches/ser_kit_timing.sp").read_text()
    clock_deck = (ROOT / "benches/ser_clock.sp").read_text()
    for text, cases in ((timing, sizing.CASES), (kit, sizing.KIT_CASES)):
        for case in cases:
            assert re.search(rf"^\.param {case.name}=", text, re.M)
            sample = f"sample_{case.q_edge}"
            assert re.search(rf"^meas tran at_limit_{case.name} find v\(q_{case.name}\) at=\$&{sample}$", text, re.M)
            assert f"meas tran at_late_{case.name} " in text
    for figure in sizing.CLOCK_FIGURES:
        assert re.search(rf"^(let|meas tran) {figure} ", clock_deck, re.M), figure


# JUDGES
@pytest.mark.parametrize("edge, inside, past", [("rise", 1.0999, 1.1001), ("fall", 1.0999, 1.1001)])
def test_clock_to_q_bound(edge, inside, past):
    assert not sizing.clock_faults(clock(**{edge: inside}))
    assert sizing.clock_faults(clock(**{edge: past})) == [
        f"CLK to Q {edge} {clock(**{edge: past})[f'clk_q_{edge}'] * 1e3:.1f} ps over 1.1 x "
        f"{clock()[f'kit_clk_q_{edge}'] * 1e3:.1f} ps"]


@pytest.mark.parametrize("ahead, message", [
    ((0.1001, 1.0), "Q at 0.10 VDD before the CLK edge that stores 1"),
    ((0.0, 0.8999), "Q at 0.90 VDD before the CLK edge that stores 0"),
])
def test_q_that_moves_before_its_clock_edge_fails(ahead, message):
    assert not sizing.clock_faults(clock(ahead=(0.0999, 0.9001)))
    assert sizing.clock_faults(clock(ahead=ahead)) == [message]


def test_clock_capacitance_bound():
    assert not sizing.clock_faults(clock(cap=0.9999))
    assert len(sizing.clock_faults(clock(cap=1.0001))) == 2


def test_hold_allowance():
    """Each hold row's bound is the kit's hold for the edge that D sees, plus 0.02 ns."""
    def hold_rows(margin):
        found = requirements()
        for case in found:
            if case.kind == "hold":
                found[case] = KIT[sizing.Case("hold", "d", case.x_edge)] + sizing.HOLD_ALLOWANCE + margin
        return {row.figure: row for row in sizing.rows(clock(), found, KIT) if "hold" in row.figure}

    assert all(row.met for row in hold_rows(-0.0001).values())
    past = hold_rows(0.0001)
    assert not any(past[f"{pin} {edge} hold"].met for pin in ("D0", "D1") for edge in ("rise", "fall"))
    # S's bound keeps the larger of the kit's two holds, so only the rows held to the fall edge are past it.
    assert [figure for figure, row in past.items() if not row.met and figure.startswith("S")] == [
        "S rise hold", "S fall hold"]


def test_setup_against_the_kit_pair():
    # The kit pair's path is the multiplexer's 0.18 ns, the kit's setup and its CLK to Q.
    pair_rise = 0.18 + 0.12 + 0.25
    inside = sizing.rows(clock(), requirements(setup=pair_rise - 0.25 - 0.0001), KIT)
    past = sizing.rows(clock(), requirements(setup=pair_rise - 0.25 + 0.0001), KIT)
    assert all(row.met for row in inside if "D0 rise setup" in row.figure)
    assert not next(row for row in past if row.figure == "D0 rise setup + CLK to Q").met


@pytest.mark.parametrize("edge, limit, late, expected", [
    ("rise", 0.6001, 1.2, True),
    ("rise", 0.5999, 1.2, False),
    ("rise", 0.9, 1.0799, False),
    ("fall", 0.5999, 0.0, True),
    ("fall", 0.6001, 0.0, False),
    ("fall", 0.3, 0.1201, False),
])
def test_search_point_judge(edge, limit, late, expected):
    case = sizing.Case("setup", "d", edge)
    figures = {f"at_limit_{case.name}": limit, f"at_late_{case.name}": late}
    assert sizing.passes(case, figures, VDD) is expected


# WORST SIDE STATE
def test_largest_requirement_over_side_states_in_both_orders():
    low, high = sizing.Case("hold", "s", "rise", "01"), sizing.Case("hold", "s", "rise", "10")
    for order in ((low, high), (high, low)):
        values = {case: (-0.05 if case is low else -0.03) for case in order}
        assert sizing.worst_side(values, "hold", "s", "rise") == (-0.03, high)
    for order in ((low, high), (high, low)):
        values = {case: (-0.01 if case is low else -0.03) for case in order}
        assert sizing.worst_side(values, "hold", "s", "rise") == (-0.01, low)


def test_target_rows_keep_the_worst_side_state_in_both_orders():
    for first, second in (("01", "10"), ("10", "01")):
        found = requirements()
        found[sizing.Case("setup", "s", "fall", first)] = 0.20
        found[sizing.Case("setup", "s", "fall", second)] = 0.15
        ordered = dict(reversed(list(found.items()))) if first == "10" else found
        row = next(row for row in sizing.rows(clock(), ordered, KIT) if row.figure == "S fall setup + CLK to Q")
        case = sizing.Case("setup", "s", "fall", first)
        assert row.worst == first
        assert row.ours == pytest.approx(0.20 + clock()[f"clk_q_{case.q_edge}"])


def test_worst_side_of_nothing_fails():
    with pytest.raises(ValueError, match="no hold case for s rise"):
        sizing.worst_side({}, "hold", "s", "rise")


# PICK
def test_pick_takes_the_least_width_in_both_orders():
    wide = candidate(output_p=0.97)
    narrow = candidate(output_p=0.80)
    assert narrow.width < wide.width
    assert sizing.pick([wide, narrow]) is narrow
    assert sizing.pick([narrow, wide]) is narrow


def test_pick_of_equal_widths_takes_the_faster_in_both_orders():
    slower = candidate(1.08, output_n=0.50, output_p=0.88)
    faster = candidate(1.05, output_n=0.58, output_p=0.80)
    assert slower.width == pytest.approx(faster.width)
    assert sizing.pick([slower, faster]) is faster
    assert sizing.pick([faster, slower]) is faster


def test_pick_passes_over_a_missed_target_and_a_slow_clock():
    missed = candidate(output_p=0.64, met=False)
    slow = candidate(1.2, output_p=0.72)
    good = candidate(output_p=0.88)
    for order in ([missed, slow, good], [good, slow, missed]):
        assert sizing.pick(order) is good


def test_pick_waits_for_an_unsearched_smaller_candidate():
    unsearched = sizing.Candidate(dict(sizing.START, output_p=0.64), clock())
    assert sizing.pick([candidate(output_p=0.97), unsearched]) is None


# SEARCH
def threshold_judge(requirement, calls):
    def judge(points):
        calls.append(points)
        return {name: {case: time >= requirement for case, time in cases.items()} for name, cases in points.items()}
    return judge


def kit_search():
    return sizing.Search("kit", ROOT / "benches/ser_kit_timing.sp", (), sizing.KIT_CASES, (("limit_rise", 0.3),))


def test_bisection_reaches_the_resolution():
    calls = []
    found = sizing.bisect([kit_search()], threshold_judge(0.0734, calls))["kit"]
    for case, value in found.items():
        assert 0.0734 <= value <= 0.0734 + sizing.RESOLUTION
    assert len(calls) == 2 + sizing.steps_for(list(sizing.BRACKETS.values()))
    assert len(calls) <= 2 + sizing.STEPS_MAX


@pytest.mark.parametrize("requirement, message", [
    (0.65, "setup_d_rise fails at 0.6 ns"),
    (-0.45, "hold_d_rise passes at -0.4 ns"),
])
def test_bracket_that_does_not_hold_the_answer_fails(requirement, message):
    with pytest.raises(sizing.SearchError, match=f"bracket does not hold the answer: .*{message}"):
        sizing.bisect([kit_search()], threshold_judge(requirement, []))


def test_search_past_its_step_limit_fails():
    with pytest.raises(sizing.SearchError, match="steps are needed"):
        sizing.bisect([kit_search()], threshold_judge(0.0, []), resolution=1e-6)


@pytest.fixture
def fake_kit_search(tmp_path, ngspice_prints):
    def answer(case):
        ngspice_prints(CASES / case)
        runner = spice.Runner(tmp_path / "runs", workers=1)
        search = sizing.Search("kit", ROOT / "benches/ser_kit_timing.sp", (), sizing.KIT_CASES,
                               (("limit_rise", 0.27), ("limit_fall", 0.25)))
        return sizing.Simulator(runner, sizing.Tally(), tmp_path / "decks").requirements([search])
    return answer


def test_missing_measure_fails(fake_kit_search):
    with pytest.raises(spice.SpiceError, match="ser_kit_timing_kit_0.sp .*no figure at_late_hold_d_fall"):
        fake_kit_search("kit_search_missing.out")


def test_garbled_measure_fails(fake_kit_search):
    with pytest.raises(spice.SpiceError, match="cannot read 'at_late_hold_d_fall =  1.2.00e\\+00'"):
        fake_kit_search("kit_search_garbled.out")


def test_a_deck_that_passes_everywhere_fails_its_bracket(fake_kit_search):
    with pytest.raises(sizing.SearchError, match="setup_d_rise passes at -0.2 ns"):
        fake_kit_search("kit_search_good.out")


# NETLISTS AND DECKS
def test_deck_parameters_are_set_and_an_absent_one_fails():
    text = sizing.with_parameters(".param setup_d_rise=0.4n\n.param edge=2.5n\n", {"setup_d_rise": 0.0734})
    assert text == ".param setup_d_rise=0.073400n\n.param edge=2.5n\n"
    with pytest.raises(spice.SpiceError, match="no .param hold_d_rise"):
        sizing.with_parameters(text, {"hold_d_rise": 0.1})


def test_netlist_keeps_the_schematic_and_reads_back(tmp_path):
    sizes = dict(sizing.START, input_n=0.30, output_p=0.80)
    text = sizing.netlist(sizes, tmp_path).read_text()
    schematic = sizing.SCHEMATIC.read_text()
    assert [line.split()[:6] for line in text.splitlines()] == [line.split()[:6] for line in schematic.splitlines()
                                                               if line.split()[:1] not in (["XMNQ2"], ["XMPQ2"])]
    assert "XMND1 d1n D1 VSS VSS sg13_lv_nmos w=0.300u l=0.13u" in text
    assert sizing.schematic_sizes(text) == sizes


def test_second_output_finger_is_a_repeated_line(tmp_path):
    sizes = dict(sizing.START, fingers=2)
    text = sizing.netlist(sizes, tmp_path).read_text()
    assert "XMNQ2 Q sb VSS VSS sg13_lv_nmos w=0.580u l=0.13u" in text
    assert "XMPQ2 Q sb VDD VDD sg13_lv_pmos w=0.970u l=0.13u" in text
    assert " m=" not in text
    assert sizing.schematic_sizes(text) == sizes
    assert sizing.total_width(sizes) == pytest.approx(sizing.total_width(sizing.START) + 0.58 + 0.97)
    assert "XMNQ2" not in sizing.schematic_text(dict(sizes, fingers=1), text)


@pytest.mark.parametrize("change, message", [
    ({"output_n": 0.59}, "output_n=0.59"),
    ({"select_p": 0.29}, "select_p=0.29"),
    ({"fingers": 3}, "fingers=3"),
])
def test_sizes_outside_the_layout_ranges_fail(tmp_path, change, message):
    with pytest.raises(ValueError, match=message):
        sizing.netlist(dict(sizing.START, **change), tmp_path)


def test_schematic_group_of_unequal_widths_fails():
    text = sizing.schematic_text(sizing.START).replace("XMND0 d0n D0 VSS VSS sg13_lv_nmos w=0.580u",
                                                      "XMND0 d0n D0 VSS VSS sg13_lv_nmos w=0.420u")
    with pytest.raises(ValueError, match="group input_n"):
        sizing.schematic_sizes(text)


# CLK TO Q AGAINST A SEPARATE DECK
def test_clock_to_q_matches_a_separate_deck(tmp_path):
    """The report's CLK to Q, against pulse sources, a path through D1 and fixed clock times."""
    runner = spice.Runner(tmp_path / "runs", workers=2)
    cells = (sizing.SCHEMATIC, spice.kit_cells())
    separate = ("separate_clk_q_rise", "separate_clk_q_fall", "separate_kit_clk_q_rise", "separate_kit_clk_q_fall")
    tool, other = runner.run([sizing.clock_job(cells, "test"),
                              spice.Job(CASES / "clk_q.sp", sizing.TYPICAL, cells, separate)])
    tolerance = 0.5e-12
    for prefix in ("", "kit_"):
        rise, fall = tool.figures[f"{prefix}clk_q_rise"], tool.figures[f"{prefix}clk_q_fall"]
        # The edges must differ by more than the tolerance, or a swap of them would pass unseen.
        assert abs(rise - fall) > 2 * tolerance * 1e9
        assert rise == pytest.approx(other.figures[f"separate_{prefix}clk_q_rise"] * 1e9, abs=tolerance * 1e9)
        assert fall == pytest.approx(other.figures[f"separate_{prefix}clk_q_fall"] * 1e9, abs=tolerance * 1e9)


# RUN COUNT
def test_tally_counts_runs_by_bench_and_leaves_out_failed_cpu():
    def result(deck, seconds):
        job = spice.Job(Path(deck), sizing.TYPICAL, (), ())
        return spice.Result(job, {}, seconds, Path("run.log"))

    tally = sizing.Tally()
    tally.add([result("decks/ser_kit_timing_kit_3.sp", 1.5), result("decks/ser_timing_0a1b2c3d4e_3.sp", 6.0),
               result(ROOT / "benches/ser_clock.sp", 2.5), spice.SpiceError("no figure clk_q_rise")])
    assert tally.runs == 4
    assert tally.cpu_seconds == pytest.approx(10.0)
    assert {name: len(seconds) for name, seconds in tally.by_bench.items()} == {
        "ser_kit_timing": 1, "ser_timing": 1, "ser_clock": 1}
