import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_PREFIX = "sg13g2_"
KIT_SITE = "CoreSite"
# Fill and decap cells hold no logic, so a row cell beside only those has met no kit cell's layout.
FILLERS = re.compile(r"^sg13g2_(fill|decap)_\d+$")
# Row orientations in DEF: a cell in an unflipped row and one in a flipped row
ORIENTATIONS = ("N", "FS")
# The rail at the lower edge of a kit row, by the row's orientation
LOWER_RAIL = {"N": "VSS", "FS": "VDD"}
# Orientations that turn a cell upside down, so that its drawn lower row stands in its top row
UPSIDE_DOWN = {"FS", "S"}
ROW_NAMES = {2: ("lower row", "upper row")}

COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)\s+.*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)\s*;")
ROW = re.compile(r"^\s*ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s", re.M)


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


def def_rows(text):
    """The orientation of each row of the kit's site, by its lower edge in database units."""
    rows = {}
    for name, site, _, y, orientation in ROW.findall(text):
        if site != KIT_SITE:
            continue
        if rows.setdefault(int(y), orientation) != orientation:
            raise PlacementError(f"rows of {KIT_SITE} at y {y} differ in orientation ({name} is {orientation})")
    return rows


def lef_sizes(texts):
    """Width and height in um of each macro, and the height of the kit's row."""
    sizes, row_height = {}, None
    for text in texts:
        for name, body in re.findall(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
            size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
            if size:
                sizes[name] = (float(size.group(1)), float(size.group(2)))
        site = re.search(rf"^\s*SITE\s+{KIT_SITE}\s*$(.*?)^\s*END\s+{KIT_SITE}\s*$", text, re.M | re.S)
        height = site and re.search(r"^\s*SIZE\s+[\d.]+\s+BY\s+([\d.]+)\s*;", site.group(1), re.M)
        if height:
            row_height = float(height.group(1))
    if row_height is None:
        raise PlacementError(f"no LEF defines SITE {KIT_SITE}")
    return sizes, row_height


def neighbours(components, units, sizes, row_height):
    """For each instance and each row that it covers, bottom first, the masters that touch its sides there.

    A cell is a neighbour in every row that both cells cover, so a double-height cell meets the
    cells of both its rows. Cells that overlap in a row are returned as faults.
    """
    step = round(row_height * units)
    rows, touching = {}, {}
    for name, master, x, y, orientation in components:
        if master not in sizes:
            raise PlacementError(f"no LEF size for {master} ({name})")
        width, height = sizes[master]
        count = round(height / row_height)
        if count < 1 or abs(count * row_height - height) > 1e-6:
            raise PlacementError(f"{master} is {height} um high, not a whole number of {row_height} um rows")
        touching[name] = [[] for _ in range(count)]
        for row in range(count):
            rows.setdefault(y + row * step, []).append((x, x + round(width * units), name, master, row))
    overlaps = []
    for y, row_cells in sorted(rows.items()):
        row_cells.sort()
        ends, starts = {}, {}
        for x0, x1, _, master, _ in row_cells:
            ends.setdefault(x1, []).append(master)
            starts.setdefault(x0, []).append(master)
        reach = None
        for x0, x1, name, master, row in row_cells:
            touching[name][row] = ends.get(x0, []) + starts.get(x1, [])
            if reach and x0 < reach[0]:
                overlaps.append(f"{name} overlaps {reach[1]} in the row at y {y / units:.2f} um")
            if not reach or x1 > reach[0]:
                reach = (x1, name)
    return touching, overlaps


def judge(components, units, sizes, cells, rows, row_height):
    """Lines of the report and the faults.

    Each row cell must stand in both orientations and touch a kit cell that is no filler. A cell
    of several rows must do so in each of its drawn rows, and stand on rows whose lower rail is VSS.
    """
    touching, overlaps = neighbours(components, units, sizes, row_height)
    lines, faults = [], []
    for cell in cells:
        placed = [(name, y, orientation) for name, master, _, y, orientation in components if master == cell]
        if not placed:
            faults.append(f"{cell} is not placed")
            continue
        orientations = sorted({orientation for _, _, orientation in placed})
        count = len(touching[placed[0][0]])

        # KIT NEIGHBOURS BY DRAWN ROW
        beside = [set() for _ in range(count)]
        for name, _, orientation in placed:
            drawn = touching[name][::-1] if orientation in UPSIDE_DOWN else touching[name]
            for row, masters in enumerate(drawn):
                beside[row].update(master for master in masters
                                   if master.startswith(KIT_PREFIX) and not FILLERS.match(master))
        if count == 1:
            names = [""]
        else:
            names = list(ROW_NAMES.get(count, [f"row {row}" for row in range(count)]))
        parts = [f"{name} beside {' '.join(sorted(kit)) if kit else 'no kit logic cell'}".strip()
                 for name, kit in zip(names, beside)]
        lines.append(f"{cell}: {len(placed)} placed, orientations {' '.join(orientations)}, {', '.join(parts)}")
        missing = [orientation for orientation in ORIENTATIONS if orientation not in orientations]
        if missing:
            faults.append(f"{cell} has no instance in orientation {' '.join(missing)}")
        for name, kit in zip(names, beside):
            if not kit:
                faults.append(f"{cell} touches no kit logic cell{f' in its {name}' if name else ''}")

        # RAILS
        if count > 1:
            for name, y, _ in placed:
                if y not in rows:
                    faults.append(f"{name} ({cell}) stands on no {KIT_SITE} row")
                elif LOWER_RAIL.get(rows[y]) != "VSS":
                    rail = LOWER_RAIL.get(rows[y], f"unknown, the row being {rows[y]}")
                    faults.append(f"{name} ({cell}) stands on a row whose lower rail is {rail}")
    return lines, faults + overlaps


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
        lefs = sorted({ROOT / pattern.replace("{cell}", cell) for cell in cells for pattern in config["library"]["lef"]})
        kit_lef = Path(arguments.kit_lef) if arguments.kit_lef else Path(
            os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LEF
        sizes, row_height = lef_sizes([path.read_text() for path in lefs + [kit_lef]])
        text = Path(arguments.def_file).read_text()
        components, units = def_components(text)
        lines, faults = judge(components, units, sizes, cells, def_rows(text), row_height)
    except (OSError, KeyError, tomllib.TOMLDecodeError, PlacementError) as error:
        print(f"placement: {error}", file=sys.stderr)
        return 1
    Path(arguments.report).write_text("\n".join(lines + [f"fault: {fault}" for fault in faults]) + "\n")
    print("\n".join(lines))
    for fault in faults:
        print(f"placement: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
