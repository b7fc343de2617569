import re
import shutil
from pathlib import Path

import pytest

from char import compare_slice, plan
from ebpcell import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/compare_slice"
sizing = compare_slice.sizing
VDD = 1.2


def energy_figures(ours=(0.0154, 0.0161), pair=(0.0196, 0.0215), scan=(0.0201, 0.0219)):
    """Energy figures in pJ for each side and level, with Q at the level held at both ends of its window."""
    figures = {}
    for side, values in zip(compare_slice.SIDES, (ours, pair, scan)):
        for level, value in enumerate(values):
            figures |= {f"clk_energy_{side}_{level}": value, f"q_start_{side}_{level}": level * VDD,
                        f"q_end_{side}_{level}": level * VDD}
    return figures


def leakage_figures(current=lambda side, number: (number + 1) * 1e-10, early_share=1.0):
    """Walk readings with Q as stored, drawing current(side, number) amperes, read early at early_share of it."""
    figures = {}
    for side in compare_slice.SIDES:
        for number in range(compare_slice.READINGS):
            figures |= {f"i_{side}_{number}": -current(side, number),
                        f"early_{side}_{number}": -current(side, number) * early_share,
                        f"q_{side}_{number}": compare_slice.walk_q(number) * VDD}
    return figures


def clock(clk_q=(0.25, 0.26), kit=(0.23, 0.233), cap=(0.0019, 0.0033)):
    figures = {"kit_clk_q_rise": kit[0], "kit_clk_q_fall": kit[1], "clk_q_rise": clk_q[0], "clk_q_fall": clk_q[1],
               "clk_cap_rise": cap[0], "clk_cap_fall": cap[0], "kit_clk_cap_rise": cap[1], "kit_clk_cap_fall": cap[1],
               "q_ahead_of_rise": 0.0, "q_ahead_of_fall": 1.0}
    return figures | {arc: 0.18 for arc in sizing.CLOCK_FIGURES if arc.startswith("mux_")}


def requirements(setup, hold):
    return {case: setup if case.kind == "setup" else hold for case in sizing.CASES}


KIT = {sizing.Case("setup", "d", "rise"): 0.157, sizing.Case("setup", "d", "fall"): 0.143,
       sizing.Case("hold", "d", "rise"): -0.052, sizing.Case("hold", "d", "fall"): -0.050}


# CLK ENERGY
@pytest.mark.parametrize("levels", [(0.0196, 0.0215), (0.0215, 0.0196)])
def test_energy_is_the_larger_level_in_both_orders(levels):
    assert compare_slice.clock_energy(energy_figures(pair=levels), "pair", VDD) == pytest.approx(0.0215)


@pytest.mark.parametrize("name, level", [("q_start_scan_0", 0), ("q_end_scan_1", 1)])
def test_q_that_moves_in_an_energy_window_fails(name, level):
    inside = sizing.LATE_SHARE * 0.99 * VDD
    past = sizing.LATE_SHARE * 1.01 * VDD
    sign = 1 if level == 0 else -1
    compare_slice.clock_energy(energy_figures() | {name: level * VDD + sign * inside}, "scan", VDD)
    with pytest.raises(compare_slice.CompareError, match=f"sg13g2_sdfrbpq_1: Q at .* that holds {level}"):
        compare_slice.clock_energy(energy_figures() | {name: level * VDD + sign * past}, "scan", VDD)


# LEAKAGE
def test_walk_q_follows_the_stored_levels():
    # With CLK low Q holds the block before's level, and with CLK high the block's own.
    assert [compare_slice.walk_q(number) for number in range(compare_slice.READINGS)] == [
        0, 0, 0, 1, 1, 1, 1, 0, 0, 1, 1, 1, 1, 0, 0, 0]


def test_leakage_is_the_mean_power_of_the_readings():
    # Readings of 100 to 1600 pA have a mean of 850 pA, which is 1020 pW at 1.2 V.
    assert compare_slice.leakage(leakage_figures(), "ours", VDD) == pytest.approx(1020.0)


