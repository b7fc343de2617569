import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from .sites import BOUNDARY, SiteError, site_for_height

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts/lefgen.tcl"
# Routing reaches our cells on Metal1 only, as it reaches the kit's.
PIN_LAYER = "Metal1"
# Magic writes this header line whatever it is told, and OpenROAD warns that it is obsolete.
OBSOLETE = re.compile(r"^\s*NOWIREEXTENSIONATPIN\b.*$\n?", re.M)
SHAPE = re.compile(r"^(RECT|POLYGON)\b.*;$")
GEOMETRY = ("LAYER", "RECT", "POLYGON", "VIA")


class LefError(RuntimeError):
    pass


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LefError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not path.is_file():
        raise LefError(f"{path} is missing")
    return path


# SITE FROM THE LAYOUT
def boundary_height(gds, cell):
    """Height in nm of the cell's one prBoundary rectangle."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{cell}: cannot read {gds}: {error}") from error
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{cell}: {gds} has no cell {cell}")
    layer = layout.find_layer(*BOUNDARY)
    region = db.Region() if layer is None else db.Region(top.begin_shapes_rec(layer))
    if region.count() != 1 or not region.is_box():
        raise LefError(f"{cell}: {gds} holds {region.count()} prBoundary shapes, not one rectangle")
    return round(region.bbox().height() * layout.dbu * 1000)


def site_of(gds, cell):
    try:
        return site_for_height(boundary_height(gds, cell), f"{cell} in {gds}")
    except SiteError as error:
        raise LefError(str(error)) from error


# READING MAGIC'S LEF
def structure(text, cell):
    """The macro's site and the layers of each PIN's PORTs and of its OBS, from the LEF that Magic wrote.

    Any line that does not sit where Magic puts it stops the step, so that a LEF that this
    reader cannot follow is never copied on unchecked.
    """
    stack = []
    macros = []
    ports = {}
    obstructions = set()
    site = None
    layer = None
    ended = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        where = f"{cell}: line {number} of Magic's LEF, {line!r}"
        if ended:
            raise LefError(f"{where}, follows END LIBRARY")
        block = stack[-1] if stack else None
        kind = block[0] if block else None
        if kind in ("PORT", "OBS"):
            if words == ["END"]:
                stack.pop()
            elif words[0] == "LAYER" and len(words) == 3 and words[2] == ";":
                layer = words[1]
            elif SHAPE.match(line) and layer is not None:
                (ports[block[1]] if kind == "PORT" else obstructions).add(layer)
            else:
                raise LefError(f"{where}, cannot be read in {kind}")
            continue
        if words[0] == "END" and len(words) == 2:
            if words[1] == "LIBRARY" and not stack:
                ended = True
            elif block and block[1] == words[1]:
                stack.pop()
            else:
                raise LefError(f"{where}, closes nothing open")
        elif kind is None and words[0] == "MACRO" and len(words) == 2:
            macros.append(words[1])
            stack.append(("MACRO", words[1]))
        elif kind == "MACRO" and words[0] == "PIN" and len(words) == 2:
            ports.setdefault(words[1], set())
            stack.append(("PIN", words[1]))
        elif kind == "MACRO" and words == ["OBS"]:
            stack.append(("OBS", None))
            layer = None
        elif kind == "PIN" and words == ["PORT"]:
            stack.append(("PORT", block[1]))
            layer = None
        elif words[-1] == ";" and words[0] not in GEOMETRY:
            if kind == "MACRO" and words[0] == "SITE":
                site = words[1]
        else:
            raise LefError(f"{where}, cannot be read")
    if stack or not ended:
        raise LefError(f"{cell}: Magic's LEF ends inside {stack[-1][0] if stack else 'the library'}")
    if macros != [cell]:
        raise LefError(f"{cell}: Magic's LEF holds the macros {macros}, not {cell} alone")
    return site, ports, obstructions


def finish(text, cell, site):
    """Magic's LEF without the obsolete header line, after checking that it is a row cell's abstract."""
    found, ports, obstructions = structure(text, cell)
    if found != site:
        raise LefError(f"{cell}: Magic wrote SITE {found}, not {site}")
    for pin, layers in sorted(ports.items()):
        others = sorted(layers - {PIN_LAYER})
        if others:
            raise LefError(f"{cell}: PIN {pin} has PORT shapes on {', '.join(others)}, not on {PIN_LAYER} alone")
    others = sorted(obstructions - {PIN_LAYER})
    if others:
        raise LefError(f"{cell}: OBS holds {', '.join(others)}, not {PIN_LAYER} alone")
    return OBSOLETE.sub("", text)


# MAGIC
def generate(cell, gds, spice, output):
    gds, spice, output = Path(gds), Path(spice), Path(output)
    for path, what in ((gds, "layout"), (spice, "schematic")):
        if not path.is_file():
            raise LefError(f"{cell}: {what} {path} is missing")
    site = site_of(gds, cell)
    with tempfile.TemporaryDirectory(prefix=f"lef_{cell}_") as work:
        raw = Path(work) / f"{cell}.lef"
        environment = dict(os.environ, LEF_CELL=cell, LEF_GDS=str(gds.resolve()), LEF_SPICE=str(spice.resolve()),
                           LEF_SITE=site, LEF_OUT=str(raw))
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(SCRIPT)],
                             cwd=work, env=environment, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True, timeout=300)
        if run.returncode != 0 or not raw.is_file():
            raise LefError(f"{cell}: magic lef write failed\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        text = finish(raw.read_text(), cell, site)
    header = f"# Generated by python3 -m ebpcell.lefgen (Magic lef write) from {gds}; do not edit.\n"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(header + text)
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="LEF abstract of a cell by Magic")
    parser.add_argument("cell")
    parser.add_argument("gds")
    parser.add_argument("spice")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        generate(arguments.cell, arguments.gds, arguments.spice, arguments.output)
    except (LefError, subprocess.TimeoutExpired) as error:
        print(f"lefgen: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
