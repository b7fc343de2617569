import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import reader, tables  # noqa: E402
from ebpcell import spice  # noqa: E402

LIBERTY = ROOT / "lib/ebpcell_slow_1p08V_125C.lib"
SLEW = 0.3294
LOAD = 0.0648

# ARCS OF THE DECK
# Each printed delay, with the Liberty arc (related pin, when) and table that holds it.
ARCS = {
    "d_a_rise_b0": ("A", "!B", "cell_rise"),
    "d_a_fall_b0": ("A", "!B", "cell_fall"),
    "d_a_rise_b1": ("A", "B", "cell_fall"),
    "d_a_fall_b1": ("A", "B", "cell_rise"),
    "d_b_rise_a0": ("B", "!A", "cell_rise"),
    "d_b_fall_a0": ("B", "!A", "cell_fall"),
    "d_b_rise_a1": ("B", "A", "cell_fall"),
    "d_b_fall_a1": ("B", "A", "cell_rise"),
}


def liberty_delay(cell, pin, when, table_name):
    matches = [timing for timing in cell.child("pin", "X").children("timing")
               if timing.attributes.get("related_pin") == pin and timing.attributes.get("when") == when]
    if len(matches) != 1:
        raise reader.ReadError(f"{len(matches)} arcs from {pin} when {when} in {LIBERTY.name}")
    groups = matches[0].children(table_name)
    if len(groups) != 1:
        raise reader.ReadError(f"arc from {pin} when {when} has {len(groups)} {table_name} tables")
    first, second, values = reader.table(groups[0])
    return tables.lookup(first, second, values, SLEW, LOAD)


def ratios(log_text, liberty):
    cell = liberty.child("cell", "ebp_xor2_1")
    measured = spice.figures(log_text, list(ARCS), "xor_cold run.log")
    return {name: measured[name] / liberty_delay(cell, *ARCS[name]) for name in ARCS}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cold_over_liberty: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        log_text = (Path(folder) / "run.log").read_text()
        found = ratios(log_text, reader.read(LIBERTY))
    except (OSError, spice.SpiceError, reader.ReadError, tables.TableError) as error:
        print(f"cold_over_liberty: {error}", file=sys.stderr)
        return 1
    for name, ratio in found.items():
        print(f"ratio_{name[2:]} = {ratio:.4f}")
    print(f"cold_over_liberty = {max(found.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
