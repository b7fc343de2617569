import re
import tomllib
from pathlib import Path

import pytest

from ebpcell import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/ser_race"
DECK = ROOT / "benches/ser_race.sp"
STUB = CASES / "flop_stub.spice"
STUB_DEFAULTS = "dip_low=0 dip_high=0 outward=1 frozen=1"
HAND_DECK = CASES / "s_rise_10_fast.sp"
TYPICAL = spice.Corner("tt", 1.2, 25)
FAST_HOT = spice.Corner("ff", 1.32, 125)
FIGURES = ("q_excursion", "sa_excursion", "q_stray")
SLEWS = ("fast", "slow")
INSTANCE = re.compile(r"^X(FAST|SLOW)_(\w+) (\S+) (\S+) (\S+) (\S+) (\S+) vpwr 0 ebp_ser2_1$", re.M)


def slice_clock_race():
    limits = tomllib.loads((ROOT / "signoff/ebpcell.limits.toml").read_text())
    rows = [row for row in limits["spec"] if row["name"] == "slice_clock_race"]
    assert len(rows) == 1
    return rows[0]


BOUND = slice_clock_race()["max"]


# DECK
def case_lists():
    """The cases of each stored level, as the deck's loop lists them."""
    lists = re.findall(r"^\s*set cases = \( (.*) \)$", DECK.read_text(), re.M)
    assert len(lists) == 2
    return {0: lists[0].split(), 1: lists[1].split()}


def levels(node, slew):
    """A pin's level before and after the flip."""
    return {"0": (0, 0), "high": (1, 1), f"up_{slew}": (0, 1), f"down_{slew}": (1, 0)}[node]


def instances():
    return {(slew.lower(), case.lower()): pins for slew, case, *pins in INSTANCE.findall(DECK.read_text())}


def test_each_slew_has_one_copy_for_each_case():
    expected = {(slew, case) for slew in SLEWS for cases in case_lists().values() for case in cases}
    assert len(expected) == 16
    assert set(instances()) == expected


@pytest.mark.parametrize("stored", [0, 1])
def test_cases_store_their_list_level_and_flip_one_input(stored):
    for slew in SLEWS:
        for case in case_lists()[stored]:
            q, d0, d1, s, clk = instances()[(slew, case)]
            assert (q, clk) == (f"q_{slew}_{case}", f"clk_{slew}")
            d0, d1, s = (levels(node, slew) for node in (d0, d1, s))
            before, after = ((d1 if s[when] else d0)[when] for when in (0, 1))
            assert (before, after) == (stored, 1 - stored), case
            flipped = [pin for pin, (first, last) in (("d0", d0), ("d1", d1), ("s", s)) if first != last]
            assert flipped == [case.split("_")[0]], case
            if flipped == ["s"]:
                assert d0[0] != d1[0], case
            else:
                assert s == (0, 0), case


def test_figure_waits_for_every_case():
    count = int(re.search(r"^if counted = (\d+)$", DECK.read_text(), re.M).group(1))
    assert count == 3 * len(instances())


def test_row_runs_at_ff_and_fs_at_1p32_volts_hot_and_cold():
    row = slice_clock_race()
    limits = tomllib.loads((ROOT / "signoff/ebpcell.limits.toml").read_text())
    processes = {corner["name"]: corner["process"] for corner in limits["corner"]}
    assert sorted(processes[name] for name in row["corners"]) == ["ff", "fs"]
    assert row["at"] == {"vdd": 1.32, "temp": [-40, 125]}
    assert (row["figure"], row["max"], row["cell"]) == ("ser_race.q_excursion", 0.1, "ebp_ser2_1")


# MEASURE LOGIC ON AN IDEAL FLIP-FLOP
def run_stub(tmp_path, values=STUB_DEFAULTS, renamed=None):
    text = STUB.read_text()
    assert STUB_DEFAULTS in text
    text = text.replace(STUB_DEFAULTS, values)
    if renamed:
        assert re.search(rf"\b{renamed[0]}\b", text)
        text = re.sub(rf"\b{renamed[0]}\b", renamed[1], text)
    stub = tmp_path / "flop_stub.spice"
    stub.write_text(text)
    job = spice.Job(DECK, TYPICAL, (str(stub),), FIGURES)
    found = spice.Runner(tmp_path / "runs", workers=1).attempt([job])[0]
    log = tmp_path / f"runs/worker0/ser_race_{TYPICAL.name}.log"
    return found, log.read_text()


