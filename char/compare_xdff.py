import dataclasses
import importlib.util
import sys
from pathlib import Path

from ebpcell import spice

from . import characterise, compare, compare_slice, plan
from .compare_slice import CompareError, cell_text, pending_keys
from .liberty import LibertyError, lef_area

ROOT = Path(__file__).resolve().parents[1]
CELL = "ebp_xdfrbpq_1"
XOR = "sg13g2_xor2_1"
FLOP = "sg13g2_dfrbpq_1"
NETLISTS = (CELL, XOR, FLOP)
PAIR = f"{XOR} + {FLOP}"
WRAPPERS = ROOT / "benches/xdff_kit_wrappers.spice"
LEAKAGE_DECK = ROOT / "benches/xdff_leakage.sp"
RECOVERY_DECK = ROOT / "benches/xdff_recovery.sp"
KIT_RECOVERY_DECK = ROOT / "benches/xdff_kit_recovery.sp"
PENDING = ROOT / "signoff/pending"
BEGIN = ".. BEGIN char.compare_xdff"
END = ".. END char.compare_xdff"

# SIDES
SIDES = {"ours": CELL, "pair": PAIR}

# TARGETS
GOAL = f"plan:goal:{CELL}."
WIDTH_KEY = f"ebpcell:goals:{CELL}.width_um"
PINS = ("A", "B")

# LEAKAGE WALK
# (A, B) of blocks 1 to 4 of benches/xdff_leakage.sp, after block 0 has stored 0 from 11. RESET_B is high.
WALK = ((0, 1), (0, 0), (1, 0), (1, 1))
READINGS = 2 * len(WALK)

LEAKAGE_FIGURES = tuple(f"{name}_{side}_{number}" for name in ("i", "early", "q")
                        for side in SIDES for number in range(READINGS))


def load_sizing():
    name = "ebp_xdfrbpq_1_sizing"
    if name not in sys.modules:
        specification = importlib.util.spec_from_file_location(name, ROOT / f"cells/{CELL}/sizing/sizing.py")
        module = importlib.util.module_from_spec(specification)
        sys.modules[name] = module
        specification.loader.exec_module(module)
    return sys.modules[name]


sizing = load_sizing()
ser = sizing.ser


def stored(state):
    a, b = state
    return a ^ b


# RECOVERY
@dataclasses.dataclass(frozen=True)
class Recovery:
    """RESET_B rising before a CLK rise that stores 1, searched as a setup of RESET_B.

    The first slice's search takes its bracket by kind, and Q rises when the release is in time.
    """
    kind: str = "setup"
    pin: str = "reset_b"
    edge: str = "rise"
    side: str = ""
    name: str = "recovery_reset_b"
    q_edge: str = "rise"


RECOVERY = Recovery()


# FILES
def netlists(folder):
    return compare_slice.netlists(folder, NETLISTS, WRAPPERS)


def areas(lefs):
    kit = compare.kit_lef()
    return {"ours": lef_area(Path(lefs) / f"{CELL}.lef", CELL), "pair": lef_area(kit, XOR) + lef_area(kit, FLOP)}


# CHECKS OF THE RUNS
def clock_energy(clock):
    """CLK energy per cycle in pJ of each side, the larger of the two levels held.

    benches/xdff_clock.sp prints the energies only when Q stayed at its rail through both windows.
    """
    return {"ours": max(clock[f"clk_energy_{level}"] for level in sizing.LEVELS),
            "pair": max(clock[f"kit_clk_energy_{level}"] for level in sizing.LEVELS)}


def leakage(figures, side, vdd):
    return compare_slice.leakage(figures, side, vdd, SIDES, WALK, stored)


# TABLE
Line = compare_slice.Line


def table(clock, ours, kit, recovery, energies, leakages, area, goal):
    """Every figure of both sides, with the plan's target for ebp_xdfrbpq_1 where it sets one."""
    found = [Line(WIDTH_KEY, "Area", "µm²", area["ours"], area["pair"], None, goal)]
    for row in sizing.rows(clock, ours, kit):
        if row.figure.startswith("CLK energy"):
            continue
        key, label, unit = compare_slice.described(row.figure, GOAL, PINS)
        found.append(Line(key, label, unit, row.ours, row.kit, None, row.bound, row.worst))
    ours_clear, kit_clear, phase = sizing.clear(clock)
    found.append(Line("", "RESET_B to Q, Q falling", "ns", ours_clear, kit_clear, None, None, f"CLK {phase}"))
    found.append(Line("", "Recovery, RESET_B rising", "ns", recovery["ours"], recovery["pair"], None))
    found.append(Line(f"{GOAL}clk_energy", "CLK internal energy per cycle", "pJ", energies["ours"],
                      energies["pair"], None, energies["pair"]))
    found.append(Line("", "Leakage", "pW", leakages["ours"], leakages["pair"], None))
    return found


