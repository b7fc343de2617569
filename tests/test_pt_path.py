import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ebpcell import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/pt_path"
SCRIPT = ROOT / "benches/pt_path_error.py"
TYPICAL = "typ_1p20V_25C"

module_spec = importlib.util.spec_from_file_location("pt_path_error", SCRIPT)
pt_path_error = importlib.util.module_from_spec(module_spec)
module_spec.loader.exec_module(pt_path_error)


def delays(value):
    return {f"d_{path}_{stage}": value for path in pt_path_error.PATHS for stage in pt_path_error.STAGES}


def run_post(tmp_path, case, corner=TYPICAL, environment=None):
    shutil.copy(CASES / case, tmp_path / "run.log")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER=corner)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env.update(environment or {})
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)


# ERROR
def test_error_of_a_slow_sta_is_its_excess_over_ngspice():
    assert pt_path_error.error_pct(0.210, 0.200) == pytest.approx(5.0)


def test_error_of_a_fast_sta_is_its_shortfall():
    assert pt_path_error.error_pct(0.190, 0.200) == pytest.approx(5.0)


def test_error_just_past_the_limit():
    assert pt_path_error.error_pct(0.2101, 0.200) == pytest.approx(5.05)


def test_non_positive_ngspice_delay_fails():
    with pytest.raises(pt_path_error.StaError, match="not positive"):
        pt_path_error.error_pct(0.2, 0.0)


@pytest.mark.parametrize("first, second", [(0.216, 0.194), (0.194, 0.216)])
def test_largest_path_error_is_picked_in_either_order(first, second):
    measured, found = delays(0.200), delays(0.200)
    found["d_xor_a_rise_path"] = first
    found["d_mux_a1_fall_path"] = second
    printed = pt_path_error.results(measured, found)
    assert printed["error_pct"] == pytest.approx(8.0)
    assert sorted([printed["error_xor_a_rise"], printed["error_mux_a1_fall"]]) == pytest.approx([3.0, 8.0])


def test_stage_errors_are_printed_beside_the_path_errors():
    measured, found = delays(0.100), delays(0.100)
    found["d_mux_a0_fall_buffer"] = 0.112
    printed = pt_path_error.results(measured, found)
    assert printed["error_mux_a0_fall_buffer"] == pytest.approx(12.0)
    assert printed["error_mux_a0_fall_cell"] == pytest.approx(0.0)
    assert printed["error_pct"] == pytest.approx(0.0)


# NGSPICE LOG
def test_run_log_figures_are_read():
    found = spice.figures((CASES / "run.good.out").read_text(), pt_path_error.FIGURES, "run.log")
    assert found["slew_ns"] == pytest.approx(0.0966)
    assert found["d_mux_a1_fall_path"] == pytest.approx(0.1927578)


@pytest.mark.parametrize("case, message", [
    ("run.missing.out", r"no figure d_mux_a1_fall_path"),
    ("run.garbled.out", r"cannot read 'd_xor_b_fall_cell = 1\.31\.70210000e-01'"),
])
def test_bad_run_log_fails(tmp_path, case, message):
    result = run_post(tmp_path, case)
    assert result.returncode != 0
    assert re.search(message, result.stderr)
    assert "error_pct" not in result.stdout


# LIBERTY
def test_corner_without_liberty_fails():
    with pytest.raises(pt_path_error.StaError, match="sf_1p08V_25C has no Liberty"):
        pt_path_error.liberties("sf_1p08V_25C")


def test_unknown_corner_fails():
    with pytest.raises(pt_path_error.StaError, match="nocorner is not in the specification"):
        pt_path_error.liberties("nocorner")


def test_missing_liberty_of_ours_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    with pytest.raises(pt_path_error.StaError, match=r"no Liberty .*ebpcell_typ_1p20V_25C\.lib"):
        pt_path_error.liberties(TYPICAL, root=tmp_path)


def test_missing_kit_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pt_path_error.StaError, match=r"no Liberty .*sg13g2_stdcell_typ_1p20V_25C\.lib"):
        pt_path_error.liberties(TYPICAL)


def test_post_script_fails_at_a_corner_without_liberty(tmp_path):
    result = run_post(tmp_path, "run.good.out", corner="fs_1p08V_25C")
    assert result.returncode != 0
    assert "fs_1p08V_25C has no Liberty" in result.stderr


# OPENSTA REPORT
def test_sta_report_gives_each_stage():
    found = pt_path_error.sta_delays((CASES / "sta.good.out").read_text())
    assert found["d_xor_a_rise_buffer"] == pytest.approx(0.09577)
    assert found["d_xor_a_rise_cell"] == pytest.approx(0.20738 - 0.09577)
    assert found["d_mux_a1_fall_path"] == pytest.approx(0.21107)
    assert len(found) == len(pt_path_error.FIGURES) - 1


def test_sta_report_without_an_arrival_fails():
    with pytest.raises(pt_path_error.StaError, match="mux_a1_fall has no arrival at mux_a1_cell/X"):
        pt_path_error.sta_delays((CASES / "sta.missing.out").read_text())


@pytest.mark.parametrize("old, new, message", [
    ("0.20738 v xor_a_cell/X", "0.20738 ^ xor_a_cell/X", r"xor_a_rise has xor_a_cell/X \^, not v"),
    ("0.21107 v mux_a1_cell/X", "0.2l107 v mux_a1_cell/X", "mux_a1_fall has no arrival at mux_a1_cell/X"),
    ("PATH xor_b fall\n", "", "no path xor_b_fall"),
    ("PATH mux_a0 rise\n", "PATH mux_a0 rise\nWarning 366: pt_path.tcl line 1, port 'mux_a0_s' not found.\n",
     "sta: Warning 366"),
])
def test_bad_sta_report_fails(old, new, message):
    text = (CASES / "sta.good.out").read_text()
    assert old in text
    with pytest.raises(pt_path_error.StaError, match=message):
        pt_path_error.sta_delays(text.replace(old, new, 1))


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pt_path_error.StaError, match="not on the PATH"):
        pt_path_error.run_sta(tmp_path, [], 0.0966)


# NETLIST
@pytest.mark.parametrize("chain", pt_path_error.CHAINS, ids=lambda chain: chain.name)
def test_chain_pins_follow_the_cell(chain):
    text = (ROOT / f"cells/{chain.cell}/{chain.cell}.spice").read_text()
    ports = re.search(rf"^\.subckt {chain.cell} (.*)$", text, re.M).group(1).split()
    assert tuple(port for port in ports if port not in ("VDD", "VSS")) == chain.pins
    assert {chain.driven, *chain.side} == set(chain.pins) - {"X"}


# WHOLE SCRIPT
def test_post_script_runs_opensta_at_the_typical_corner(tmp_path):
    result = run_post(tmp_path, "run.good.out")
    assert result.returncode == 0, result.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    paths = [float(printed[f"error_{path}"]) for path in pt_path_error.PATHS]
    assert float(printed["error_pct"]) == max(paths)
    assert (tmp_path / "pt_path.v").is_file() and (tmp_path / "sta.log").is_file()