def test_ideal_flop_holds_q_on_its_rail(tmp_path):
    found, _ = run_stub(tmp_path)
    assert found.figures["q_excursion"] == pytest.approx(0.0, abs=1e-6)
    assert found.figures["q_stray"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("values", [
    "dip_low=0 dip_high=0.101 outward=1 frozen=1",
    "dip_low=0.101 dip_high=0 outward=1 frozen=1",
    "dip_low=0 dip_high=0.101 outward=-1 frozen=1",
    "dip_low=0.101 dip_high=0 outward=-1 frozen=1",
])
def test_dip_just_past_the_bound_fails_the_row(tmp_path, values):
    found, _ = run_stub(tmp_path, values)
    assert found.figures["q_excursion"] == pytest.approx(0.101, abs=1e-5)
    assert found.figures["q_excursion"] > BOUND


@pytest.mark.parametrize("values", [
    "dip_low=0.099 dip_high=0.099 outward=1 frozen=1",
    "dip_low=0.099 dip_high=0.099 outward=-1 frozen=1",
])
def test_dip_just_inside_the_bound_meets_the_row(tmp_path, values):
    found, _ = run_stub(tmp_path, values)
    assert found.figures["q_excursion"] == pytest.approx(0.099, abs=1e-5)
    assert found.figures["q_excursion"] <= BOUND


@pytest.mark.parametrize("values", [
    "dip_low=0.05 dip_high=0.101 outward=1 frozen=1",
    "dip_low=0.101 dip_high=0.05 outward=1 frozen=1",
])
def test_larger_dip_is_picked_in_either_order(tmp_path, values):
    found, log = run_stub(tmp_path, values)
    assert found.figures["q_excursion"] == pytest.approx(0.101, abs=1e-5)
    per_case = [float(value) for value in re.findall(r"^excursion_\w+ = (\S+)$", log, re.M)]
    assert sorted(set(round(value, 6) for value in per_case)) == [0.05, 0.101]


def test_input_that_never_reaches_q_holds_the_figure_back(tmp_path):
    found, log = run_stub(tmp_path, "dip_low=0 dip_high=0 outward=1 frozen=5n")
    assert isinstance(found, spice.SpiceError)
    assert "no figure q_excursion" in str(found)
    assert "ser_race: Q missed the new level after the second rise by 1 VDD" in log


def test_failed_measure_holds_the_figure_back(tmp_path):
    found, log = run_stub(tmp_path, renamed=("sa", "held"))
    assert isinstance(found, spice.SpiceError)
    assert "failed!" in str(found)
    assert not re.search(r"^q_excursion\s*=", log, re.M)
    assert "ser_race: 0 of 48 case figures measured" in log


# BENCH AGAINST A HAND-WRITTEN DECK
def crossing(rows, column, level, after=0.0):
    return next(row[0] for row in rows if row[0] > after and row[column] >= level)


def test_bench_agrees_with_a_hand_deck_at_one_case(tmp_path):
    netlists = tuple(str(path) for path in spice.extracted(["ebp_ser2_1"]))
    bench = spice.Job(DECK, FAST_HOT, netlists, ("excursion_fast_s_rise_10", "slave_fast_s_rise_10"))
    hand = spice.Job(HAND_DECK, FAST_HOT, netlists, ())
    bench_result, hand_result = spice.Runner(tmp_path / "runs", workers=2).run([bench, hand])

    text = (hand_result.log.parent / "s_rise_10_fast.txt").read_text().splitlines()
    assert text[0].split() == ["time", "v(clk)", "v(s)", "v(q)", "v(x1.sa)"]
    rows = [[float(word) for word in line.split()] for line in text[1:] if line.strip()]
    vdd = FAST_HOT.vdd

    # EDGES OF THE HAND DECK
    rise = crossing(rows, 1, vdd / 2)
    fall = next(row[0] for row in rows if row[0] > rise + 1e-9 and row[1] <= vdd / 2)
    flip = crossing(rows, 2, vdd / 2)
    assert flip == pytest.approx((rise + fall) / 2, abs=5e-12)
    opened = crossing(rows, 2, 1e-6)
    shut = next(row[0] for row in rows if row[0] > fall + 1e-10 and row[1] > 1e-6)
    window = [row for row in rows if opened <= row[0] <= shut]
    assert window[0][3] == pytest.approx(vdd, abs=0.01 * vdd)
    assert rows[-1][3] == pytest.approx(0.0, abs=0.01 * vdd)

    # EXCURSIONS FROM THE STORED 1
    q = max(abs(row[3] - vdd) for row in window) / vdd
    sa = max(abs(row[4] - vdd) for row in window) / vdd
    assert bench_result.figures["excursion_fast_s_rise_10"] == pytest.approx(q, rel=0.05)
    assert bench_result.figures["slave_fast_s_rise_10"] == pytest.approx(sa, rel=0.05)
