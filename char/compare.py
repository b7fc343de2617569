import argparse
import math
import os
import shlex
import sys
from pathlib import Path

from ebpcell import spice
from ebpcell.celldef import CellDefinitionError, kit_cells, load

from . import characterise, decks, plan
from .liberty import LibertyError, lef_area

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("ebp_xor2_1", "ebp_mux2_1")
CORNER = "typ_1p20V_25C"
SLEW_INDEX = 1
LOAD_INDEX = 1
BEGIN = ".. BEGIN char.compare"
END = ".. END char.compare"


class CompareError(Exception):
    pass


def kit_lef():
    return spice.pdk_root() / spice.KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


# SIDES
def sides(cells, netlists, lefs):
    """Our cell and its kit cell for each of cells, with netlist and LEF, every file checked before any run."""
    found = []
    for ours in cells:
        definition = load(ROOT / "cells" / ours / "cell.toml")
        if len(definition["outputs"]) != 1:
            raise CompareError(f"{ours}: the comparison takes cells with one output")
        kits = kit_cells(definition)
        if len(kits) != 1:
            raise CompareError(f"{ours}: the comparison takes one kit cell, not {' + '.join(kits)}")
        kit = kits[0]
        for cell in (ours, kit):
            netlist = Path(netlists) / f"{cell}.spice"
            if not netlist.is_file():
                raise CompareError(f"no extracted netlist {netlist}; run signoff extract signoff/ebpcell.toml {cell}")
        found.append({"definition": definition, "ours": ours, "kit": kit,
                      "netlists": {cell: Path(netlists) / f"{cell}.spice" for cell in (ours, kit)}})
    for pair in found:
        pair["area"] = {pair["ours"]: lef_area(Path(lefs) / f"{pair['ours']}.lef", pair["ours"]),
                        pair["kit"]: lef_area(kit_lef(), pair["kit"])}
    return found


# JOBS
def chosen(found):
    """The characteriser's jobs at the reported load, with the leakage deck and the arcs that move no output."""
    kept = []
    for key, job in found:
        if key[0] == "leakage" or key[1].sense is None or key[2] == LOAD_INDEX:
            kept.append((key, job))
    return kept


# GATHERING
def gather(definition, cell, corner, done):
    """Delays and energies at the reported point, input charges at every slew and leakage per state."""
    vdd = corner.vdd
    order = list(definition["inputs"])
    leakage = []
    static = {}
    for key, result in done:
        if key[0] == "leakage":
            for number, state in enumerate(key[1]):
                leakage.append({"when": state.when, "value": result.figures[f"leak_{number}"] * characterise.PW})
                static[state.levels] = result.figures[f"ivdd_{number}"]
    if not leakage:
        raise CompareError(f"{cell}: no leakage run")
    arcs = []
    capacitance = {}
    for key, result in done:
        if key[0] == "leakage":
            continue
        _, arc, load_index, edge_list = key
        where = f"deck {Path(result.job.deck).name}"
        for edge in edge_list:
            characterise.settled(arc, edge, result.figures, vdd, definition, where)
            side = "rise" if edge.input_rises else "fall"
            capacitance.setdefault(arc.pin, {}).setdefault(side, {}).setdefault(arc.state.when, []).append(
                characterise.input_capacitance_pf(result.figures, edge, vdd))
        if arc.sense is None:
            continue
        record = {"pin": arc.pin, "when": arc.state.when, "energy": 0.0}
        for edge in edge_list:
            if edge.index != SLEW_INDEX:
                continue
            levels = dict(arc.state.levels, **{arc.pin: 1 if edge.input_rises else 0})
            after = static[tuple((pin, levels[pin]) for pin in order)]
            output = "rise" if arc.output_rises(edge.input_rises) else "fall"
            record[output] = result.figures[f"delay_{edge.name}"] * characterise.NS
            record["energy"] += characterise.energy_pj(result.figures, edge, vdd, plan.LOADS[load_index], after)
        arcs.append(record)
    return {"cell": cell, "arcs": arcs, "capacitance": capacitance, "leakage": leakage}


# FIGURES
def mean(values):
    values = list(values)
    if not values:
        raise CompareError("a mean of nothing")
    return sum(values) / len(values)


def summary(result, inputs):
    """Worst delays, largest input capacitance, mean leakage and mean switching energy of one cell."""
    cell = result["cell"]
    arcs = result["arcs"]
    if not arcs:
        raise CompareError(f"{cell}: no arc moves the output")
    found = {"area": result["area"]}
    for edge in ("rise", "fall"):
        missing = [f"{arc['pin']} when {arc['when']}" for arc in arcs if edge not in arc]
        if missing:
            raise CompareError(f"{cell}: no {edge} delay of {', '.join(missing)}")
        found[f"delay_{edge}"] = max(arc[edge] for arc in arcs)
    if not result["leakage"]:
        raise CompareError(f"{cell}: no leakage state")
    found["leakage"] = mean(item["value"] for item in result["leakage"])
    for pin in inputs:
        states = [values for edge in result["capacitance"].get(pin, {}).values() for values in edge.values()]
        if not states or not all(states):
            raise CompareError(f"{cell}: no capacitance of {pin}")
        found[f"capacitance_{pin}"] = max(mean(values) for values in states)
        energies = [arc["energy"] for arc in arcs if arc["pin"] == pin]
        if not energies:
            raise CompareError(f"{cell}: no switching energy of {pin}")
        found[f"energy_{pin}"] = mean(energies)
    return found


