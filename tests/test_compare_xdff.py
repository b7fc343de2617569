import re

import pytest

from char import compare_slice, compare_xdff, plan
from ebpcell import spice

ROOT = compare_xdff.ROOT
sizing = compare_xdff.sizing
ser = compare_xdff.ser
VDD = 1.2


def leakage_figures(current=lambda side, number: (number + 1) * 1e-10, early_share=1.0):
    """Walk readings with Q as stored, drawing current(side, number) amperes, read early at early_share of it."""
    figures = {}
    for side in compare_xdff.SIDES:
        for number in range(compare_xdff.READINGS):
            level = compare_slice.walk_q(number, compare_xdff.WALK, compare_xdff.stored)
            figures |= {f"i_{side}_{number}": -current(side, number),
                        f"early_{side}_{number}": -current(side, number) * early_share,
                        f"q_{side}_{number}": level * VDD}
    return figures


def clock(clk_q=(0.26, 0.25), kit=(0.245, 0.229), cap=(0.0019, 0.0037), energy=(0.0113, 0.0114),
          kit_energy=(0.0191, 0.0192), clear=(0.238, 0.244), kit_clear=(0.295, 0.287)):
    figures = {"clk_q_rise": clk_q[0], "clk_q_fall": clk_q[1], "kit_clk_q_rise": kit[0], "kit_clk_q_fall": kit[1],
               "clk_cap_rise": cap[0], "clk_cap_fall": cap[0], "kit_clk_cap_rise": cap[1], "kit_clk_cap_fall": cap[1],
               "q_ahead_of_rise": 0.0, "q_ahead_of_fall": 1.0,
               "clk_energy_0": energy[0], "clk_energy_1": energy[1],
               "kit_clk_energy_0": kit_energy[0], "kit_clk_energy_1": kit_energy[1],
               "clear_high": clear[0], "clear_low": clear[1], "kit_clear_high": kit_clear[0],
               "kit_clear_low": kit_clear[1]}
    return figures | {arc: 0.2 for arc in sizing.CLOCK_FIGURES if arc.startswith("xor_")}


def requirements(setup, hold):
    return {case: setup if case.kind == "setup" else hold for case in sizing.CASES}


KIT = {ser.Case("setup", "d", "rise"): 0.12, ser.Case("setup", "d", "fall"): 0.114,
       ser.Case("hold", "d", "rise"): -0.066, ser.Case("hold", "d", "fall"): -0.033}


def table(**changes):
    arguments = {"clock": clock(), "ours": requirements(0.2, -0.08), "kit": KIT,
                 "recovery": {"ours": 0.05, "pair": 0.08}, "energies": {"ours": 0.0114, "pair": 0.0192},
                 "leakages": {"ours": 300.0, "pair": 700.0}, "area": {"ours": 58.0608, "pair": 63.504},
                 "goal": 50.8032}
    return {line.label: line for line in compare_xdff.table(**(arguments | changes))}


# CLK ENERGY
@pytest.mark.parametrize("levels", [(0.0191, 0.0192), (0.0192, 0.0191)])
def test_energy_is_the_larger_level_in_both_orders(levels):
    energies = compare_xdff.clock_energy(clock(energy=levels, kit_energy=levels[::-1]))
    assert energies == {"ours": pytest.approx(0.0192), "pair": pytest.approx(0.0192)}


def test_energy_just_past_the_kit_flip_flop_is_missed():
    line = "CLK internal energy per cycle"
    assert table(energies={"ours": 0.0192 * 0.9999, "pair": 0.0192})[line].met
    assert not table(energies={"ours": 0.0192 * 1.0001, "pair": 0.0192})[line].met


def test_missing_energy_fails():
    figures = clock()
    del figures["kit_clk_energy_1"]
    with pytest.raises(KeyError, match="kit_clk_energy_1"):
        compare_xdff.clock_energy(figures)


# LEAKAGE
def test_walk_q_follows_the_stored_levels():
    assert [compare_slice.walk_q(number, compare_xdff.WALK, compare_xdff.stored)
            for number in range(compare_xdff.READINGS)] == [0, 1, 1, 0, 0, 1, 1, 0]


