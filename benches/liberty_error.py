import dataclasses
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import reader  # noqa: E402
from ebpcell import spice  # noqa: E402

SPECIFICATION = ROOT / "signoff/ebpcell.limits.toml"
CONFIGURATION = ROOT / "signoff/ebpcell.toml"
# A table entry passes within 5 % of the simulated value or 2 ps, whichever is larger.
ALLOWANCE_SHARE = 0.05
ALLOWANCE_NS = 0.002


class LibertyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Entry:
    """A Liberty table entry and the bench figures, in ns, whose largest it must match."""
    figures: tuple
    cell: str
    pin: str
    related: str
    timing_type: str
    table: str
    first: float
    second: float
    when: str | None = None


# ENTRIES OF EACH BENCH
ENTRIES = {
    "xdff_removal": {
        "removal": Entry(("removal_1_1", "removal_1_0", "removal_0_1", "removal_0_0"), "ebp_xdfrbpq_1", "RESET_B", "CLK",
                         "removal_rising", "rise_constraint", 2.5074, 0.0186),
    },
    "ser_hold": {
        "d0_fall": Entry(tuple(f"hold_d0_fall_d1_{level}_{sense}" for level in (0, 1) for sense in ("changing", "kept")),
                         "ebp_ser2_1", "D0", "CLK", "hold_rising", "fall_constraint", 0.0186, 0.0186),
        "s_fall": Entry(tuple(f"hold_s_fall_{state}_{sense}" for state in ("d0_0_d1_1", "d0_1_d1_0")
                              for sense in ("changing", "kept")),
                        "ebp_ser2_1", "S", "CLK", "hold_rising", "fall_constraint", 0.0186, 0.0186),
        "d1_rise": Entry(tuple(f"hold_d1_rise_d0_{level}_{sense}" for level in (0, 1) for sense in ("changing", "kept")),
                         "ebp_ser2_1", "D1", "CLK", "hold_rising", "rise_constraint", 0.0186, 2.5074),
    },
    "ser_clock_load": {
        "q_rise": Entry(("q_rise",), "ebp_ser2_1", "Q", "CLK", "rising_edge", "cell_rise", 0.0186, 0.3),
        "q_fall": Entry(("q_fall",), "ebp_ser2_1", "Q", "CLK", "rising_edge", "cell_fall", 0.0186, 0.3),
    },
    "xor_settled": {
        "a_fall_b1": Entry(("a_fall_b1",), "ebp_xor2_1", "X", "A", "combinational", "cell_rise", 0.0186, 0.001, "B"),
        "b_fall_a1": Entry(("b_fall_a1",), "ebp_xor2_1", "X", "B", "combinational", "cell_rise", 0.0186, 0.001, "A"),
    },
}


# LIBERTY
def liberty_path(corner, specification=SPECIFICATION, configuration=CONFIGURATION):
    """Our Liberty of a corner, as the signoff configuration lists it."""
    corners = []
    for path in (specification, configuration):
        try:
            corners += tomllib.loads(Path(path).read_text()).get("corner", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise LibertyError(f"{path} cannot be read: {error}") from None
    matches = [entry for entry in corners if entry.get("name") == corner]
    if len(matches) != 1:
        raise LibertyError(f"corner {corner} is not in the signoff configuration")
    libs = matches[0].get("lib", [])
    if len(libs) != 1:
        raise LibertyError(f"corner {corner} lists {len(libs)} Liberty files, not one")
    return ROOT / libs[0]


def grid_index(values, wanted, name):
    found = [index for index, value in enumerate(values) if abs(value - wanted) < 1e-9]
    if len(found) != 1:
        raise LibertyError(f"{wanted:g} is not a point of {name}")
    return found[0]


def table_value(liberty, entry):
    cell = liberty.child("cell", entry.cell)
    pin = cell.child("pin", entry.pin)
    timings = [timing for timing in pin.children("timing")
               if timing.attributes.get("related_pin") == entry.related
               and timing.attributes.get("timing_type") == entry.timing_type
               and timing.attributes.get("when") == entry.when]
    if len(timings) != 1:
        raise LibertyError(f"{entry.cell}: {len(timings)} {entry.timing_type} arcs from {entry.related} to {entry.pin}")
    tables = timings[0].children(entry.table)
    if len(tables) != 1:
        raise LibertyError(f"{entry.cell}: {entry.timing_type} from {entry.related} has {len(tables)} {entry.table}")
    first, second, values = reader.table(tables[0])
    if second is None:
        raise LibertyError(f"{entry.cell}: {entry.table} of {entry.timing_type} has one index")
    return values[grid_index(first, entry.first, "index_1")][grid_index(second, entry.second, "index_2")]


# ERRORS
def error(table, simulated):
    """How far a table entry lies from the simulated value, over what it may lie."""
    return abs(table - simulated) / max(ALLOWANCE_SHARE * abs(simulated), ALLOWANCE_NS)


def errors(bench, log_text, liberty):
    if bench not in ENTRIES:
        raise LibertyError(f"no entries for bench {bench}")
    entries = ENTRIES[bench]
    names = [name for entry in entries.values() for name in entry.figures]
    measured = spice.figures(log_text, names, f"{bench} run.log")
    found = {}
    for key, entry in entries.items():
        simulated = max(measured[name] for name in entry.figures)
        table = table_value(liberty, entry)
        found[key] = (table, simulated, error(table, simulated))
    return found


def main():
    folder, corner = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_CORNER")
    if len(sys.argv) != 2 or not folder or not corner:
        print("liberty_error: give the bench, with SIGNOFF_DIR and SIGNOFF_CORNER set", file=sys.stderr)
        return 1
    bench = sys.argv[1]
    try:
        log_text = (Path(folder) / "run.log").read_text()
        found = errors(bench, log_text, reader.read(liberty_path(corner)))
    except (OSError, spice.SpiceError, reader.ReadError, LibertyError) as failure:
        print(f"liberty_error: {failure}", file=sys.stderr)
        return 1
    for key, (table, simulated, ratio) in found.items():
        print(f"table_{key} = {table:.6g}")
        print(f"simulated_{key} = {simulated:.6g}")
        print(f"error_{key} = {ratio:.4f}")
    print(f"error = {max(ratio for _, _, ratio in found.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