def rows(definition, ours, kit):
    """Label, unit, our figure, the kit's and their ratio for each row of one pair."""
    output = next(iter(definition["outputs"]))
    layout = [("area", "Area", "µm²"),
              ("delay_rise", f"Delay, {output} rising", "ns"),
              ("delay_fall", f"Delay, {output} falling", "ns")]
    layout += [(f"capacitance_{pin}", f"Input capacitance, {pin}", "pF") for pin in definition["inputs"]]
    layout += [("leakage", "Leakage", "pW")]
    layout += [(f"energy_{pin}", f"Switching energy, {pin}", "pJ") for pin in definition["inputs"]]
    found = []
    for key, label, unit in layout:
        if not math.isfinite(kit[key]) or kit[key] <= 0:
            raise CompareError(f"{definition['kit_cell']}: {label.lower()} is {kit[key]:g} {unit}, no base for a ratio")
        found.append((label, unit, ours[key], kit[key], ours[key] / kit[key]))
    return found


# DOCUMENT
def block(command, corner_name, corner, run, tables):
    lines = [BEGIN,
             ".. Generated by python -m char.compare from the run named below. Edit outside these markers only.",
             "",
             f"The figures come from ``{command}``, run folder ``{run}``, at {corner_name} "
             f"({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), with an input slew of "
             f"{plan.SLEWS[SLEW_INDEX]:g} ns and a load of {plan.LOADS[LOAD_INDEX]:g} pF.",
             ""]
    for (ours, kit), table in tables:
        lines += [f".. list-table:: {ours} beside {kit}", "   :header-rows: 1", "",
                  "   * - Figure", "     - Unit", f"     - {ours}", f"     - {kit}", "     - Ratio"]
        for label, unit, mine, theirs, ratio in table:
            lines += [f"   * - {label}", f"     - {unit}", f"     - {mine:.4g}", f"     - {theirs:.4g}",
                      f"     - {ratio:.2f}"]
        lines.append("")
    lines.append(END)
    return "\n".join(lines)


def fill(path, text):
    """The document with the text between its markers replaced."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no document {path}")
    old = path.read_text()
    lines = old.splitlines()
    begins = [number for number, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [number for number, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or begins[0] > ends[0]:
        raise CompareError(f"{path} needs one '{BEGIN}' line and, after it, one '{END}' line")
    return "\n".join(lines[:begins[0]] + text.splitlines() + lines[ends[0] + 1:]) + "\n"


# RUN
def side_definition(pair, cell):
    """The pair's definition, whose inner nets are those of our cell and so left out for the kit's."""
    if cell == pair["ours"]:
        return pair["definition"]
    return {key: value for key, value in pair["definition"].items() if key != "inner"}


def compare(pairs, corner, runner, folder):
    """Figures of both sides of every pair from one run of the runner, with the runs' CPU seconds."""
    work = []
    for pair in pairs:
        for cell in (pair["ours"], pair["kit"]):
            found = characterise.jobs(side_definition(pair, cell), cell, pair["netlists"][cell], corner,
                                      Path(folder) / "decks")
            work += [(cell, key, job) for key, job in chosen(found)]
    results = runner.run([job for _, _, job in work])
    tables = []
    for pair in pairs:
        figures = {}
        for cell in (pair["ours"], pair["kit"]):
            done = [(key, result) for (owner, key, _), result in zip(work, results) if owner == cell]
            result = gather(side_definition(pair, cell), cell, corner, done)
            result["area"] = pair["area"][cell]
            figures[cell] = summary(result, pair["definition"]["inputs"])
        tables.append(((pair["ours"], pair["kit"]),
                       rows(pair["definition"], figures[pair["ours"]], figures[pair["kit"]])))
    return tables, sum(result.cpu_seconds for result in results)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description="Our cells beside the kit's, from one run of the same decks")
    parser.add_argument("--out", required=True, help="document to fill between its markers")
    parser.add_argument("--run", required=True, help="run folder")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--netlists", default=str(ROOT / "build/extracted"))
    parser.add_argument("--lef", default=str(ROOT / "lef"))
    parser.add_argument("--workers", type=int, default=min(spice.WORKERS_MAX, os.cpu_count() or 1))
    arguments = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "char.compare", *argv])
    try:
        corner = characterise.corner_of(arguments.corner)
        pairs = sides(arguments.cells, arguments.netlists, arguments.lef)
        # Refuse a document without markers before the run rather than after it.
        fill(arguments.out, block(command, arguments.corner, corner, arguments.run, []))
        runner = spice.Runner(Path(arguments.run) / "runs", workers=arguments.workers)
        tables, cpu_seconds = compare(pairs, corner, runner, arguments.run)
        text = fill(arguments.out, block(command, arguments.corner, corner, arguments.run, tables))
    except (CompareError, characterise.CharacteriseError, CellDefinitionError, LibertyError, spice.SpiceError,
            decks.DeckError, plan.PlanError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    for (ours, kit), table in tables:
        print(f"compare: {ours} / {kit}")
        for label, unit, mine, theirs, ratio in table:
            print(f"  {label:28} {mine:10.4g} {theirs:10.4g} {unit:4} {ratio:6.2f}")
    print(f"compare: {len(tables)} pairs at {arguments.corner}, {cpu_seconds:.1f} ngspice CPU seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
