import argparse
import dataclasses
import hashlib
import importlib.util
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from ebpcell import spice  # noqa: E402


def load_ser_sizing():
    """The first slice's sizing tool, under the module name that char.compare_slice also gives it."""
    name = "ebp_ser2_1_sizing"
    if name not in sys.modules:
        specification = importlib.util.spec_from_file_location(name, REPO / "cells/ebp_ser2_1/sizing/sizing.py")
        module = importlib.util.module_from_spec(specification)
        sys.modules[name] = module
        specification.loader.exec_module(module)
    return sys.modules[name]


ser = load_ser_sizing()

CELL = "ebp_xdfrbpq_1"
SCHEMATIC = REPO / f"cells/{CELL}/{CELL}.spice"
BENCHES = REPO / "benches"
CLOCK_DECK = BENCHES / "xdff_clock.sp"
TIMING_DECK = BENCHES / "xdff_timing.sp"
# sg13g2_dfrbpq_1 on D is timed by the first slice's kit deck, whose cases are those of any D flip-flop.
KIT_TIMING_DECK = ser.KIT_TIMING_DECK
KIT_CASES = ser.KIT_CASES
BUILD = REPO / "build/xdff_sizing"
TYPICAL = ser.TYPICAL
WORKERS = 3

# WIDTH RANGES
# One finger per device, lengths at 0.13 um, within the rows of pcells/ebp/frame.py (N_ROOM and P_ROOM),
# as for the first slice.
NMOS = ser.NMOS
PMOS = ser.PMOS

# TARGETS
CLOCK_TO_Q_BOUND = ser.CLOCK_TO_Q_BOUND
HOLD_ALLOWANCE = ser.HOLD_ALLOWANCE
EDGES = ser.EDGES
OPPOSITE = ser.OPPOSITE
LEVELS = (0, 1)
PHASES = ("high", "low")


# CASES
@dataclasses.dataclass(frozen=True)
class Case:
    """One setup or hold search of A or B, with the level held on the other pin.

    The names kind, pin, edge, side, name and q_edge are those that the first slice's search and
    worst_side read.
    """
    kind: str
    pin: str
    edge: str
    side: str = ""

    @property
    def name(self):
        return "_".join(part for part in (self.kind, self.pin, self.edge, self.side) if part)

    @property
    def other(self):
        """The level of the other pin, which is 1 when the XOR inverts this pin's edge."""
        match = re.fullmatch(r"([ab])_([01])", self.side)
        if not match or match.group(1) == self.pin:
            raise ValueError(f"case {self.name}: the side state names the other pin and its level")
        return int(match.group(2))

    @property
    def x_edge(self):
        """The edge that A ^ B makes, which the kit pair's D sees."""
        return self.edge if self.other == 0 else OPPOSITE[self.edge]

    @property
    def q_edge(self):
        """A setup case stores the new level, and a hold case the old one, which Q moves to."""
        return self.x_edge if self.kind == "setup" else OPPOSITE[self.x_edge]

    @property
    def xor_arc(self):
        """sg13g2_xor2_1's figure in benches/xdff_clock.sp for the same pin, edge and side state."""
        return f"xor_{self.pin}_{self.edge}_{self.side}"


SIDES = {"a": ("b_0", "b_1"), "b": ("a_0", "a_1")}
PINS = tuple(SIDES)
CASES = tuple(Case(kind, pin, edge, side) for kind in ("setup", "hold") for pin in PINS
              for edge in EDGES for side in SIDES[pin])

CLOCK_FIGURES = (
    "clk_q_rise", "clk_q_fall", "kit_clk_q_rise", "kit_clk_q_fall", "q_ahead_of_rise", "q_ahead_of_fall",
    "clk_cap_rise", "clk_cap_fall", "kit_clk_cap_rise", "kit_clk_cap_fall",
) + tuple(f"{prefix}clk_energy_{level}" for prefix in ("", "kit_") for level in LEVELS) \
  + tuple(f"{prefix}clear_{phase}" for prefix in ("", "kit_") for phase in PHASES) \
  + tuple(sorted({case.xor_arc for case in CASES}))


# WIDTHS AND NETLISTS
def schematic_widths(text=None):
    """{device: width in um} of every transistor of the schematic."""
    text = SCHEMATIC.read_text() if text is None else text
    widths = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            width = re.search(r"\sw=([\d.]+)u", line)
            if not width:
                raise ValueError(f"device {words[0]} has no width in um")
            widths[words[0]] = float(width.group(1))
    return widths


