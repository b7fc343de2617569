import re
from pathlib import Path

import pytest

from ebpcell import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/slice_reset.sp"
SCHEMATIC = ROOT / "cells/ebp_xdfrbpq_1/ebp_xdfrbpq_1.spice"
TYPICAL = spice.Corner("tt", 1.2, 25)
BOUND = 0.1

# Design review T1: a NAND2 on RESET_B in the forward stage of the master as well as the slave. The
# master's inverter becomes the NAND2 and its clocked feedback a plain clocked inverter.
T1_FAULT = {
    "XMNMI mb ma VSS VSS": "XMNMI mb ma mmn VSS",
    "XMNMR mrn RESET_B VSS VSS": "XMNMR mmn RESET_B VSS VSS",
    "XMNMF mfn mb mrn VSS": "XMNMF mfn mb VSS VSS",
    "XMPMR mfp RESET_B VDD VDD": "XMPMR mb RESET_B VDD VDD",
}


def parameters():
    found = {}
    for name, value in re.findall(r"^\.param (\w+)=([\d.]+)n$", DECK.read_text(), re.M):
        found[name] = float(value)
    return found


def test_each_release_falls_in_its_phase_after_a_stored_one():
    times = parameters()
    highs = [(times["rise1"], times["fall1"]), (times["rise2"], times["fall2"])]
    lows = [(times["fall1"], times["rise2"]), (times["fall2"], times["rise3"])]

    def phase(time):
        if any(start < time < end for start, end in highs):
            return "h"
        if any(start < time < end for start, end in lows):
            return "l"
        return "?"

    for case in ("hh", "hl", "ll", "lh"):
        assert times["rise1"] < times[f"clear_{case}"] < times[f"release_{case}"]
        assert phase(times[f"clear_{case}"]) + phase(times[f"release_{case}"]) == case


def run(tmp_path, text):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    runner = spice.Runner(tmp_path / "runs", workers=1)
    return runner.run([spice.Job(DECK, TYPICAL, (netlist,), ("q_excursion",))])[0].figures["q_excursion"]


@pytest.mark.parametrize("fault", [False, True])
def test_the_bench_passes_the_schematic_and_fails_the_reset_of_review_t1(tmp_path, fault):
    text = SCHEMATIC.read_text()
    if fault:
        for old, new in T1_FAULT.items():
            assert old in text
            text = text.replace(old, new)
    excursion = run(tmp_path, text)
    assert excursion >= 0
    assert (excursion > BOUND) is fault
