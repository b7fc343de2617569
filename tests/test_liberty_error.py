import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from char import reader
from ebpcell import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/liberty_error"
SCRIPT = ROOT / "benches/liberty_error.py"
REMOVAL = ("removal_1_1", "removal_1_0", "removal_0_1", "removal_0_0")

module_spec = importlib.util.spec_from_file_location("liberty_error", SCRIPT)
liberty_error = importlib.util.module_from_spec(module_spec)
module_spec.loader.exec_module(liberty_error)


def log(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def removal_log(**changes):
    values = dict.fromkeys(REMOVAL, 0.5)
    values.update(changes)
    return log(values)


def case_liberty():
    return reader.read(CASES / "removal.lib")


def run_post(tmp_path, text, corner="slow_1p08V_125C", arguments=("xdff_removal",)):
    (tmp_path / "run.log").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER=corner)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=env, capture_output=True, text=True)


# ALLOWANCE
@pytest.mark.parametrize("table, expected", [(1.051, 1.02), (0.949, 1.02), (1.049, 0.98), (0.951, 0.98)])
def test_share_of_the_simulated_value_just_either_side(table, expected):
    assert liberty_error.error(table, 1.0) == pytest.approx(expected)


@pytest.mark.parametrize("table, expected", [(0.0221, 1.05), (0.0179, 1.05), (0.0219, 0.95), (0.0181, 0.95)])
def test_two_picoseconds_where_the_share_is_smaller(table, expected):
    assert liberty_error.error(table, 0.020) == pytest.approx(expected)


def test_negative_requirement_takes_its_size():
    assert liberty_error.error(-0.0602, -0.0571) == pytest.approx(0.0031 / (0.05 * 0.0571))


# PICKS
@pytest.mark.parametrize("first, second", [(0.82, 0.73), (0.73, 0.82)])
def test_largest_member_is_compared_in_either_order(first, second):
    found = liberty_error.errors("xdff_removal", removal_log(removal_1_1=first, removal_0_0=second), case_liberty())
    table, simulated, ratio = found["removal"]
    assert (table, simulated) == (0.5, 0.82)
    assert ratio == pytest.approx(0.32 / 0.041)


@pytest.mark.parametrize("first, second", [(0.6, 0.5), (0.5, 0.6)])
def test_largest_error_over_entries_in_either_order(tmp_path, monkeypatch, first, second):
    removal = liberty_error.ENTRIES["xdff_removal"]["removal"]
    recovery = liberty_error.Entry(("recovery",), "ebp_xdfrbpq_1", "RESET_B", "CLK", "recovery_rising", "rise_constraint",
                                   2.5074, 0.0186)
    monkeypatch.setitem(liberty_error.ENTRIES, "case", {"removal": removal, "recovery": recovery})
    found = liberty_error.errors("case", removal_log(removal_1_1=first) + log({"recovery": -0.7 + second - 0.5}),
                                 case_liberty())
    assert found["removal"][2] == pytest.approx(abs(first - 0.5) / max(0.05 * first, 0.002))
    assert found["recovery"][2] == pytest.approx(abs(second - 0.5) / 0.05 / abs(-0.7 + second - 0.5))


def test_entry_is_read_at_its_grid_point():
    removal = liberty_error.ENTRIES["xdff_removal"]["removal"]
    assert liberty_error.table_value(case_liberty(), removal) == 0.5


# BAD INPUT
def test_missing_figure_fails():
    text = "".join(line + "\n" for line in removal_log().splitlines() if not line.startswith("removal_0_1"))
    with pytest.raises(spice.SpiceError, match="no figure removal_0_1"):
        liberty_error.errors("xdff_removal", text, case_liberty())


def test_garbled_figure_fails():
    with pytest.raises(spice.SpiceError, match="cannot read"):
        liberty_error.errors("xdff_removal", removal_log(removal_1_0="0.5x"), case_liberty())


def test_point_off_the_grid_fails(monkeypatch):
    removal = liberty_error.ENTRIES["xdff_removal"]["removal"]
    moved = liberty_error.Entry(removal.figures, removal.cell, removal.pin, removal.related, removal.timing_type,
                                removal.table, 2.5, removal.second)
    monkeypatch.setitem(liberty_error.ENTRIES, "xdff_removal", {"removal": moved})
    with pytest.raises(liberty_error.LibertyError, match="not a point of index_1"):
        liberty_error.errors("xdff_removal", removal_log(), case_liberty())


def test_liberty_without_the_arc_fails():
    text = (CASES / "removal.lib").read_text().replace("removal_rising", "hold_rising")
    with pytest.raises(liberty_error.LibertyError, match="0 removal_rising arcs"):
        liberty_error.errors("xdff_removal", removal_log(), reader.parse(text))


def test_unknown_bench_fails():
    with pytest.raises(liberty_error.LibertyError, match="no entries for bench nobench"):
        liberty_error.errors("nobench", removal_log(), case_liberty())


def test_corner_without_liberty_fails():
    with pytest.raises(liberty_error.LibertyError, match="lists 0 Liberty files"):
        liberty_error.liberty_path("sf_1p08V_25C")


def test_unknown_corner_fails():
    with pytest.raises(liberty_error.LibertyError, match="corner nokit_tt is not"):
        liberty_error.liberty_path("nokit_tt")


# POST SCRIPT
def test_post_script_prints_the_row_figure(tmp_path):
    run = run_post(tmp_path, removal_log())
    assert run.returncode == 0, run.stderr
    figures = spice.figures(run.stdout, ["table_removal", "simulated_removal", "error_removal", "error"], "post")
    assert figures["simulated_removal"] == 0.5
    assert figures["error"] == figures["error_removal"]


@pytest.mark.parametrize("text, corner, arguments, message", [
    ("", "slow_1p08V_125C", ("xdff_removal",), "no figure"),
    (None, "slow_1p08V_125C", ("xdff_removal",), "run.log"),
    ("removal_1_1 = 0.5\n", "fs_1p08V_25C", ("xdff_removal",), "lists 0 Liberty files"),
    ("removal_1_1 = 0.5\n", "slow_1p08V_125C", (), "give the bench"),
])
def test_post_script_fails_on_bad_input(tmp_path, text, corner, arguments, message):
    if text is None:
        env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER=corner)
        run = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=env, capture_output=True,
                             text=True)
    else:
        run = run_post(tmp_path, text, corner, arguments)
    assert run.returncode == 1
    assert message in run.stderr
    assert "error =" not in run.stdout


# BENCHES AND THEIR ENTRIES
def printed_names(bench):
    text = (ROOT / f"benches/{bench}.sp").read_text()
    cases = re.search(r"^foreach case (.+)$", text, re.M)
    if cases:
        return {f"hold_{name}" for name in cases.group(1).split()}
    starts = re.search(r"^foreach pulse (.+)$", text, re.M)
    if starts:
        states = re.search(r"^\s*foreach a (.+)$", text, re.M).group(1).split()
        return {f"removal_{pulse}_{a}" for pulse in starts.group(1).split() for a in states}
    return {name for line in re.findall(r"^\s*print (.+)$", text, re.M) for name in line.split()}


@pytest.mark.parametrize("bench", ["xdff_removal", "ser_hold", "ser_clock_load", "xor_settled"])
def test_each_entry_reads_figures_that_its_deck_prints(bench):
    names = {name for entry in liberty_error.ENTRIES[bench].values() for name in entry.figures}
    assert names == printed_names(bench)