def outside(widths, text=None):
    """The devices whose width is outside the range for their type, as NAME=WIDTH."""
    text = SCHEMATIC.read_text() if text is None else text
    kinds = {line.split()[0]: line.split()[5] for line in text.splitlines() if line.split()[:1] and
             line.split()[0].startswith("XM")}
    problems = []
    for name, width in widths.items():
        if name not in kinds:
            problems.append(f"{name}: no such device")
            continue
        low, high = NMOS if kinds[name].endswith("nmos") else PMOS
        if not low - 1e-9 <= width <= high + 1e-9:
            problems.append(f"{name}={width:g}")
    return problems


def schematic_text(widths, text=None):
    text = SCHEMATIC.read_text() if text is None else text
    problems = outside(widths, text)
    if problems:
        raise ValueError(f"outside the width ranges: {' '.join(problems)}")
    return spice.resize(text, {name: {"w": width} for name, width in widths.items()})


def tag(widths):
    text = " ".join(f"{name}={widths[name]:.3f}" for name in sorted(widths))
    return hashlib.sha1(text.encode()).hexdigest()[:10]


def netlist(widths, folder=BUILD / "netlists"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}_{tag(widths)}.spice"
    path.write_text(schematic_text(widths))
    return path


def changes(widths, base=None):
    """(device, old, new) for every device whose width differs from the committed schematic."""
    base = schematic_widths() if base is None else base
    return [(name, base[name], widths[name]) for name in base if abs(widths[name] - base[name]) > 1e-9]


# CLOCK FIGURES
def clock_job(cells, name):
    return spice.Job(CLOCK_DECK, TYPICAL, cells, CLOCK_FIGURES, tag=f"xdff_clock_{name}")


def clock_faults(figures):
    """The first slice's CLK to Q, capacitance and late-Q screen, and CLK energy at each stored level."""
    faults = ser.clock_faults(figures)
    for level in LEVELS:
        ours, kit = figures[f"clk_energy_{level}"], figures[f"kit_clk_energy_{level}"]
        if not ours <= kit:
            faults.append(f"CLK energy with Q = {level} {ours * 1e3:.2f} fJ over {kit * 1e3:.2f} fJ")
    return faults


# TARGET ROWS
def rows(clock, ours, kit):
    """Every target as a row of the first slice's kind: ours, the kit's and the bound."""
    table = []
    for edge in EDGES:
        table.append(ser.Row(f"CLK to Q {edge}", clock[f"clk_q_{edge}"], clock[f"kit_clk_q_{edge}"],
                             CLOCK_TO_Q_BOUND * clock[f"kit_clk_q_{edge}"]))
    kit_requirement = ser.kit_values(kit)
    for pin in PINS:
        for edge in EDGES:
            sides = [case for case in CASES if case.kind == "setup" and case.pin == pin and case.edge == edge]
            ours_path = {case: ours[case] + clock[f"clk_q_{case.q_edge}"] for case in sides}
            pair_path = {case: clock[case.xor_arc] + kit_requirement[("setup", case.x_edge)]
                         + clock[f"kit_clk_q_{case.q_edge}"] for case in sides}
            value, case = ser.worst_side(ours_path, "setup", pin, edge)
            pair, _ = ser.worst_side(pair_path, "setup", pin, edge)
            table.append(ser.Row(f"{pin.upper()} {edge} setup + CLK to Q", value, pair, pair, case.side))
    for pin in PINS:
        for edge in EDGES:
            sides = [case for case in CASES if case.kind == "hold" and case.pin == pin and case.edge == edge]
            value, case = ser.worst_side({one: ours[one] for one in sides}, "hold", pin, edge)
            kit_hold = max(kit_requirement[("hold", one.x_edge)] for one in sides)
            table.append(ser.Row(f"{pin.upper()} {edge} hold", value, kit_hold, kit_hold + HOLD_ALLOWANCE, case.side))
    for edge in EDGES:
        table.append(ser.Row(f"CLK capacitance {edge}", clock[f"clk_cap_{edge}"], clock[f"kit_clk_cap_{edge}"],
                             clock[f"kit_clk_cap_{edge}"]))
    for level in LEVELS:
        table.append(ser.Row(f"CLK energy Q = {level}", clock[f"clk_energy_{level}"],
                             clock[f"kit_clk_energy_{level}"], clock[f"kit_clk_energy_{level}"]))
    return table


def clear(clock):
    """(ours, kit, phase) of RESET_B falling to Q falling, each the slower of CLK high and CLK low."""
    ours = max((clock[f"clear_{phase}"], phase) for phase in PHASES)
    kit = max(clock[f"kit_clear_{phase}"] for phase in PHASES)
    return ours[0], kit, ours[1]


