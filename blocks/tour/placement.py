import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ebpcell.celldef import CellDefinitionError, load  # noqa: E402

KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_PREFIX = "sg13g2_"
# Fill and decap cells hold no logic, so a row cell beside only those has met no kit cell's layout.
FILLERS = re.compile(r"^sg13g2_(fill|decap)_\d+$")
# Row orientations in DEF: a cell in an unflipped row and one in a flipped row
ORIENTATIONS = ("N", "FS")

COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)\s+.*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)\s*;")


class PlacementError(ValueError):
    pass


def def_components(text):
    """Instances of a DEF as (name, master, x, y, orientation) in database units, with the units."""
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    section = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", text, re.M | re.S)
    if not units or not section:
        raise PlacementError("the DEF has no UNITS or no COMPONENTS section")
    found = []
    for statement in re.findall(r"-\s[^;]*;", section.group(2)):
        match = COMPONENT.match(" ".join(statement.split()))
        if not match:
            raise PlacementError(f"cannot read component {statement.strip()!r}")
        name, master, x, y, orientation = match.groups()
        found.append((name, master, int(x), int(y), orientation))
    if len(found) != int(section.group(1)):
        raise PlacementError(f"COMPONENTS says {section.group(1)}, the section holds {len(found)}")
    return found, int(units.group(1))


def lef_widths(texts):
    widths = {}
    for text in texts:
        for name, body in re.findall(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
            size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
            if size:
                widths[name] = float(size.group(1))
    return widths


def neighbours(components, units, widths):
    """For each instance, the masters of the instances that touch its left and right sides in its row."""
    rows = {}
    for name, master, x, y, orientation in components:
        if master not in widths:
            raise PlacementError(f"no LEF width for {master} ({name})")
        rows.setdefault(y, []).append((x, x + round(widths[master] * units), name, master))
    found = {}
    for row in rows.values():
        row.sort()
        for index, (x0, x1, name, master) in enumerate(row):
            sides = []
            if index > 0 and row[index - 1][1] == x0:
                sides.append(row[index - 1][3])
            if index + 1 < len(row) and row[index + 1][0] == x1:
                sides.append(row[index + 1][3])
            found[name] = sides
    return found


def judge(components, units, widths, cells):
    """Lines of the report and the faults: each row cell in both orientations and beside a kit cell."""
    touching = neighbours(components, units, widths)
    lines, faults = [], []
    for cell in cells:
        placed = [(name, orientation) for name, master, _, _, orientation in components if master == cell]
        if not placed:
            faults.append(f"{cell} is not placed")
            continue
        orientations = sorted({orientation for _, orientation in placed})
        kit = sorted({master for name, _ in placed for master in touching[name]
                      if master.startswith(KIT_PREFIX) and not FILLERS.match(master)})
        lines.append(f"{cell}: {len(placed)} placed, orientations {' '.join(orientations)}, "
                     f"beside {' '.join(kit) if kit else 'no kit logic cell'}")
        missing = [orientation for orientation in ORIENTATIONS if orientation not in orientations]
        if missing:
            faults.append(f"{cell} has no instance in orientation {' '.join(missing)}")
        if not kit:
            faults.append(f"{cell} touches no kit logic cell")
    return lines, faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="Orientations and kit neighbours of the row cells in a routed DEF")
    parser.add_argument("def_file")
    parser.add_argument("--config", default=str(ROOT / "signoff/ebpcell.toml"))
    parser.add_argument("--kit-lef", default=None)
    parser.add_argument("--report", required=True)
    arguments = parser.parse_args(argv)
    try:
        config = tomllib.loads(Path(arguments.config).read_text())
        cells = config["library"]["cells"]
        lefs = [ROOT / pattern.replace("{cell}", cell) for cell in cells for pattern in config["library"]["lef"]]
        # The block holds the combinational row cells only, as blocks/tour/generate.py builds it.
        sequential = [cell for cell in cells if "ff" in load(ROOT / "cells" / cell / "cell.toml")]
        cells = [cell for cell in cells if cell not in sequential]
        kit_lef = Path(arguments.kit_lef) if arguments.kit_lef else Path(
            os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LEF
        texts = [path.read_text() for path in lefs + [kit_lef]]
        components, units = def_components(Path(arguments.def_file).read_text())
        lines, faults = judge(components, units, lef_widths(texts), cells)
    except (OSError, KeyError, tomllib.TOMLDecodeError, PlacementError, CellDefinitionError) as error:
        print(f"placement: {error}", file=sys.stderr)
        return 1
    lines += [f"{cell}: sequential, not in the block" for cell in sequential]
    Path(arguments.report).write_text("\n".join(lines + [f"fault: {fault}" for fault in faults]) + "\n")
    print("\n".join(lines))
    for fault in faults:
        print(f"placement: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
