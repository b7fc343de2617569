import argparse
import json
import os
import resource
import sys
import tomllib
from pathlib import Path

from ebpcell import spice
from ebpcell.celldef import CellDefinitionError, load

from . import decks, plan, sequential

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/ebpcell.limits.toml"
NS = 1e9
PF = 1e12
PJ = 1e12
PW = 1e12


class CharacteriseError(Exception):
    pass


def corner_of(name, limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read corners from {limits}: {error}") from error
    for corner in data.get("corner", []):
        if corner.get("name") == name:
            return spice.Corner(corner["process"], float(corner["vdd"]), float(corner["temp"]))
    raise CharacteriseError(f"{limits} has no corner {name}")


# JOBS
def combinational(cell, definition):
    if "ff" in definition:
        raise CharacteriseError(f"{cell} is sequential, and the characteriser takes combinational cells only")


def jobs(definition, cell, netlist, corner, folder):
    """One transient per sensitising arc and load, one per arc that moves no output, and one leakage deck."""
    combinational(cell, definition)
    cell_ports = decks.ports(netlist, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = []
    for arc in plan.arcs(definition):
        loads = plan.LOADS if arc.sense else plan.LOADS[:1]
        for index, load in enumerate(loads):
            text, edge_list, names = decks.transient(cell, cell_ports, arc, load, corner.vdd,
                                                     inner=definition.get("inner", ()))
            tag = f"{cell}_{arc.output}_{arc.name}_c{index}"
            path = folder / f"{tag}.sp"
            path.write_text(text)
            job = spice.Job(path, corner, (str(netlist),), tuple(names), tag=tag)
            found.append((("arc", arc, index, tuple(edge_list)), job))
    states = plan.input_states(definition)
    text, names = decks.leakage(cell, cell_ports, definition, states, corner.vdd)
    path = folder / f"{cell}_leakage.sp"
    path.write_text(text)
    found.append((("leakage", tuple(states)), spice.Job(path, corner, (str(netlist),), tuple(names),
                                                       tag=f"{cell}_leakage")))
    return found


# READING RESULTS
def settled(arc, edge, figures, vdd, definition, where):
    levels = dict(arc.state.levels, **{arc.pin: 1 if edge.input_rises else 0})
    expected = vdd * plan.evaluate(definition["outputs"][arc.output], levels)
    seen = figures[f"vout_{edge.name}"]
    if abs(seen - expected) > decks.SETTLED_SHARE * vdd:
        raise CharacteriseError(f"{where}: {arc.output} at {seen:.4g} V, not {expected:g} V, "
                                f"at the end of edge {edge.name}")
    for net in definition.get("inner", ()):
        level = figures[f"vinner_{net.lower()}_{edge.name}"]
        if min(abs(level), abs(level - vdd)) > decks.SETTLED_SHARE * vdd:
            raise CharacteriseError(f"{where}: {net} at {level:.4g} V, off both rails, at the start of edge {edge.name}")


def energy_pj(figures, edge, vdd, load_pf, static_current):
    """Energy that VDD delivers in the edge's window, less leakage and the load's share.

    The load's share is the charge that it took in the window times VDD, so that a tail still
    flowing at the window's end counts on neither side.
    """
    delivered = -figures[f"qvdd_{edge.name}"] - static_current * edge.window / NS
    swing = figures[f"vout_{edge.name}"] - figures[f"vstart_{edge.name}"]
    load_share = load_pf / PF * vdd * max(swing, 0.0)
    return (vdd * delivered - load_share) * PJ


def input_capacitance_pf(figures, edge, vdd):
    charge = -figures[f"qin_{edge.name}"]
    return (charge if edge.input_rises else -charge) / vdd * PF


def collect(definition, cell, corner, done):
    """Tables of every arc from the finished runs, keyed as the jobs were."""
    vdd = corner.vdd
    size = len(plan.SLEWS), len(plan.LOADS)
    arcs = {}
    passive = {}
    capacitance = {}
    leakage = []
    static = {}
    for key, result in done:
        if key[0] == "leakage":
            for number, state in enumerate(key[1]):
                leakage.append({"when": state.when, "state": state.dict(),
                                "value": result.figures[f"leak_{number}"] * PW})
                static[state.levels] = result.figures[f"ivdd_{number}"]
    order = list(definition["inputs"])
    for key, result in done:
        where = f"deck {Path(result.job.deck).name}"
        if key[0] == "leakage":
            continue
        _, arc, load_index, edge_list = key
        load = plan.LOADS[load_index]

        def after(edge):
            levels = dict(arc.state.levels, **{arc.pin: 1 if edge.input_rises else 0})
            return static[tuple((pin, levels[pin]) for pin in order)]

        for edge in edge_list:
            settled(arc, edge, result.figures, vdd, definition, where)
            if load_index == 0:
                side = "rise" if edge.input_rises else "fall"
                capacitance.setdefault(arc.pin, {}).setdefault(side, {}).setdefault(arc.state.when, []).append(
                    input_capacitance_pf(result.figures, edge, vdd))
        if arc.sense is None:
            record = passive.setdefault((arc.pin, arc.state), {"pin": arc.pin, "when": arc.state.when,
                                                               "rise_energy": [0.0] * size[0],
                                                               "fall_energy": [0.0] * size[0]})
            for edge in edge_list:
                side = "rise_energy" if edge.input_rises else "fall_energy"
                record[side][edge.index] = energy_pj(result.figures, edge, vdd, load, after(edge))
            continue
        record = arcs.setdefault((arc.pin, arc.output, arc.state), {
            "pin": arc.pin, "output": arc.output, "sense": arc.sense, "when": arc.state.when,
            "sdf_cond": arc.state.sdf_cond, "state": arc.state.dict(),
            **{name: [[None] * size[1] for _ in range(size[0])] for name in
               ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")}})
        for edge in edge_list:
            rises = arc.output_rises(edge.input_rises)
            delay = result.figures[f"delay_{edge.name}"] * NS
            slew = result.figures[f"slew_{edge.name}"] * NS
            edge_name = "rise" if rises else "fall"
            record[f"cell_{edge_name}"][edge.index][load_index] = delay
            record[f"{edge_name}_transition"][edge.index][load_index] = slew
            record[f"{edge_name}_energy"][edge.index][load_index] = energy_pj(result.figures, edge, vdd, load, after(edge))
    for record in arcs.values():
        for name, table in record.items():
            if isinstance(table, list) and any(value is None for row in table for value in row):
                raise CharacteriseError(f"{cell}: {name} of {record['pin']} when {record['when']} has holes")
    return {"cell": cell, "arcs": list(arcs.values()), "passive": list(passive.values()),
            "capacitance": capacitance, "leakage": leakage}


def characterise(definitions, corner, runner, folder, netlists):
    """Every cell of definitions (cell name to definition) at one corner, with the runs' CPU seconds."""
    work = []
    cells, seconds = {}, {}
    for cell, definition in definitions.items():
        netlist = Path(netlists) / f"{cell}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"no extracted netlist {netlist}; run signoff extract first")
        if "ff" in definition:
            cells[cell], seconds[cell] = sequential.characterise_cell(cell, definition, netlist, corner, runner,
                                                                      Path(folder) / "decks" / cell)
            continue
        work += [(cell, key, job) for key, job in jobs(definition, cell, netlist, corner, Path(folder) / "decks")]
    results = runner.run([job for _, _, job in work])
    for cell, definition in definitions.items():
        if "ff" in definition:
            continue
        done = [(key, result) for (owner, key, _), result in zip(work, results) if owner == cell]
        cells[cell] = collect(definition, cell, corner, done)
        seconds[cell] = sum(result.cpu_seconds for _, result in done)
    return {cell: cells[cell] for cell in definitions}, {cell: seconds[cell] for cell in definitions}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty tables of our cells from extracted netlists")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--netlists", default=str(ROOT / "build/extracted"))
    parser.add_argument("--out", required=True, help="JSON of the tables")
    parser.add_argument("--run", required=True, help="run folder")
    parser.add_argument("--workers", type=int, default=min(spice.WORKERS_MAX, os.cpu_count() or 1))
    arguments = parser.parse_args(argv)
    try:
        corner = corner_of(arguments.corner)
        definitions = {cell: load(ROOT / "cells" / cell / "cell.toml") for cell in arguments.cells}
        runner = spice.Runner(Path(arguments.run) / "runs", workers=arguments.workers)
        cells, cell_seconds = characterise(definitions, corner, runner, arguments.run, arguments.netlists)
        cpu_seconds = sum(cell_seconds.values())
    except (CharacteriseError, CellDefinitionError, spice.SpiceError, decks.DeckError, plan.PlanError,
            sequential.SequentialError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    total = sum(usage.ru_utime + usage.ru_stime for usage in
                (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    target = Path(arguments.out)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps({"corner": arguments.corner, "process": corner.process, "vdd": corner.vdd,
                                  "temp": corner.temp, "slews": plan.SLEWS, "loads": plan.LOADS,
                                  "cpu_seconds": total, "ngspice_cpu_seconds": cpu_seconds,
                                  "cell_seconds": cell_seconds, "cells": cells},
                                 indent=1))
    shares = ", ".join(f"{cell} {seconds / 60:.2f}" for cell, seconds in cell_seconds.items())
    print(f"char: {arguments.corner}, {len(cells)} cells, {total / 60:.2f} CPU minutes "
          f"({cpu_seconds / 60:.2f} in ngspice: {shares})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
