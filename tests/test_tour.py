import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/tour"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
# Width of the tour's die in um, about whose middle the mirrored cases turn
DIE = 96.96


def module(name):
    spec = importlib.util.spec_from_file_location(f"tour_{name}", ROOT / "blocks/tour" / f"{name}.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


generate = module("generate")
placement = module("placement")
ROW_HEIGHT = 3.78
SIZES = {"ebp_xor2_1": (3.84, 3.78), "ebp_mux2_1": (4.32, 3.78), "ebp_ser2_1": (6.72, 7.56),
         "sg13g2_dfrbpq_1": (12.96, 3.78), "sg13g2_buf_1": (1.92, 3.78), "sg13g2_inv_1": (1.44, 3.78),
         "sg13g2_fill_1": (0.48, 3.78)}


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


def definitions_in(root, cells, sites):
    (root / "lef").mkdir(exist_ok=True)
    for cell, site in zip(cells, sites):
        folder = root / "cells" / cell
        folder.mkdir(parents=True)
        if (ROOT / "cells" / cell / "cell.toml").is_file():
            shutil.copy(ROOT / "cells" / cell / "cell.toml", folder / "cell.toml")
        site_line = f"  SITE {site} ;\n" if site else ""
        (root / "lef" / f"{cell}.lef").write_text(f"MACRO {cell}\n  CLASS CORE ;\n{site_line}END {cell}\n")


def test_generator_places_a_slice_on_a_site_that_the_floorplan_makes(tmp_path):
    definitions_in(tmp_path, ["ebp_ser2_1", "ebp_xor2_1"], ["ebp_dh", "CoreSite"])
    found = generate.row_definitions(["ebp_ser2_1", "ebp_xor2_1"], ["lef/{cell}.lef"], {"CoreSite", "ebp_dh"},
                                     root=tmp_path)
    assert [cell for cell, _ in found] == ["ebp_ser2_1", "ebp_xor2_1"]
    text = generate.netlist(found)
    assert "  ebp_ser2_1 ebp_ser2_1_0 (.D0(q[2]), .D1(q[1]), .S(q[0]), .CLK(clk), .Q(d[3]));" in text
    assert "  sg13g2_dfrbpq_1 flop_3 (.CLK(clk), .RESET_B(rst_n), .D(d[3]), .Q(q[3]));" in text
    assert "  ebp_xor2_1 ebp_xor2_1_0 (.A(q[6]), .B(q[5]), .X(d[7]));" in text


def test_generator_refuses_a_cell_on_a_site_that_the_floorplan_lacks(tmp_path):
    definitions_in(tmp_path, ["ebp_ser2_1", "ebp_xor2_1"], ["ebp_dh", "CoreSite"])
    with pytest.raises(generate.TourError, match="ebp_ser2_1 stands on site ebp_dh.*rows of CoreSite only"):
        generate.row_definitions(["ebp_xor2_1", "ebp_ser2_1"], ["lef/{cell}.lef"], {"CoreSite"}, root=tmp_path)


def test_generator_refuses_a_macro_without_a_site(tmp_path):
    definitions_in(tmp_path, ["ebp_xor2_1"], [None])
    with pytest.raises(generate.TourError, match="MACRO ebp_xor2_1 .* names 0 sites, not one"):
        generate.row_definitions(["ebp_xor2_1"], ["lef/{cell}.lef"], {"CoreSite"}, root=tmp_path)


def flop_case(root, inputs, flop):
    """A double-height sequential cell ebp_case_1 with the given inputs and [ff] lines."""
    definitions_in(root, ["ebp_case_1"], ["ebp_dh"])
    (root / "cells/ebp_case_1/cell.toml").write_text(
        'cell = "ebp_case_1"\nkit_cell = ["sg13g2_mux2_1", "sg13g2_dfrbpq_1"]\n'
        f'inputs = {inputs}\nsupplies = ["VDD", "VSS"]\n\n[outputs]\nQ = "IQ"\n\n[ff]\n{flop}')
    return ["ebp_case_1"], ["lef/{cell}.lef"], {"CoreSite", "ebp_dh"}


def test_generator_drives_an_active_low_clear_from_rst_n(tmp_path):
    case = flop_case(tmp_path, '["D", "CLK", "RESET_B"]', 'next_state = "D"\nclocked_on = "CLK"\nclear = "!RESET_B"\n')
    text = generate.netlist(generate.row_definitions(*case, root=tmp_path))
    assert "  ebp_case_1 ebp_case_1_0 (.D(q[0]), .CLK(clk), .RESET_B(rst_n), .Q(d[1]));" in text


def test_generator_refuses_an_active_high_clear(tmp_path):
    case = flop_case(tmp_path, '["D", "CLK", "RESET"]', 'next_state = "D"\nclocked_on = "CLK"\nclear = "RESET"\n')
    with pytest.raises(generate.TourError, match="ebp_case_1 clears on RESET high"):
        generate.row_definitions(*case, root=tmp_path)


def test_generator_refuses_a_cell_without_a_data_input(tmp_path):
    case = flop_case(tmp_path, '["CLK"]', 'next_state = "!CLK"\nclocked_on = "CLK"\n')
    with pytest.raises(generate.TourError, match="ebp_case_1 has no data input"):
        generate.row_definitions(*case, root=tmp_path)


def test_floorplan_sites_are_the_kit_site_and_the_tour_additional_sites(tmp_path):
    assert generate.floorplan_sites(ROOT / "blocks/tour/config.mk") == {"CoreSite", "ebp_dh"}
    (tmp_path / "config.mk").write_text("export DIE_AREA = 0 0 10 10\n")
    assert generate.floorplan_sites(tmp_path / "config.mk") == {"CoreSite"}
    with pytest.raises(generate.TourError, match="cannot read"):
        generate.floorplan_sites(tmp_path / "missing.mk")


def test_block_holds_every_row_cell_between_flops(tmp_path):
    target = tmp_path / "tour.v"
    assert generate.main(["--out", str(target)]) == 0
    text = target.read_text()
    cells, _ = generate.row_cells(ROOT / "signoff/ebpcell.toml")
    assert "ebp_xdfrbpq_1" in cells
    for cell in cells:
        assert text.count(f"  {cell} {cell}_") == generate.COPIES
    assert text.count(f"  {generate.FLOP} flop_") == 3 + len(cells) * generate.COPIES
    assert text.count(".RESET_B(rst_n)") == text.count(f"  {generate.FLOP} flop_") + generate.COPIES
    assert ".Q(dout)" in text and ".D(din)" in text
    slices = re.findall(r"^  ebp_ser2_1 ebp_ser2_1_\d \(.*\.CLK\(clk\), \.Q\(d\[(\d+)\]\)\);$", text, re.M)
    assert len(slices) == generate.COPIES
    for number in slices:
        assert f".D(d[{number}])" in text


def test_block_refuses_a_cell_that_the_floorplan_cannot_place(tmp_path, capsys):
    floorplan = tmp_path / "config.mk"
    floorplan.write_text("export DIE_AREA = 0 0 96.96 98.28\n")
    assert generate.main(["--floorplan", str(floorplan), "--out", str(tmp_path / "tour.v")]) == 1
    assert "ebp_ser2_1 stands on site ebp_dh" in capsys.readouterr().err
    assert not (tmp_path / "tour.v").exists()


# PLACEMENT
def judged(text, cells=("ebp_xor2_1",)):
    components, units = placement.def_components(text)
    return placement.judge(components, units, SIZES, list(cells), placement.def_rows(text), ROW_HEIGHT)


def mirrored(text):
    """The DEF with every component mirrored about the middle of the tour's die, orientations kept."""
    def mirror(match):
        width = round(SIZES[match.group(2)][0] * 1000)
        return f"{match.group(1)}( {round(DIE * 1000) - int(match.group(3)) - width} {match.group(4)} )"
    return re.sub(r"(- \S+ (\S+) .*?PLACED )\( (\d+) (\d+) \)", mirror, text)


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


def test_master_without_size_fails():
    text = (CASES / "placed.def").read_text().replace("sg13g2_buf_1", "sg13g2_buf_8")
    with pytest.raises(placement.PlacementError, match="no LEF size for sg13g2_buf_8"):
        judged(text)


def test_missing_def_fails(tmp_path):
    assert placement.main([str(tmp_path / "none.def"), "--report", str(tmp_path / "report.txt")]) == 1


# DOUBLE-HEIGHT PLACEMENT
# In slices.def the flipped slice meets the buffer with its drawn upper row and the filler with its
# lower row.
SLICE_LINE = ("ebp_ser2_1: 2 placed, orientations FS N, lower row beside sg13g2_inv_1, "
              "upper row beside sg13g2_buf_1 sg13g2_inv_1")


def test_slice_is_judged_with_the_row_cells(tmp_path):
    report = tmp_path / "report.txt"
    assert placement.main([str(CASES / "slices.def"), "--report", str(report)]) == 1
    text = report.read_text()
    assert SLICE_LINE in text
    assert "fault: ebp_xor2_1 is not placed" in text and "ebp_ser2_1 is not placed" not in text


@pytest.mark.parametrize("mirror", [False, True])
def test_slices_beside_kit_cells_in_both_rows_pass(mirror):
    text = (CASES / "slices.def").read_text()
    lines, faults = judged(mirrored(text) if mirror else text, ["ebp_ser2_1"])
    assert faults == []
    assert lines == [SLICE_LINE]


@pytest.mark.parametrize("mirror", [False, True])
def test_slice_slid_across_a_cell_in_its_upper_row_fails(mirror):
    # The U2 case as the abutment step left it when it took neighbours by their lower edge alone
    text = (CASES / "slices.def").read_text().replace("( 35040 18900 ) N", "( 30240 18900 ) N")
    text = text.replace("( 36480 18900 ) N", "( 31680 18900 ) N")
    faults = judged(mirrored(text) if mirror else text, ["ebp_ser2_1"])[1]
    assert faults == ["inverter_1 overlaps ebp_ser2_1_0 in the row at y 22.68 um"]


@pytest.mark.parametrize("mirror", [False, True])
def test_cell_in_the_upper_row_is_a_neighbour_of_the_slice(mirror):
    # The U2 case after the abutment step: the slice stops at the row 1 inverter, the row 0 one stays away
    text = (CASES / "slices.def").read_text().replace("( 35040 18900 ) N", "( 30240 18900 ) N")
    lines, faults = judged(mirrored(text) if mirror else text, ["ebp_ser2_1"])
    assert lines == [SLICE_LINE.replace("lower row beside sg13g2_inv_1", "lower row beside no kit logic cell")]
    assert faults == ["ebp_ser2_1 touches no kit logic cell in its lower row"]


def test_slice_one_site_from_its_upper_row_neighbours_fails():
    text = (CASES / "slices.def").read_text().replace("( 35040 22680 ) FS", "( 34560 22680 ) FS")
    text = text.replace("( 38400 26460 ) N", "( 37920 26460 ) N")
    assert judged(text, ["ebp_ser2_1"])[1] == ["ebp_ser2_1 touches no kit logic cell in its upper row"]


def test_slice_beside_a_filler_alone_in_its_lower_row_fails():
    # The row 0 inverter is the lower row's only kit neighbour, here one site away.
    text = (CASES / "slices.def").read_text().replace("( 35040 18900 ) N", "( 34560 18900 ) N")
    assert judged(text, ["ebp_ser2_1"])[1] == ["ebp_ser2_1 touches no kit logic cell in its lower row"]


def test_slice_one_row_up_stands_on_a_vdd_rail():
    text = (CASES / "slices.def").read_text().replace("( 40320 26460 ) FS", "( 40320 30240 ) FS")
    faults = judged(text, ["ebp_ser2_1"])[1]
    assert "ebp_ser2_1_1 (ebp_ser2_1) stands on a row whose lower rail is VDD" in faults


def test_slice_off_the_kit_rows_fails():
    text = "".join(line for line in (CASES / "slices.def").read_text().splitlines(True)
                   if not line.startswith("ROW ROW_0 "))
    assert judged(text, ["ebp_ser2_1"])[1] == ["ebp_ser2_1_0 (ebp_ser2_1) stands on no CoreSite row"]


@pytest.mark.parametrize("old, new, fault", [
    ("( 40320 26460 ) FS", "( 40320 26460 ) N", "no instance in orientation FS"),
    ("( 36480 18900 ) N", "( 36480 18900 ) FS", "no instance in orientation N"),
])
def test_slice_in_one_orientation_fails(old, new, fault):
    text = (CASES / "slices.def").read_text().replace(old, new)
    assert any(fault in line for line in judged(text, ["ebp_ser2_1"])[1])


def test_rows_that_disagree_fail():
    text = (CASES / "slices.def").read_text().replace("ROW_16 ebp_dh", "ROW_16 CoreSite").replace(
        "18240 18900 N DO 126 BY 1 STEP 480 0 ;\nROW ROW_17", "18240 18900 FS DO 126 BY 1 STEP 480 0 ;\nROW ROW_17")
    with pytest.raises(placement.PlacementError, match="rows of CoreSite at y 18900 differ"):
        judged(text, ["ebp_ser2_1"])


def test_cell_off_the_row_height_fails():
    components, units = placement.def_components((CASES / "slices.def").read_text())
    sizes = dict(SIZES, ebp_ser2_1=(6.72, 7.0))
    with pytest.raises(placement.PlacementError, match="ebp_ser2_1 is 7.0 um high"):
        placement.judge(components, units, sizes, ["ebp_ser2_1"], {}, ROW_HEIGHT)


def test_row_height_comes_from_the_kit_site():
    kit = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / placement.KIT_LEF).read_text()
    sizes, row_height = placement.lef_sizes([kit, (ROOT / "lef/ebp_ser2_1.lef").read_text()])
    assert row_height == 3.78 and sizes["ebp_ser2_1"] == (6.72, 7.56)
    with pytest.raises(placement.PlacementError, match="no LEF defines SITE CoreSite"):
        placement.lef_sizes([(ROOT / "lef/ebp_ser2_1.lef").read_text()])