def test_leakage_not_settled_fails_just_past_its_share():
    share = compare_slice.SETTLED_SHARE
    for early in (1 + share * 0.99, 1 - share * 0.99):
        compare_slice.leakage(leakage_figures(early_share=early), "pair", VDD)
    for early in (1 + share * 1.01, 1 - share * 1.01):
        with pytest.raises(compare_slice.CompareError, match=r"dfrbpq_1: reading 0: .*not settled within 3%"):
            compare_slice.leakage(leakage_figures(early_share=early), "pair", VDD)


def test_leakage_reading_with_q_not_as_stored_fails():
    figures = leakage_figures() | {"q_ours_3": 0.0}
    with pytest.raises(compare_slice.CompareError, match="ebp_ser2_1: reading 3: Q at 0.00 VDD where it should hold 1"):
        compare_slice.leakage(figures, "ours", VDD)


def test_supply_that_takes_current_back_fails():
    figures = leakage_figures(lambda side, number: -1e-10 if number == 5 else 1e-10)
    with pytest.raises(compare_slice.CompareError, match="reading 5: the supply delivers"):
        compare_slice.leakage(figures, "scan", VDD)


# DECKS
def deck_levels(text, source):
    """The level of a PWL source at the start of each 64 us block of benches/ser_leakage.sp, block 0 first."""
    line = re.search(rf"^{source} .*?\)", text, re.M | re.S).group(0).replace("\n+", " ")
    start = 1 if re.search(r"PWL\(0 \{vdd\}", line) else 0
    edges = [(float(time), level != "0") for time, level in re.findall(r"\{([\d.]+)u\+ramp/2\} (\{vdd\}|0)", line)]
    levels = []
    for block in range(len(compare_slice.WALK) + 1):
        level = start
        for time, high in edges:
            if time < 64 * block + 1:
                level = int(high)
        levels.append(level)
    return levels


def test_leakage_deck_walks_the_states_of_the_tool():
    text = compare_slice.LEAKAGE_DECK.read_text()
    walk = [deck_levels(text, source)[1:] for source in ("VD0", "VD1", "VS")]
    assert list(zip(*walk)) == list(compare_slice.WALK)
    # Block 0 stores 0 before the walk.
    assert compare_slice.stored(tuple(deck_levels(text, source)[0] for source in ("VD0", "VD1", "VS"))) == 0


def test_decks_carry_every_figure():
    for deck, names in ((compare_slice.ENERGY_DECK, compare_slice.ENERGY_FIGURES),
                        (compare_slice.LEAKAGE_DECK, compare_slice.LEAKAGE_FIGURES)):
        text = deck.read_text()
        for name in names:
            assert re.search(rf"^(let|meas tran) {name} ", text, re.M), f"{deck.name}: {name}"


def test_decks_run_at_the_reported_slew_and_load():
    slew, load = plan.SLEWS[compare_slice.compare.SLEW_INDEX], plan.LOADS[compare_slice.compare.LOAD_INDEX]
    for deck in (compare_slice.ENERGY_DECK, compare_slice.LEAKAGE_DECK, sizing.CLOCK_DECK, sizing.TIMING_DECK,
                 sizing.KIT_TIMING_DECK):
        text = deck.read_text()
        assert float(re.search(r"^\.param slew=([\d.]+)n$", text, re.M).group(1)) == slew, deck.name
        if deck != compare_slice.LEAKAGE_DECK:
            assert float(re.search(r"^\.param load=([\d.]+)f$", text, re.M).group(1)) * 1e-3 == pytest.approx(load)


def test_swapped_deck_places_the_model_in_every_instance(tmp_path):
    path = compare_slice.swapped(sizing.TIMING_DECK, "ser_kit_scan", tmp_path)
    before = sizing.TIMING_DECK.read_text().splitlines()
    after = path.read_text().splitlines()
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before[1:], after[1:]) if old != new]
    assert len(changed) == len(sizing.CASES)
    for old, new in changed:
        assert old.split()[:-1] == new.split()[:-1] and new.split()[-1] == "ser_kit_scan"


