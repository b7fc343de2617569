from pathlib import Path

import pytest

from ebpcell import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/spice"
FIGURES = ("xn_high", "xn_write")
CORNER = spice.Corner("ss", 1.08, -40)


@pytest.fixture
def fake_ngspice(tmp_path, ngspice_prints):
    def answer(case, code=0):
        ngspice_prints(CASES / case, code)
        return spice.Runner(tmp_path / "runs", workers=1)

    return answer


def job(deck=CASES / "deck.sp"):
    return spice.Job(deck, CORNER, (), FIGURES)


# PARSING
def test_runner_reads_the_figures(fake_ngspice):
    result = fake_ngspice("good.out").run([job()])[0]
    assert result.figures == {"xn_high": pytest.approx(0.9871), "xn_write": pytest.approx(0.1234)}


def test_missing_figure_fails_and_names_the_deck(fake_ngspice):
    with pytest.raises(spice.SpiceError, match=r"deck deck\.sp .*no figure xn_write"):
        fake_ngspice("missing.out").run([job()])


def test_garbled_figure_fails(fake_ngspice):
    with pytest.raises(spice.SpiceError, match=r"deck deck\.sp .*cannot read 'xn_write = 1\.23\.4e-01'"):
        fake_ngspice("garbled.out").run([job()])


def test_failed_measure_fails(fake_ngspice):
    with pytest.raises(spice.SpiceError, match=r"deck deck\.sp .*meas tran t_write .*failed!"):
        fake_ngspice("failed.out").run([job()])


def test_ngspice_error_fails(fake_ngspice):
    with pytest.raises(spice.SpiceError, match=r"deck deck\.sp .*Timestep too small"):
        fake_ngspice("timestep.out").run([job()])


def test_nonzero_exit_fails(fake_ngspice):
    with pytest.raises(spice.SpiceError, match=r"deck deck\.sp .*ngspice exit 1"):
        fake_ngspice("good.out", code=1).run([job()])


def test_missing_deck_fails(fake_ngspice):
    with pytest.raises(spice.SpiceError, match=r"deck .*xor_none\.sp is missing"):
        fake_ngspice("good.out").run([job(CASES / "xor_none.sp")])


def test_attempt_keeps_going_past_a_failed_run(fake_ngspice):
    results = fake_ngspice("missing.out").attempt([job(), job(CASES / "xor_none.sp")])
    assert all(isinstance(result, spice.SpiceError) for result in results)


# DECKS
def test_header_loads_the_corner_and_the_netlists(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    plain = spice.header(CORNER, [CASES / "deck.sp"])
    assert ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss\n" in plain
    assert ".option seed" not in plain
    assert ".temp -40\n.param vdd=1.08\n" in plain
    assert f".include {CASES / 'deck.sp'}" in plain
    sample = spice.header(spice.Corner("sf", 1.08, 125, 7), [])
    assert "cornerMOSlv.lib mos_sf_mismatch\n.option seed=7\n.temp 125\n" in sample


def test_body_drops_title_kit_include_and_end():
    text = spice.body(CASES / "deck.sp")
    assert "fake ngspice" not in text
    assert "sg13g2_stdcell.spice" not in text
    assert text.count(".end\n") == 1 and text.endswith(".end\n")
    assert "VDD vpwr 0 {vdd}" in text


def test_every_worker_runs_one_thread(fake_ngspice, tmp_path):
    fake_ngspice("good.out")
    places = list((tmp_path / "runs").iterdir())
    assert places
    for place in places:
        lines = (place / ".spiceinit").read_text().splitlines()
        assert lines[-1] == "set num_threads=1"


def test_workers_are_capped(fake_ngspice, tmp_path):
    fake_ngspice("good.out")
    with pytest.raises(spice.SpiceError, match="workers is 1 to 8"):
        spice.Runner(tmp_path / "runs", workers=9)


# NETLISTS
def test_resize_replaces_named_devices_only():
    text = "XMNA X A tail VSS sg13_lv_nmos w=0.58u l=0.13u\nXMNI X xn VSS VSS sg13_lv_nmos w=0.58u l=0.13u\n"
    resized = spice.resize(text, {"XMNA": {"w": 0.44, "l": 0.15}})
    assert "XMNA X A tail VSS sg13_lv_nmos w=0.440u l=0.150u" in resized
    assert "XMNI X xn VSS VSS sg13_lv_nmos w=0.58u l=0.13u" in resized


def test_resize_of_a_missing_size_fails():
    with pytest.raises(spice.SpiceError, match="XMNA has no ng="):
        spice.resize("XMNA X A tail VSS sg13_lv_nmos w=0.58u l=0.13u\n", {"XMNA": {"ng": 2}})


def test_resize_of_an_absent_device_fails():
    with pytest.raises(spice.SpiceError, match="no device XMNZ"):
        spice.resize("XMNA X A tail VSS sg13_lv_nmos w=0.58u l=0.13u\n", {"XMNZ": {"w": 0.3}})


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no extracted netlist"):
        spice.extracted(["ebp_xor2_1"], tmp_path)