# ABUTMENT STEP
# blocks/tour/abut.tcl runs in OpenROAD on the tour's floorplan, made by initialize_floorplan from
# config.mk, with a few cells placed by tests/cases/tour/abut_case.tcl.
WIDTH = {"sg13g2_inv_1": 1.44, "ebp_ser2_1": 6.72, "ebp_xor2_1": 3.84}


def floorplan():
    text = (ROOT / "blocks/tour/config.mk").read_text()
    values = {key: re.search(rf"^export {key} = (.*)$", text, re.M).group(1)
              for key in ("DIE_AREA", "CORE_AREA", "ADDITIONAL_SITES")}
    assert float(values["DIE_AREA"].split()[2]) == DIE
    return values


def abut(tmp_path, cells, mirror=False):
    """Places (name, master, x, y, orientation) and runs the abutment step; the placements after it."""
    def flip(x, master):
        return round(DIE - x - WIDTH[master], 2) if mirror else x

    verilog = tmp_path / "case.v"
    verilog.write_text("module tour ();\n" + "".join(f"  {master} {name} ();\n" for name, master, *_ in cells)
                       + "endmodule\n")
    platform = FLOW_HOME / "platforms/ihp-sg13g2/lef"
    lefs = [platform / "sg13g2_tech.lef", platform / "sg13g2_stdcell.lef", ROOT / "lef/ebpcell_sites.lef",
            ROOT / "lef/ebp_ser2_1.lef", ROOT / "lef/ebp_xor2_1.lef"]
    values = floorplan()
    environment = dict(os.environ, CASE_LEFS=" ".join(map(str, lefs)), CASE_VERILOG=str(verilog),
                       CASE_DIE_AREA=values["DIE_AREA"], CASE_CORE_AREA=values["CORE_AREA"],
                       CASE_SITES=values["ADDITIONAL_SITES"], CASE_ABUT=str(ROOT / "blocks/tour/abut.tcl"),
                       CASE_PLACES=" ".join(f"{name} {flip(x, master)} {y} {orientation}"
                                            for name, master, x, y, orientation in cells))
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(CASES / "abut_case.tcl")],
                         env=environment, cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    masters = {name: master for name, master, *_ in cells}
    placed = {}
    for name, x, y, orientation in re.findall(r"^placed (\S+) (\S+) (\S+) (\S+)$", run.stdout, re.M):
        placed[name] = (flip(float(x), masters[name]), float(y), orientation)
    assert sorted(placed) == sorted(masters)
    return placed