def test_deck_without_the_cell_fails(tmp_path):
    with pytest.raises(compare_slice.CompareError, match="ser_kit_timing.sp has no instance of ebp_ser2_1"):
        compare_slice.swapped(sizing.KIT_TIMING_DECK, "ser_kit_scan", tmp_path)


def test_wrappers_map_every_pin():
    text = compare_slice.WRAPPERS.read_text()
    assert "XFLOP Q CLK D0 VDD D1 S VDD VSS sg13g2_sdfrbpq_1" in text
    assert "XMUX x D0 D1 S VDD VSS sg13g2_mux2_1" in text
    assert "XFLOP Q CLK x VDD VDD VSS sg13g2_dfrbpq_1" in text


# TABLE
def test_rows_are_labelled_and_keyed():
    assert compare_slice.described("CLK to Q fall") == (
        "plan:goal:ebp_ser2_1.clk_to_q_fall", "CLK to Q, Q falling", "ns")
    assert compare_slice.described("S rise setup + CLK to Q") == (
        "plan:goal:ebp_ser2_1.setup_s_rise", "Setup + CLK to Q, S rising", "ns")
    assert compare_slice.described("D1 fall hold") == ("plan:goal:ebp_ser2_1.hold_d1_fall", "Hold, D1 falling", "ns")
    with pytest.raises(compare_slice.CompareError, match="no label for the target row 'CLK to QN rise'"):
        compare_slice.described("CLK to QN rise")


def table(**changes):
    arguments = {"clocks": {"ours": clock(), "scan": clock(clk_q=(0.27, 0.28), cap=(0.0036, 0.0033))},
                 "requirements": {"ours": requirements(0.15, -0.10), "scan": requirements(0.23, -0.15)},
                 "kit": KIT, "energies": {"ours": 0.0161, "pair": 0.0215, "scan": 0.0219},
                 "leakages": {"ours": 270.0, "pair": 652.0, "scan": 594.0},
                 "area": {"ours": 50.8032, "pair": 67.1328, "scan": 63.504}, "goal": 43.5456}
    return {line.label: line for line in compare_slice.table(**(arguments | changes))}


def test_table_takes_each_column_from_its_own_side():
    lines = table()
    fall = lines["CLK to Q, Q falling"]
    assert (fall.ours, fall.pair, fall.scan) == (0.26, 0.233, 0.28)
    assert fall.bound == pytest.approx(1.1 * 0.233) and not fall.met
    setup = lines["Setup + CLK to Q, D0 rising"]
    # The pair's path is the multiplexer's 0.18 ns, the kit's setup on D rising and its CLK to Q rising.
    assert setup.ours == pytest.approx(0.15 + 0.25)
    assert setup.pair == pytest.approx(0.18 + 0.157 + 0.23)
    assert setup.scan == pytest.approx(0.23 + 0.27)
    hold = lines["Hold, D1 falling"]
    assert (hold.ours, hold.pair, hold.scan) == (-0.10, -0.050, -0.15)
    assert hold.bound == pytest.approx(-0.030)
    energy = lines["CLK internal energy per cycle"]
    assert (energy.ours, energy.pair, energy.scan, energy.bound) == (0.0161, 0.0215, 0.0219, 0.0215)
    assert lines["Leakage"].bound is None and lines["Leakage"].met
    area = lines["Area"]
    assert (area.key, area.met) == ("ebpcell:goals:ebp_ser2_1.width_um", False)


def test_energy_just_past_the_kit_flip_flop_is_missed():
    assert table(energies={"ours": 0.0215 * 0.9999, "pair": 0.0215, "scan": 0.0219})[
        "CLK internal energy per cycle"].met
    assert not table(energies={"ours": 0.0215 * 1.0001, "pair": 0.0215, "scan": 0.0219})[
        "CLK internal energy per cycle"].met