def target_table(table):
    lines = [f"{'figure':>32} {'ours':>9} {'kit':>9} {'bound':>9} {'worst side':>10} {'status':>7}"]
    for row in table:
        scale = 1e3
        lines.append(f"{row.figure:>32} {row.ours * scale:>9.1f} {row.kit * scale:>9.1f} {row.bound * scale:>9.1f} "
                     f"{row.worst:>10} {'met' if row.met else 'MISSED':>7}")
    lines.append("Times in ps, capacitances in fF and energies in fJ. For setup + CLK to Q the kit column is "
                 "the kit pair's path.")
    return "\n".join(lines)


# CHECK
def check(runner, widths, out):
    tally = ser.Tally()
    cells = (netlist(widths), spice.kit_cells())
    result = runner.run([clock_job(cells, tag(widths))])[0]
    tally.add([result])
    clock = result.figures
    simulator = ser.Simulator(runner, tally, BUILD / "decks")
    ours_search = ser.Search(tag(widths), TIMING_DECK, cells, CASES, ser.limits(clock))
    kit_search = ser.Search("kit", KIT_TIMING_DECK, (spice.kit_cells(),), KIT_CASES, ser.limits(clock, "kit_"))
    found = simulator.requirements([ours_search, kit_search])
    ours, kit = found[tag(widths)], found["kit"]
    table = rows(clock, ours, kit)

    moved = changes(widths)
    out(f"Check of {CELL} on the schematic at {TYPICAL}, "
        + ("the committed widths" if not moved else
           "widths changed: " + " ".join(f"{name} {old:g}->{new:g}" for name, old, new in moved)))
    out(target_table(table))
    out("")
    ours_clear, kit_clear, phase = clear(clock)
    out(f"RESET_B to Q falling: ours {clock['clear_high'] * 1e3:.1f} ps with CLK high, "
        f"{clock['clear_low'] * 1e3:.1f} ps with CLK low; sg13g2_dfrbpq_1 {clock['kit_clear_high'] * 1e3:.1f} "
        f"and {clock['kit_clear_low'] * 1e3:.1f} ps; slower {ours_clear * 1e3:.1f} against {kit_clear * 1e3:.1f} ps "
        f"({ours_clear / kit_clear:.3f} x)")
    out("")
    out("Setup and hold of every case (ps)")
    out(f"{'case':>22} {'Q':>5} {'ours':>8}")
    for case in CASES:
        out(f"{case.name:>22} {case.q_edge:>5} {ours[case] * 1e3:>8.1f}")
    for case in KIT_CASES:
        out(f"{'sg13g2_dfrbpq_1 ' + case.name:>22} {case.q_edge:>5} {kit[case] * 1e3:>8.1f}")
    out("")
    out("sg13g2_xor2_1 delays (ps)")
    for arc in sorted({case.xor_arc for case in CASES}):
        out(f"{arc:>22} {clock[arc] * 1e3:>8.1f}")
    out(f"Q late in the low phases: {clock['q_ahead_of_rise']:.4f} and {clock['q_ahead_of_fall']:.4f} VDD")
    out("")
    for line in tally.lines():
        out(line)
    missed = [row for row in table if not row.met]
    for row in missed:
        out(f"MISSED {row.figure}")
    out("every target met" if not missed else f"{len(missed)} targets missed")
    return not missed


# MODES
def parse_width(text):
    match = re.fullmatch(r"(XM\w+)=([\d.]+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not DEVICE=WIDTH in um")
    return match.group(1), float(match.group(2))


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Sizing check of {CELL} on the schematic")
    parser.add_argument("mode", choices=["check"])
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--width", type=parse_width, action="append", default=[], metavar="DEVICE=UM",
                        help="try a device at another width; repeat for more devices")
    parser.add_argument("--write", action="store_true", help="write the tried widths into the schematic")
    parser.add_argument("--output", type=Path, help="also write what is printed to this file")
    arguments = parser.parse_args(argv)

    lines = []

    def out(text):
        print(text, flush=True)
        lines.append(text)

    try:
        widths = schematic_widths() | dict(arguments.width)
        problems = outside(widths)
        if problems:
            raise SystemExit(f"outside the width ranges: {' '.join(problems)}")
        runner = spice.Runner(BUILD / "runs", arguments.workers)
        good = check(runner, widths, out)
        if arguments.write:
            SCHEMATIC.write_text(schematic_text(widths))
            out(f"wrote {SCHEMATIC.relative_to(REPO)}")
    except (spice.SpiceError, ser.SearchError) as error:
        out(f"ERROR {error}")
        good = None
    finally:
        if arguments.output:
            arguments.output.parent.mkdir(parents=True, exist_ok=True)
            arguments.output.write_text("\n".join(lines) + "\n")
    return 0 if good else (2 if good is None else 1)


if __name__ == "__main__":
    sys.exit(main())
