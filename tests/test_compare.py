import copy
import json
import shutil
from pathlib import Path

import pytest

from char import compare, decks, plan
from char.characterise import CharacteriseError
from ebpcell import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/compare"
XOR = {"cell": "ebp_xor2_1", "kit_cell": "sg13g2_xor2_1", "inputs": ["A", "B"], "supplies": ["VDD", "VSS"],
       "outputs": {"X": "A ^ B"}}
CORNER = spice.Corner("tt", 1.2, 25)
CELLS = ("ebp_xor2_1", "sg13g2_xor2_1", "ebp_mux2_1", "sg13g2_mux2_1")
PORTS = {"ebp_xor2_1": "X A B VDD VSS", "sg13g2_xor2_1": "X A B VDD VSS",
         "ebp_mux2_1": "X A0 A1 S VDD VSS", "sg13g2_mux2_1": "X A0 A1 S VDD VSS"}


def pair():
    return [json.loads((CASES / f"{side}.json").read_text()) for side in ("ours", "kit")]


def reverse(result):
    """The same result with every list and every mapping in the opposite order."""
    turned = copy.deepcopy(result)
    turned["arcs"].reverse()
    turned["leakage"].reverse()
    turned["capacitance"] = {pin: {edge: dict(reversed(states.items())) for edge, states in reversed(edges.items())}
                             for pin, edges in reversed(turned["capacitance"].items())}
    return turned


ORDERS = [pytest.param(lambda result: result, id="as_given"), pytest.param(reverse, id="reversed")]


# WORST, LARGEST AND MEAN
@pytest.mark.parametrize("order", ORDERS)
def test_delay_is_the_worst_over_pins_and_states(order):
    ours, kit = (compare.summary(order(result), XOR["inputs"]) for result in pair())
    assert ours["delay_rise"] == pytest.approx(0.224)
    assert ours["delay_fall"] == pytest.approx(0.210)
    assert kit["delay_rise"] == pytest.approx(0.233)
    assert kit["delay_fall"] == pytest.approx(0.168)


@pytest.mark.parametrize("order", ORDERS)
def test_capacitance_is_the_largest_state_mean_over_edges(order):
    ours, _ = (compare.summary(order(result), XOR["inputs"]) for result in pair())
    # A rise !B holds the largest single slew, but A fall B the largest mean.
    assert ours["capacitance_A"] == pytest.approx(0.0069)
    assert ours["capacitance_B"] == pytest.approx(0.0051)


def test_leakage_is_the_mean_over_input_states():
    ours, kit = (compare.summary(result, XOR["inputs"]) for result in pair())
    assert ours["leakage"] == pytest.approx(110.0)
    assert kit["leakage"] == pytest.approx(167.0)


def test_energy_is_the_mean_over_sensitising_states_of_each_pin():
    ours, _ = (compare.summary(result, XOR["inputs"]) for result in pair())
    assert ours["energy_A"] == pytest.approx(0.017)
    assert ours["energy_B"] == pytest.approx(0.016)


def test_rows_give_ours_over_the_kit():
    ours, kit = (compare.summary(result, XOR["inputs"]) for result in pair())
    rows = {label: (mine, theirs, ratio) for label, _, mine, theirs, ratio in compare.rows(XOR, ours, kit)}
    assert rows["Area"][2] == pytest.approx(1.0)
    assert rows["Delay, X rising"][2] == pytest.approx(0.224 / 0.233)
    assert rows["Leakage"] == pytest.approx((110.0, 167.0, 110.0 / 167.0))
    assert list(rows)[3:5] == ["Input capacitance, A", "Input capacitance, B"]


# GARBLED RESULTS
def test_zero_kit_figure_fails():
    ours, kit = (compare.summary(result, XOR["inputs"]) for result in pair())
    kit["leakage"] = 0.0
    with pytest.raises(compare.CompareError, match="sg13g2_xor2_1: leakage is 0 pW"):
        compare.rows(XOR, ours, kit)


def test_pin_without_capacitance_fails():
    ours, _ = pair()
    del ours["capacitance"]["B"]
    with pytest.raises(compare.CompareError, match="ebp_xor2_1: no capacitance of B"):
        compare.summary(ours, XOR["inputs"])


def test_arc_without_a_delay_fails():
    ours, _ = pair()
    del ours["arcs"][2]["fall"]
    with pytest.raises(compare.CompareError, match="no fall delay of B when !A"):
        compare.summary(ours, XOR["inputs"])


def test_cell_without_leakage_fails():
    ours, _ = pair()
    ours["leakage"] = []
    with pytest.raises(compare.CompareError, match="ebp_xor2_1: no leakage state"):
        compare.summary(ours, XOR["inputs"])