def test_areas_add_the_kit_pair(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / spice.KIT / "libs.ref/sg13g2_stdcell/lef"
    kit.mkdir(parents=True)
    shutil.copy(CASES / "kit.lef", kit / "sg13g2_stdcell.lef")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    found = compare_slice.areas(ROOT / "lef")
    # 4.8 x 3.78 plus 12.96 x 3.78 for the pair, 16.8 x 3.78 for the mux flip-flop, 6.72 x 7.56 for ours
    assert found["pair"] == pytest.approx(18.144 + 48.9888)
    assert found["scan"] == pytest.approx(63.504)
    assert found["ours"] == pytest.approx(50.8032)


def test_area_goal_is_the_width_goal_times_the_height():
    assert compare_slice.area_goal() == pytest.approx(5.76 * 7.56)


@pytest.mark.parametrize("goal", [
    '[[goal]]\nfigure = "ebp_ser2_1.width_um"\nvalue = "ebp_ser2_1.area_um2"\nmax = 5.76\n',
    '[[goal]]\nfigure = "ebp_ser2_1.height_um"\nvalue = "ebp_ser2_1.area_um2 / 7.56"\nmax = 5.76\n',
    '[[goal]\n',
])
def test_garbled_width_goal_fails(tmp_path, goal):
    limits = tmp_path / "limits.toml"
    limits.write_text(goal)
    with pytest.raises(compare_slice.CompareError, match="limits.toml"):
        compare_slice.area_goal(limits)


# PENDING
def test_pending_must_list_every_missed_target_and_no_met_one():
    lines = list(table().values())
    missed = {line.key for line in lines if not line.met}
    assert missed == {"ebpcell:goals:ebp_ser2_1.width_um", "plan:goal:ebp_ser2_1.clk_to_q_fall"}
    assert compare_slice.pending_faults(lines, missed) == []
    faults = compare_slice.pending_faults(lines, {"ebpcell:goals:ebp_ser2_1.width_um",
                                                  "plan:goal:ebp_ser2_1.clk_to_q_rise"})
    assert faults == [
        "plan:goal:ebp_ser2_1.clk_to_q_rise: met at 0.25 ns, but its row stands in signoff/pending",
        "plan:goal:ebp_ser2_1.clk_to_q_fall: 0.26 ns over 0.2563, and no row in signoff/pending"]


def test_pending_list_keys(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("plan:goal:ebp_ser2_1.clk_to_q_fall   262 ps\n\n# note\nebpcell:spec:x   reason\n")
    assert compare_slice.pending_keys(pending) == {"plan:goal:ebp_ser2_1.clk_to_q_fall", "ebpcell:spec:x"}
    with pytest.raises(compare_slice.CompareError, match="no pending list"):
        compare_slice.pending_keys(tmp_path / "absent")


# GARBLED RUNS
@pytest.fixture
def energy_run(tmp_path, ngspice_prints):
    def answer(case):
        ngspice_prints(CASES / case)
        runner = spice.Runner(tmp_path / "runs", workers=1)
        job = spice.Job(compare_slice.ENERGY_DECK, sizing.TYPICAL, (), compare_slice.ENERGY_FIGURES, tag="ser_energy")
        return runner.run([job])[0].figures
    return answer


def test_energy_run_is_read(energy_run):
    figures = energy_run("energy.out")
    assert compare_slice.clock_energy(figures, "pair", VDD) == pytest.approx(0.02146938)
    assert compare_slice.clock_energy(figures, "ours", VDD) == pytest.approx(0.01610069)


def test_missing_energy_measure_fails(energy_run):
    with pytest.raises(spice.SpiceError, match="ser_energy.sp .*no figure clk_energy_scan_1"):
        energy_run("energy_missing.out")


def test_garbled_energy_measure_fails(energy_run):
    with pytest.raises(spice.SpiceError, match="cannot read 'clk_energy_pair_0 = 2.14.0836e-02'"):
        energy_run("energy_garbled.out")


@pytest.mark.parametrize("name, inside, past", [("q_ahead_of_rise", 0.0999, 0.1001),
                                                ("q_ahead_of_fall", 0.9001, 0.8999)])
def test_q_that_left_its_rail_before_the_clock_edge_fails(name, inside, past):
    compare_slice.held(clock() | {name: inside}, "sg13g2_sdfrbpq_1")
    with pytest.raises(compare_slice.CompareError, match="sg13g2_sdfrbpq_1: Q at .* VDD late in the CLK low"):
        compare_slice.held(clock() | {name: past}, "sg13g2_sdfrbpq_1")


def test_every_target_row_is_labelled_once():
    rows = sizing.rows(clock(), requirements(0.15, -0.10), KIT)
    found = [compare_slice.described(row.figure) for row in rows]
    assert len({key for key, _, _ in found}) == len({label for _, label, _ in found}) == len(rows) == 16
    assert compare_slice.described("CLK capacitance rise") == (
        "plan:goal:ebp_ser2_1.clk_capacitance_rise", "CLK capacitance, CLK rising", "pF")


# COMMAND LINE
@pytest.fixture
def files(tmp_path):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    for cell in compare_slice.NETLISTS:
        (netlists / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    document = tmp_path / "comparison.rst"
    document.write_text(f"Comparison\n==========\n\n{compare_slice.BEGIN}\n{compare_slice.END}\n")
    return tmp_path


def arguments(folder):
    return ["--out", str(folder / "comparison.rst"), "--run", str(folder / "run"), "--netlists",
            str(folder / "extracted"), "--workers", "1"]


def test_missing_netlist_fails_before_any_run(files, capsys):
    (files / "extracted/sg13g2_sdfrbpq_1.spice").unlink()
    assert compare_slice.main(arguments(files)) == 1
    error = capsys.readouterr().err
    assert f"no extracted netlist {files / 'extracted/sg13g2_sdfrbpq_1.spice'}" in error
    assert "signoff extract signoff/ebpcell.toml sg13g2_sdfrbpq_1" in error
    assert not (files / "run").exists()


def test_document_without_markers_fails_before_any_run(files, capsys):
    (files / "comparison.rst").write_text("Comparison\n==========\n")
    assert compare_slice.main(arguments(files)) == 1
    assert "needs one '.. BEGIN char.compare_slice' line" in capsys.readouterr().err
    assert not (files / "run").exists()


def test_fill_replaces_only_its_own_block(tmp_path):
    document = tmp_path / "comparison.rst"
    document.write_text(f".. BEGIN char.compare\nkept\n.. END char.compare\n\n{compare_slice.BEGIN}\nold\n"
                        f"{compare_slice.END}\nAfter.\n")
    text = compare_slice.fill(document, f"{compare_slice.BEGIN}\nnew\n{compare_slice.END}")
    assert text == (f".. BEGIN char.compare\nkept\n.. END char.compare\n\n{compare_slice.BEGIN}\nnew\n"
                    f"{compare_slice.END}\nAfter.\n")


# CLK ENERGY AGAINST A SEPARATE DECK
def test_clock_energy_matches_a_separate_deck(tmp_path):
    """The bench's energy per cycle, against pulse sources averaged over three cycles, for each level held.

    A CLK rise and a CLK fall take about 8 and 13 fJ of the kit flip-flop's 21 fJ, so 1 % catches a lost
    edge as well as a factor of 2. The figure is the larger level, so the order of the levels cannot move it.
    """
    runner = spice.Runner(tmp_path / "runs", workers=2)
    cells = (sizing.SCHEMATIC, spice.kit_cells(), compare_slice.WRAPPERS)
    separate = ("separate_ours_0", "separate_ours_1", "separate_kit_0", "separate_kit_1")
    bench, other = runner.run([
        spice.Job(compare_slice.ENERGY_DECK, sizing.TYPICAL, cells, compare_slice.ENERGY_FIGURES),
        spice.Job(CASES / "clk_energy.sp", sizing.TYPICAL, cells, separate)])
    for side, name in (("ours", "ours"), ("pair", "kit")):
        for level in (0, 1):
            assert bench.figures[f"clk_energy_{side}_{level}"] == pytest.approx(
                other.figures[f"separate_{name}_{level}"], rel=0.01), (side, level)
        assert compare_slice.clock_energy(bench.figures, side, VDD) == pytest.approx(
            max(other.figures[f"separate_{name}_{level}"] for level in (0, 1)), rel=0.01)