# RUN
def measure(runner, cells, folder):
    """Clock and leakage runs side by side, then the setup, hold and recovery searches side by side."""
    folder = Path(folder)
    tally = ser.Tally()
    vdd = sizing.TYPICAL.vdd
    jobs = [sizing.clock_job(cells, CELL),
            spice.Job(LEAKAGE_DECK, sizing.TYPICAL, cells, LEAKAGE_FIGURES, tag="xdff_leakage")]
    results = runner.run(jobs)
    tally.add(results)
    clock = results[0].figures
    compare_slice.held(clock, CELL)
    energies = clock_energy(clock)
    leakages = {side: leakage(results[1].figures, side, vdd) for side in SIDES}

    searches = [ser.Search(CELL, sizing.TIMING_DECK, cells, sizing.CASES, ser.limits(clock)),
                ser.Search(FLOP, sizing.KIT_TIMING_DECK, cells, sizing.KIT_CASES, ser.limits(clock, "kit_")),
                ser.Search(f"{CELL}_recovery", RECOVERY_DECK, cells, (RECOVERY,), ser.limits(clock)),
                ser.Search(f"{FLOP}_recovery", KIT_RECOVERY_DECK, cells, (RECOVERY,), ser.limits(clock, "kit_"))]
    found = ser.Simulator(runner, tally, folder / "decks").requirements(searches)
    recovery = {"ours": found[f"{CELL}_recovery"][RECOVERY], "pair": found[f"{FLOP}_recovery"][RECOVERY]}
    return clock, found[CELL], found[FLOP], recovery, energies, leakages, tally


# DOCUMENT
def block(command, run, lines, tally):
    corner = sizing.TYPICAL
    text = [BEGIN,
            ".. Generated by python -m char.compare_xdff from the run named below. Edit outside these markers only.",
            ""]
    if lines is None:
        return "\n".join(text + [END])
    slew = plan.SLEWS[compare.SLEW_INDEX]
    load = plan.LOADS[compare.LOAD_INDEX]
    text += [f"The figures come from ``{command}``, run folder ``{run}``, at {compare.CORNER} ({corner.process}, "
             f"{corner.vdd:g} V, {corner.temp:g} C), with a slew of {slew:g} ns on every input and a load of "
             f"{load:g} pF on Q, in {tally.runs} ngspice runs that took {tally.cpu_seconds / 60:.1f} CPU-minutes.",
             "",
             f".. list-table:: {CELL} beside {PAIR}",
             "   :header-rows: 1",
             "",
             "   * - Figure", "     - Unit", f"     - {CELL}", f"     - {PAIR}", f"     - Target for {CELL}",
             "     - Met"]
    for line in lines:
        target = "" if line.bound is None else f"at most {cell_text(line.bound)}"
        met = "" if line.bound is None else ("yes" if line.met else "no")
        text += [f"   * - {line.label}", f"     - {line.unit}", f"     - {cell_text(line.ours)}",
                 f"     - {cell_text(line.pair)}", f"     - {target}", f"     - {met}"]
    text += ["", END]
    return "\n".join(text)


def fill(path, text):
    return compare_slice.fill(path, text, BEGIN, END)


def report(lines, ours, kit, recovery, clock, tally, out):
    out(f"{'figure':32} {'unit':4} {'ours':>9} {'pair':>9} {'bound':>9} {'worst side':>10}  status")
    for line in lines:
        bound = "" if line.bound is None else cell_text(line.bound)
        status = "" if line.bound is None else ("met" if line.met else "MISSED")
        out(f"{line.label:32} {line.unit:4} {cell_text(line.ours):>9} {cell_text(line.pair):>9} "
            f"{bound:>9} {line.worst:>10}  {status}")
    out("")
    out("Setup, hold and recovery of every case, ns")
    out(f"{'case':>22} {'Q':>5} {CELL:>14}")
    for case in sizing.CASES:
        out(f"{case.name:>22} {case.q_edge:>5} {ours[case]:>14.4f}")
    for case in sizing.KIT_CASES:
        out(f"{FLOP + ' ' + case.name:>22} {case.q_edge:>5} {kit[case]:>14.4f}")
    out(f"{'recovery_reset_b':>22} {'rise':>5} {recovery['ours']:>14.4f}")
    out(f"{FLOP + ' recovery':>22} {'rise':>5} {recovery['pair']:>14.4f}")
    out("")
    out(f"{XOR} delays, ns")
    for arc in sorted({case.xor_arc for case in sizing.CASES}):
        out(f"{arc:>22} {clock[arc]:>11.4f}")
    out(f"RESET_B to Q, ns: ours {clock['clear_high']:.4f} with CLK high and {clock['clear_low']:.4f} with CLK low, "
        f"{FLOP} {clock['kit_clear_high']:.4f} and {clock['kit_clear_low']:.4f}")
    out("")
    for text in tally.lines():
        out(text)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments, command = compare_slice.options(argv, CELL, "compare_xdff")
    try:
        if characterise.corner_of(compare.CORNER) != sizing.TYPICAL:
            raise CompareError(f"the sizing tool's corner {sizing.TYPICAL} is not {compare.CORNER}")
        cells = netlists(arguments.netlists)
        area = areas(arguments.lef)
        goal = compare_slice.area_goal(cell=CELL)
        keys = pending_keys(arguments.pending)
        # Refuse a document without markers before the run rather than after it.
        fill(arguments.out, block(command, arguments.run, None, None))
        runner = spice.Runner(Path(arguments.run) / "runs", workers=arguments.workers)
        clock, ours, kit, recovery, energies, leakages, tally = measure(runner, cells, arguments.run)
        lines = table(clock, ours, kit, recovery, energies, leakages, area, goal)
        text = fill(arguments.out, block(command, arguments.run, lines, tally))
    except (CompareError, characterise.CharacteriseError, LibertyError, spice.SpiceError,
            ser.SearchError) as error:
        print(f"compare_xdff: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    report(lines, ours, kit, recovery, clock, tally, print)
    return compare_slice.verdict(lines, keys, "compare_xdff")


if __name__ == "__main__":
    sys.exit(main())
