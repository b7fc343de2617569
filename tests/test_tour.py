import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/tour"


def module(name):
    spec = importlib.util.spec_from_file_location(f"tour_{name}", ROOT / "blocks/tour" / f"{name}.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


generate = module("generate")
placement = module("placement")
WIDTHS = {"ebp_xor2_1": 3.84, "ebp_mux2_1": 4.32, "sg13g2_dfrbpq_1": 12.96, "sg13g2_buf_1": 1.92,
          "sg13g2_fill_1": 0.48}


# GENERATOR
def test_generator_refuses_a_configuration_without_row_cells():
    with pytest.raises(generate.TourError, match="no row cell"):
        generate.row_cells(CASES / "no_cells.toml")


def test_generator_refuses_a_cell_that_no_lef_holds():
    cells, lefs = generate.row_cells(CASES / "unknown_cell.toml")
    assert generate.check_lef("ebp_xor2_1", lefs) == ROOT / "lef/ebp_xor2_1.lef"
    with pytest.raises(generate.TourError, match="MACRO ebp_nokit_1"):
        generate.check_lef("ebp_nokit_1", lefs)


def test_generator_refuses_a_missing_configuration():
    with pytest.raises(generate.TourError, match="cannot read"):
        generate.row_cells(CASES / "missing.toml")


def test_generator_leaves_out_a_sequential_cell(tmp_path):
    for cell in ("ebp_ser2_1", "ebp_xor2_1"):
        (tmp_path / "cells" / cell).mkdir(parents=True)
        shutil.copy(ROOT / "cells" / cell / "cell.toml", tmp_path / "cells" / cell / "cell.toml")
    (tmp_path / "lef").mkdir()
    for cell in ("ebp_ser2_1", "ebp_xor2_1"):
        (tmp_path / "lef" / f"{cell}.lef").write_text(f"MACRO {cell}\nEND {cell}\n")
    found, left_out = generate.row_definitions(["ebp_ser2_1", "ebp_xor2_1"], ["lef/{cell}.lef"], root=tmp_path)
    assert [cell for cell, _ in found] == ["ebp_xor2_1"]
    assert left_out == ["ebp_ser2_1"]
    with pytest.raises(generate.TourError, match="no combinational row cell"):
        generate.row_definitions(["ebp_ser2_1"], ["lef/{cell}.lef"], root=tmp_path)


def test_block_holds_every_row_cell_between_flops(tmp_path):
    target = tmp_path / "tour.v"
    assert generate.main(["--out", str(target)]) == 0
    text = target.read_text()
    for cell in ("ebp_xor2_1", "ebp_mux2_1"):
        assert text.count(f"  {cell} {cell}_") == generate.COPIES
    assert text.count(f"  {generate.FLOP} flop_") == 3 + 2 * generate.COPIES
    assert ".Q(dout)" in text and ".D(din)" in text


# PLACEMENT
def judged(text, cells=("ebp_xor2_1",)):
    components, units = placement.def_components(text)
    return placement.judge(components, units, WIDTHS, list(cells))


def test_both_orientations_beside_kit_cells_pass():
    lines, faults = judged((CASES / "placed.def").read_text())
    assert faults == []
    assert lines == ["ebp_xor2_1: 2 placed, orientations FS N, beside sg13g2_buf_1 sg13g2_dfrbpq_1"]


@pytest.mark.parametrize("old, new, fault", [
    ("( 0 3780 ) FS", "( 0 3780 ) N", "no instance in orientation FS"),
    ("( 12960 0 ) N", "( 12960 0 ) FS", "no instance in orientation N"),
])
def test_one_orientation_fails(old, new, fault):
    text = (CASES / "placed.def").read_text().replace(old, new)
    assert any(fault in line for line in judged(text)[1])


def test_fillers_alone_are_no_kit_neighbour():
    text = (CASES / "placed.def").read_text()
    text = text.replace("PLACED ( 0 0 ) N", "PLACED ( 0 7560 ) N").replace("( 3840 3780 ) FS", "( 4320 3780 ) FS")
    assert judged(text)[1] == ["ebp_xor2_1 touches no kit logic cell"]


def test_a_cell_one_site_away_is_no_neighbour():
    text = (CASES / "placed.def").read_text().replace("( 3840 3780 ) FS", "( 4320 3780 ) FS")
    lines, faults = judged(text)
    assert faults == [] and lines[0].endswith("beside sg13g2_dfrbpq_1")


def test_a_row_cell_left_out_fails():
    assert judged((CASES / "placed.def").read_text(), ("ebp_xor2_1", "ebp_mux2_1"))[1] == ["ebp_mux2_1 is not placed"]


def test_garbled_def_fails():
    with pytest.raises(placement.PlacementError, match="cannot read component"):
        judged((CASES / "garbled.def").read_text())


def test_def_whose_count_disagrees_fails():
    text = (CASES / "placed.def").read_text().replace("COMPONENTS 5 ;", "COMPONENTS 6 ;")
    with pytest.raises(placement.PlacementError, match="says 6"):
        judged(text)


def test_master_without_width_fails():
    text = (CASES / "placed.def").read_text().replace("sg13g2_buf_1", "sg13g2_buf_8")
    with pytest.raises(placement.PlacementError, match="no LEF width for sg13g2_buf_8"):
        judged(text)


def test_missing_def_fails(tmp_path):
    assert placement.main([str(tmp_path / "none.def"), "--report", str(tmp_path / "report.txt")]) == 1


def test_sequential_cell_is_named_and_not_judged(tmp_path):
    report = tmp_path / "report.txt"
    placement.main([str(CASES / "placed.def"), "--report", str(report)])
    text = report.read_text()
    assert "ebp_ser2_1: sequential, not in the block" in text
    assert "ebp_ser2_1 is not placed" not in text