# READING RUNS
def runs(unsettled=None, settled_at=0.5):
    """Finished runs of ebp_xor2_1 at the reported load, each figure made up to give round answers.

    Every X edge takes 1 fC from VDD beyond the load's share and every delay is 0.1 ns per slew index.
    """
    vdd = CORNER.vdd
    load = plan.LOADS[compare.LOAD_INDEX]
    done = []
    for arc in plan.arcs(XOR):
        edge_list = decks.edges(load)
        figures = {}
        level = plan.evaluate("A ^ B", dict(arc.state.levels, **{arc.pin: 0}))
        for edge in edge_list:
            after = plan.evaluate("A ^ B", dict(arc.state.levels, **{arc.pin: int(edge.input_rises)}))
            rises = arc.output_rises(edge.input_rises)
            load_charge = load * 1e-12 * vdd if rises else 0.0
            charge = 3e-15 * vdd if edge.input_rises else -3e-15 * vdd
            figures.update({f"qvdd_{edge.name}": -(load_charge + 1e-15), f"qin_{edge.name}": -charge,
                            f"vstart_{edge.name}": level * vdd, f"vout_{edge.name}": after * vdd,
                            f"delay_{edge.name}": (edge.index + 1) * 1e-10 + (0.0 if rises else 2e-11)})
            level = after
        if unsettled == arc.name:
            figures[f"vout_{edge_list[-1].name}"] = settled_at * vdd
        job = spice.Job(Path(f"ebp_xor2_1_X_{arc.name}_c1.sp"), CORNER, (), ())
        done.append((("arc", arc, compare.LOAD_INDEX, tuple(edge_list)), spice.Result(job, figures, 0.0, Path())))
    states = plan.input_states(XOR)
    figures = {}
    for number in range(len(states)):
        figures.update({f"leak_{number}": (number + 1) * 1e-10, f"ivdd_{number}": 0.0})
    job = spice.Job(Path("ebp_xor2_1_leakage.sp"), CORNER, (), ())
    done.append((("leakage", tuple(states)), spice.Result(job, figures, 0.0, Path())))
    return done


def test_gather_reads_the_reported_slew():
    result = compare.gather(XOR, "ebp_xor2_1", CORNER, runs())
    result["area"] = 14.5152
    figures = compare.summary(result, XOR["inputs"])
    assert figures["delay_rise"] == pytest.approx(0.2)
    assert figures["delay_fall"] == pytest.approx(0.22)
    assert figures["energy_A"] == pytest.approx(2 * 1.2e-3)
    assert figures["capacitance_A"] == pytest.approx(0.003)
    assert figures["leakage"] == pytest.approx(250.0)


def test_unsettled_output_fails():
    with pytest.raises(CharacteriseError, match=r"deck ebp_xor2_1_X_A_B0_c1\.sp: X at 0\.6 V"):
        compare.gather(XOR, "ebp_xor2_1", CORNER, runs(unsettled="A_B0"))


def test_output_just_past_the_settling_share_fails():
    share = decks.SETTLED_SHARE
    compare.gather(XOR, "ebp_xor2_1", CORNER, runs(unsettled="A_B0", settled_at=share * 0.95))
    with pytest.raises(CharacteriseError, match="at the end of edge f6"):
        compare.gather(XOR, "ebp_xor2_1", CORNER, runs(unsettled="A_B0", settled_at=share * 1.05))


def test_jobs_keep_the_reported_load_the_passive_arcs_and_leakage(tmp_path):
    netlist = tmp_path / "ebp_mux2_1.spice"
    netlist.write_text(f".subckt ebp_mux2_1 {PORTS['ebp_mux2_1']}\n.ends\n")
    definition = {"inputs": ["A0", "A1", "S"], "outputs": {"X": "(S & A1) | (!S & A0)"}}
    kept = compare.chosen(compare.characterise.jobs(definition, "ebp_mux2_1", netlist, CORNER, tmp_path / "decks"))
    arcs = [key for key, _ in kept if key[0] == "arc"]
    assert sorted((key[1].sense is None, key[2]) for key in arcs) == [(False, 1)] * 6 + [(True, 0)] * 6
    assert sum(key[0] == "leakage" for key, _ in kept) == 1