def test_walk_holds_every_state_once():
    assert sorted(compare_xdff.WALK) == [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_leakage_is_the_mean_power_of_the_readings():
    # Readings of 100 to 800 pA have a mean of 450 pA, which is 540 pW at 1.2 V.
    assert compare_xdff.leakage(leakage_figures(), "pair", VDD) == pytest.approx(540.0)


def test_leakage_not_settled_fails_just_past_its_share():
    share = compare_slice.SETTLED_SHARE
    for early in (1 + share * 0.99, 1 - share * 0.99):
        compare_xdff.leakage(leakage_figures(early_share=early), "ours", VDD)
    for early in (1 + share * 1.01, 1 - share * 1.01):
        with pytest.raises(compare_slice.CompareError, match=r"ebp_xdfrbpq_1: reading 0: .*not settled within 3%"):
            compare_xdff.leakage(leakage_figures(early_share=early), "ours", VDD)


def test_leakage_reading_with_q_not_as_stored_fails():
    figures = leakage_figures() | {"q_pair_2": 0.0}
    with pytest.raises(compare_slice.CompareError,
                       match=r"sg13g2_xor2_1 \+ sg13g2_dfrbpq_1: reading 2: Q at 0.00 VDD where it should hold 1"):
        compare_xdff.leakage(figures, "pair", VDD)


def test_supply_that_takes_current_back_fails():
    figures = leakage_figures(lambda side, number: -1e-10 if number == 7 else 1e-10)
    with pytest.raises(compare_slice.CompareError, match="reading 7: the supply delivers"):
        compare_xdff.leakage(figures, "ours", VDD)


@pytest.fixture
def leakage_run(tmp_path, ngspice_prints):
    def answer(text):
        output = tmp_path / "leakage.out"
        output.write_text("Circuit: * xdff_leakage\n\n" + text)
        ngspice_prints(output)
        runner = spice.Runner(tmp_path / "runs", workers=1)
        job = spice.Job(compare_xdff.LEAKAGE_DECK, sizing.TYPICAL, (), compare_xdff.LEAKAGE_FIGURES,
                        tag="xdff_leakage")
        return runner.run([job])[0].figures
    return answer


def printed(figures):
    return "".join(f"{name} = {value:e}\n" for name, value in figures.items())


def test_leakage_run_is_read(leakage_run):
    figures = leakage_run(printed(leakage_figures()))
    assert compare_xdff.leakage(figures, "ours", VDD) == pytest.approx(540.0, rel=1e-5)


def test_missing_leakage_measure_fails(leakage_run):
    figures = leakage_figures()
    del figures["early_pair_5"]
    with pytest.raises(spice.SpiceError, match="xdff_leakage.sp .*no figure early_pair_5"):
        leakage_run(printed(figures))


def test_garbled_leakage_measure_fails(leakage_run):
    text = printed(leakage_figures()).replace("i_ours_3 = -4", "i_ours_3 = -4.0.")
    with pytest.raises(spice.SpiceError, match="cannot read 'i_ours_3 = -4.0."):
        leakage_run(text)


# DECKS
def deck_levels(text, source):
    """The level of a PWL source at the start of each 64 us block of benches/xdff_leakage.sp, block 0 first."""
    line = re.search(rf"^{source} .*?\)", text, re.M | re.S).group(0).replace("\n+", " ")
    start = 1 if re.search(r"PWL\(0 \{vdd\}", line) else 0
    edges = [(float(time), level != "0") for time, level in re.findall(r"\{([\d.]+)u\+ramp/2\} (\{vdd\}|0)", line)]
    levels = []
    for block in range(len(compare_xdff.WALK) + 1):
        level = start
        for time, high in edges:
            if time < 64 * block + 1:
                level = int(high)
        levels.append(level)
    return levels


def test_leakage_deck_walks_the_states_of_the_tool():
    text = compare_xdff.LEAKAGE_DECK.read_text()
    walk = [deck_levels(text, source)[1:] for source in ("VA", "VB")]
    assert list(zip(*walk)) == list(compare_xdff.WALK)
    assert compare_xdff.stored(tuple(deck_levels(text, source)[0] for source in ("VA", "VB"))) == 0


def test_leakage_deck_reads_each_state_with_clk_low_and_high():
    text = compare_xdff.LEAKAGE_DECK.read_text()
    for number in range(compare_xdff.READINGS):
        at = float(re.search(rf"^meas tran i_ours_{number} find i\(vours\) at=([\d.]+)u$", text, re.M).group(1))
        block, offset = divmod(at, 64)
        assert block == number // 2 + 1
        assert (offset > 32.01) == bool(number % 2), number


def test_decks_carry_every_figure():
    for deck, names in ((compare_xdff.LEAKAGE_DECK, compare_xdff.LEAKAGE_FIGURES),
                        (compare_xdff.RECOVERY_DECK, ser.search_figures((compare_xdff.RECOVERY,))),
                        (compare_xdff.KIT_RECOVERY_DECK, ser.search_figures((compare_xdff.RECOVERY,)))):
        text = deck.read_text()
        for name in names:
            assert re.search(rf"^(let|meas tran) {name} ", text, re.M), f"{deck.name}: {name}"


def test_decks_run_at_the_reported_slew_and_load():
    slew, load = plan.SLEWS[compare_slice.compare.SLEW_INDEX], plan.LOADS[compare_slice.compare.LOAD_INDEX]
    for deck in (compare_xdff.LEAKAGE_DECK, compare_xdff.RECOVERY_DECK, compare_xdff.KIT_RECOVERY_DECK,
                 sizing.CLOCK_DECK, sizing.TIMING_DECK):
        text = deck.read_text()
        assert float(re.search(r"^\.param slew=([\d.]+)n$", text, re.M).group(1)) == slew, deck.name
        if deck != compare_xdff.LEAKAGE_DECK:
            assert float(re.search(r"^\.param load=([\d.]+)f$", text, re.M).group(1)) * 1e-3 == pytest.approx(load)


def test_recovery_decks_store_1_through_reset_b():
    ours = compare_xdff.RECOVERY_DECK.read_text()
    kit = compare_xdff.KIT_RECOVERY_DECK.read_text()
    assert "XRECOVERY q_recovery_reset_b high 0 clk reset_b vpwr 0 ebp_xdfrbpq_1" in ours
    assert "XRECOVERY q_recovery_reset_b clk high reset_b vpwr 0 sg13g2_dfrbpq_1" in kit
    assert ours.split("* FLIP-FLOP")[0].split("\n", 1)[1] == kit.split("* FLIP-FLOP")[0].split("\n", 1)[1]


def test_recovery_search_sets_its_point(tmp_path):
    search = ser.Search("r", compare_xdff.RECOVERY_DECK, (), (compare_xdff.RECOVERY,), ser.limits(clock()))
    job = search.job({compare_xdff.RECOVERY: 0.123}, 0, tmp_path)
    text = job.deck.read_text()
    assert ".param recovery_reset_b=0.123000n" in text
    assert f".param limit_rise={1.1 * 0.26:.6f}n" in text


@pytest.mark.parametrize("at_limit, at_late, passed", [
    (0.61, 1.09, True), (0.59, 1.09, False), (0.61, 1.07, False)])
def test_recovery_passes_only_when_q_rose_in_time(at_limit, at_late, passed):
    figures = {"at_limit_recovery_reset_b": at_limit, "at_late_recovery_reset_b": at_late}
    assert ser.passes(compare_xdff.RECOVERY, figures, VDD) is passed


def test_recovery_takes_the_setup_bracket():
    assert ser.BRACKETS[compare_xdff.RECOVERY.kind] == ser.SETUP_BRACKET


def test_wrappers_map_every_pin():
    text = compare_xdff.WRAPPERS.read_text()
    assert ".subckt xdff_kit_pair Q A B CLK RESET_B VDD VSS" in text
    assert "XXOR x A B VDD VSS sg13g2_xor2_1" in text
    assert "XFLOP Q CLK x RESET_B VDD VSS sg13g2_dfrbpq_1" in text


# TABLE
def test_rows_are_labelled_and_keyed():
    goal, pins = compare_xdff.GOAL, compare_xdff.PINS
    assert compare_slice.described("B fall setup + CLK to Q", goal, pins) == (
        "plan:goal:ebp_xdfrbpq_1.setup_b_fall", "Setup + CLK to Q, B falling", "ns")
    assert compare_slice.described("A rise hold", goal, pins) == (
        "plan:goal:ebp_xdfrbpq_1.hold_a_rise", "Hold, A rising", "ns")
    with pytest.raises(compare_slice.CompareError, match="no label for the target row 'D0 rise hold'"):
        compare_slice.described("D0 rise hold", goal, pins)


def test_every_target_row_is_labelled_once():
    lines = compare_xdff.table(clock(), requirements(0.2, -0.08), KIT, {"ours": 0.05, "pair": 0.08},
                               {"ours": 0.0114, "pair": 0.0192}, {"ours": 300.0, "pair": 700.0},
                               {"ours": 58.0608, "pair": 63.504}, 50.8032)
    keys = [line.key for line in lines if line.bound is not None]
    assert len(keys) == len(set(keys)) == 14
    assert len({line.label for line in lines}) == len(lines) == 17


def test_table_takes_each_column_from_its_own_side():
    lines = table()
    rise = lines["CLK to Q, Q rising"]
    assert (rise.ours, rise.pair) == (0.26, 0.245)
    assert rise.bound == pytest.approx(1.1 * 0.245) and rise.met
    setup = lines["Setup + CLK to Q, A rising"]
    # Both sides are worst with B = 0, where Q rises. The pair's path is then the XOR's 0.2 ns, the kit's
    # setup on D rising and its CLK to Q rising.
    assert setup.ours == pytest.approx(0.2 + 0.26)
    assert setup.pair == pytest.approx(0.2 + 0.12 + 0.245)
    hold = lines["Hold, B falling"]
    assert (hold.ours, hold.pair) == (-0.08, -0.033)
    assert hold.bound == pytest.approx(-0.013)
    assert lines["Recovery, RESET_B rising"].bound is None
    assert (lines["Recovery, RESET_B rising"].ours, lines["Recovery, RESET_B rising"].pair) == (0.05, 0.08)
    area = lines["Area"]
    assert (area.key, area.bound, area.met) == ("ebpcell:goals:ebp_xdfrbpq_1.width_um", 50.8032, False)
    assert lines["Leakage"].bound is None


@pytest.mark.parametrize("ours, kit, worst", [
    ((0.238, 0.244), (0.295, 0.287), (0.244, 0.295, "CLK low")),
    ((0.244, 0.238), (0.287, 0.295), (0.244, 0.295, "CLK high"))])
def test_clear_is_the_slower_phase_in_both_orders(ours, kit, worst):
    line = table(clock=clock(clear=ours, kit_clear=kit))["RESET_B to Q, Q falling"]
    assert (line.ours, line.pair, line.worst) == worst
    assert line.bound is None


def test_clk_to_q_just_past_its_bound_is_missed():
    assert table(clock=clock(clk_q=(0.26, 0.229 * 1.1 * 0.9999)))["CLK to Q, Q falling"].met
    assert not table(clock=clock(clk_q=(0.26, 0.229 * 1.1 * 1.0001)))["CLK to Q, Q falling"].met


def test_area_goal_is_the_width_goal_times_the_height():
    assert compare_slice.area_goal(cell="ebp_xdfrbpq_1") == pytest.approx(6.72 * 7.56)


def test_area_adds_the_kit_pair():
    found = compare_xdff.areas(ROOT / "lef")
    assert found["ours"] == pytest.approx(7.68 * 7.56)
    assert found["pair"] == pytest.approx(63.504)


# PENDING
def test_pending_must_list_every_missed_target_and_no_met_one():
    lines = list(table().values())
    missed = {line.key for line in lines if not line.met}
    assert missed == {"ebpcell:goals:ebp_xdfrbpq_1.width_um"}
    assert compare_slice.pending_faults(lines, missed) == []
    faults = compare_slice.pending_faults(lines, {"plan:goal:ebp_xdfrbpq_1.clk_to_q_rise"})
    assert faults == ["ebpcell:goals:ebp_xdfrbpq_1.width_um: 58.06 µm² over 50.8, and no row in signoff/pending",
                      "plan:goal:ebp_xdfrbpq_1.clk_to_q_rise: met at 0.26 ns, but its row stands in signoff/pending"]


# COMMAND LINE
@pytest.fixture
def files(tmp_path):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    for cell in compare_xdff.NETLISTS:
        (netlists / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    document = tmp_path / "comparison.rst"
    document.write_text(f"Comparison\n==========\n\n{compare_xdff.BEGIN}\n{compare_xdff.END}\n")
    return tmp_path


def arguments(folder):
    return ["--out", str(folder / "comparison.rst"), "--run", str(folder / "run"), "--netlists",
            str(folder / "extracted"), "--workers", "1"]


def test_missing_netlist_fails_before_any_run(files, capsys):
    (files / "extracted/sg13g2_xor2_1.spice").unlink()
    assert compare_xdff.main(arguments(files)) == 1
    error = capsys.readouterr().err
    assert f"no extracted netlist {files / 'extracted/sg13g2_xor2_1.spice'}" in error
    assert not (files / "run").exists()


def test_document_without_markers_fails_before_any_run(files, capsys):
    (files / "comparison.rst").write_text(f"{compare_slice.BEGIN}\n{compare_slice.END}\n")
    assert compare_xdff.main(arguments(files)) == 1
    assert "needs one '.. BEGIN char.compare_xdff' line" in capsys.readouterr().err
    assert not (files / "run").exists()


def test_fill_replaces_only_its_own_block(tmp_path):
    document = tmp_path / "comparison.rst"
    document.write_text(f"{compare_slice.BEGIN}\nkept\n{compare_slice.END}\n\n{compare_xdff.BEGIN}\nold\n"
                        f"{compare_xdff.END}\nAfter.\n")
    text = compare_xdff.fill(document, f"{compare_xdff.BEGIN}\nnew\n{compare_xdff.END}")
    assert text == (f"{compare_slice.BEGIN}\nkept\n{compare_slice.END}\n\n{compare_xdff.BEGIN}\nnew\n"
                    f"{compare_xdff.END}\nAfter.\n")