# The case of design review U2: rows 0 and 1 of the tour's core start at y = 18.9 and 22.68 um.
U2_CASE = [("row_0", "sg13g2_inv_1", 30.24, 18.9, "R0"),
           ("row_1", "sg13g2_inv_1", 35.04, 22.68, "MX"),
           ("slice", "ebp_ser2_1", 40.32, 18.9, "R0")]


@pytest.mark.parametrize("mirror", [False, True])
def test_abutment_stops_a_slice_at_the_cell_in_its_upper_row(tmp_path, mirror):
    placed = abut(tmp_path, U2_CASE, mirror)
    assert placed["slice"] == (36.48, 18.9, "R0")
    assert placed["row_1"] == (35.04, 22.68, "MX")
    # The row 0 inverter then slides up to the slice, so that it has a kit neighbour in both rows.
    assert placed["row_0"] == (35.04, 18.9, "R0")


@pytest.mark.parametrize("mirror", [False, True])
def test_abutment_leaves_a_kit_cell_that_touches_a_row_cell(tmp_path, mirror):
    cells = U2_CASE + [("xor", "ebp_xor2_1", 26.40, 18.9, "R0")]
    placed = abut(tmp_path, cells, mirror)
    assert placed["slice"] == (36.48, 18.9, "R0")
    assert placed["row_0"] == (30.24, 18.9, "R0")
    assert placed["xor"] == (26.40, 18.9, "R0")


@pytest.mark.parametrize("mirror", [False, True])
def test_abutment_slides_a_single_row_cell_by_its_own_row(tmp_path, mirror):
    # The inverter in row 1 is nearer, but it is not in the XOR's row.
    cells = [("row_0", "sg13g2_inv_1", 30.24, 18.9, "R0"),
             ("row_1", "sg13g2_inv_1", 35.04, 22.68, "MX"),
             ("xor", "ebp_xor2_1", 40.32, 18.9, "R0")]
    placed = abut(tmp_path, cells, mirror)
    assert placed["xor"] == (31.68, 18.9, "R0")
    assert placed["row_0"] == (30.24, 18.9, "R0") and placed["row_1"] == (35.04, 22.68, "MX")