def test_only_our_side_reads_the_inner_nets(tmp_path):
    from ebpcell.celldef import load
    pair = {"ours": "ebp_xor2_1", "kit": "sg13g2_xor2_1", "definition": load(ROOT / "cells/ebp_xor2_1/cell.toml")}
    for cell, reads in (("ebp_xor2_1", True), ("sg13g2_xor2_1", False)):
        netlist = tmp_path / f"{cell}.spice"
        netlist.write_text(f".subckt {cell} {PORTS[cell]}\n.ends\n")
        found = compare.characterise.jobs(compare.side_definition(pair, cell), cell, netlist, CORNER, tmp_path / cell)
        texts = [Path(job.deck).read_text() for key, job in found if key[0] == "arc"]
        assert all(("v(xdut.xn)" in text) is reads for text in texts)


# DOCUMENT
def test_fill_replaces_only_the_marked_text(tmp_path):
    document = tmp_path / "comparison.rst"
    document.write_text(f"Title\n=====\n\nBefore.\n\n{compare.BEGIN}\nold table\n{compare.END}\n\nAfter.\n")
    text = compare.fill(document, f"{compare.BEGIN}\nnew table\n{compare.END}")
    assert text == f"Title\n=====\n\nBefore.\n\n{compare.BEGIN}\nnew table\n{compare.END}\n\nAfter.\n"


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "comparison.rst"
    document.write_text(f"Title\n=====\n\n{compare.END}\n{compare.BEGIN}\n")
    with pytest.raises(compare.CompareError, match=r"comparison\.rst needs one"):
        compare.fill(document, "")


def test_missing_document_fails(tmp_path):
    with pytest.raises(compare.CompareError, match=r"no document .*comparison\.rst"):
        compare.fill(tmp_path / "comparison.rst", "")


# COMMAND LINE
@pytest.fixture
def bench(tmp_path, monkeypatch, ngspice_prints):
    """Netlists of all four cells, a kit with one LEF macro, a document and an ngspice that fails a measure."""
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    for cell in CELLS:
        (netlists / f"{cell}.spice").write_text(f".subckt {cell} {PORTS[cell]}\n.ends\n")
    kit = tmp_path / "pdk" / spice.KIT
    (kit / "libs.ref/sg13g2_stdcell/lef").mkdir(parents=True)
    shutil.copy(CASES / "kit.lef", kit / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
    (kit / "libs.tech/ngspice").mkdir(parents=True)
    (kit / "libs.tech/ngspice/.spiceinit").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    ngspice_prints(ROOT / "tests/cases/spice/failed.out")
    document = tmp_path / "comparison.rst"
    document.write_text(f"Comparison\n==========\n\n{compare.BEGIN}\n{compare.END}\n")
    return tmp_path


def arguments(bench, *more, cells=("ebp_xor2_1",)):
    return ["--out", str(bench / "comparison.rst"), "--run", str(bench / "run"), "--netlists",
            str(bench / "extracted"), "--cells", *cells, "--workers", "1", *more]


def test_missing_kit_netlist_fails(bench, capsys):
    (bench / "extracted/sg13g2_mux2_1.spice").unlink()
    assert compare.main(arguments(bench, cells=("ebp_xor2_1", "ebp_mux2_1"))) == 1
    assert f"no extracted netlist {bench / 'extracted/sg13g2_mux2_1.spice'}" in capsys.readouterr().err
    assert not (bench / "run").exists()


def test_missing_netlist_names_the_file(bench, capsys):
    (bench / "extracted/ebp_xor2_1.spice").unlink()
    assert compare.main(arguments(bench)) == 1
    assert f"{bench / 'extracted/ebp_xor2_1.spice'}" in capsys.readouterr().err


def test_missing_lef_names_the_file(bench, capsys):
    assert compare.main(arguments(bench, "--lef", str(bench / "nolef"))) == 1
    assert f"no LEF {bench / 'nolef/ebp_xor2_1.lef'}" in capsys.readouterr().err


def test_a_cell_of_several_kit_cells_is_refused(bench, capsys):
    assert compare.main(arguments(bench, cells=("ebp_ser2_1",))) == 1
    assert "ebp_ser2_1: the comparison takes one kit cell, not sg13g2_mux2_1 + sg13g2_dfrbpq_1" \
        in capsys.readouterr().err
    assert not (bench / "run").exists()


def test_kit_lef_without_the_macro_fails(bench, capsys):
    assert compare.main(arguments(bench, cells=("ebp_mux2_1",))) == 1
    assert "sg13g2_stdcell.lef has no MACRO sg13g2_mux2_1" in capsys.readouterr().err


def test_failed_measure_fails_and_leaves_the_document(bench, capsys):
    before = (bench / "comparison.rst").read_text()
    assert compare.main(arguments(bench)) == 1
    error = capsys.readouterr().err
    assert "deck ebp_xor2_1_" in error and "failed!" in error
    assert (bench / "comparison.rst").read_text() == before
