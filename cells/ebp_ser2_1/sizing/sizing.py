import argparse
import dataclasses
import hashlib
import itertools
import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from ebpcell import spice  # noqa: E402

SCHEMATIC = REPO / "cells/ebp_ser2_1/ebp_ser2_1.spice"
BENCHES = REPO / "benches"
CLOCK_DECK = BENCHES / "ser_clock.sp"
TIMING_DECK = BENCHES / "ser_timing.sp"
KIT_TIMING_DECK = BENCHES / "ser_kit_timing.sp"
BUILD = REPO / "build/ser_sizing"
TYPICAL = spice.Corner("tt", 1.20, 25)

# LAYOUT RANGES
# Widths in um of one finger, as the layout draws them. Lengths stay at 0.13 um.
NMOS = (0.30, 0.58)
PMOS = (0.30, 0.97)

# WIDTH GROUPS
DEVICES = {
    "input_n": ("XMNS", "XMND0", "XMND1"),
    "input_p": ("XMPS", "XMPD0", "XMPD1"),
    "select_n": ("XMNG0", "XMNG1"),
    "select_p": ("XMPG0", "XMPG1"),
    "clock_n": ("XMNC",),
    "clock_p": ("XMPC",),
    "buffer_n": ("XMNCC",),
    "buffer_p": ("XMPCC",),
    "master_gate_n": ("XMNMT",),
    "master_gate_p": ("XMPMT",),
    "master_inverter_n": ("XMNMI",),
    "master_inverter_p": ("XMPMI",),
    "slave_gate_n": ("XMNST",),
    "slave_gate_p": ("XMPST",),
    "slave_inverter_n": ("XMNSI",),
    "slave_inverter_p": ("XMPSI",),
    "feedback_n": ("XMNMF", "XMNMC", "XMNSF", "XMNSC"),
    "feedback_p": ("XMPMC", "XMPMF", "XMPSC", "XMPSF"),
    "output_n": ("XMNQ",),
    "output_p": ("XMPQ",),
}
RANGES = {key: NMOS if key.endswith("_n") else PMOS for key in DEVICES}
# A second output finger is a repeated instance line, never m=, which ngspice can drop on a subcircuit.
SECOND_FINGER = {"XMNQ": "XMNQ2", "XMPQ": "XMPQ2"}

# TARGETS
CLOCK_TO_Q_BOUND = 1.10
HOLD_ALLOWANCE = 0.02
# A setup or hold point passes when Q has crossed 50 % by this share of the settled CLK to Q, and sits
# within LATE_SHARE of its rail when it is read again late in the cycle.
PUSHOUT = 1.10
LATE_SHARE = 0.1

# SEARCH
# Data-to-clock times in ns. The first end of each bracket must fail and the second must pass.
SETUP_BRACKET = (-0.2, 0.6)
HOLD_BRACKET = (-0.4, 0.4)
RESOLUTION = 0.001
STEPS_MAX = 12

# SWEEP STAGES
# The sweep starts with every device at its layout limit except the clocked feedback inverters, which
# take the least width, since they only hold a latch while its gate is shut. Each stage varies its
# own widths and holds the rest at the previous stage's pick. CLK to Q is the tightest target. The master
# comes first, since a smaller master gate takes load off cn, cp and mb, and the output is refitted
# last, once the other stages have moved the loads on sb.
START = {key: RANGES[key][1] for key in DEVICES} | {"feedback_n": 0.30, "feedback_p": 0.30, "fingers": 1}
STAGES = {
    "master": {
        "master_gate_n": [0.30, 0.42, 0.58],
        "master_gate_p": [0.30, 0.45, 0.64],
        "master_inverter_n": [0.30, 0.42, 0.58],
        "master_inverter_p": [0.45, 0.64, 0.97],
    },
    "input": {
        "input_n": [0.30, 0.42, 0.58],
        "input_p": [0.30, 0.45, 0.64],
        "select_n": [0.30, 0.42, 0.58],
        "select_p": [0.30, 0.45, 0.64],
    },
    "output": {
        "output_n": [0.42, 0.50, 0.58],
        "output_p": [0.64, 0.72, 0.80, 0.88, 0.97],
    },
    "slave": {
        "slave_gate_n": [0.42, 0.50, 0.58],
        "slave_gate_p": [0.30, 0.45, 0.64, 0.80, 0.97],
        "slave_inverter_n": [0.42, 0.50, 0.58],
        "slave_inverter_p": [0.64, 0.80, 0.97],
    },
    "clock": {
        "clock_n": [0.42, 0.50, 0.58],
        "clock_p": [0.30, 0.45, 0.64, 0.80, 0.97],
        "buffer_n": [0.30, 0.42, 0.58],
        "buffer_p": [0.30, 0.45, 0.64, 0.97],
    },
    "output refit": {
        "output_n": [0.42, 0.50, 0.58],
        "output_p": [0.64, 0.72, 0.80, 0.88, 0.97],
    },
}

EDGES = ("rise", "fall")
OPPOSITE = {"rise": "fall", "fall": "rise"}


# CASES
@dataclasses.dataclass(frozen=True)
class Case:
    """One setup or hold search: a pin, its edge, and the levels held on the other pins."""
    kind: str
    pin: str
    edge: str
    side: str = ""

    @property
    def name(self):
        return "_".join(part for part in (self.kind, self.pin, self.edge, self.side) if part)

    @property
    def x_edge(self):
        """The edge that the multiplexer's output makes, which the kit pair's D sees."""
        if self.pin != "s":
            return self.edge
        before, after = (self.side[0], self.side[1]) if self.edge == "rise" else (self.side[1], self.side[0])
        if before == after:
            raise ValueError(f"case {self.name}: S moves nothing when D0 = D1")
        return "rise" if after == "1" else "fall"

    @property
    def q_edge(self):
        """A setup case stores the new level, and a hold case the old one, which Q moves to."""
        return self.x_edge if self.kind == "setup" else OPPOSITE[self.x_edge]

    @property
    def mux_arc(self):
        """sg13g2_mux2_1's figure in benches/ser_clock.sp for the same pin, edge and side state."""
        pin = {"d0": "a0", "d1": "a1", "s": "s"}[self.pin]
        side = self.side.replace("d0_", "a0_").replace("d1_", "a1_")
        return f"mux_{pin}_{self.edge}_{side}"


SIDES = {"d0": ("d1_0", "d1_1"), "d1": ("d0_0", "d0_1"), "s": ("01", "10")}
PINS = tuple(SIDES)
CASES = tuple(Case(kind, pin, edge, side) for kind in ("setup", "hold") for pin in PINS
              for edge in EDGES for side in SIDES[pin])
KIT_CASES = tuple(Case(kind, "d", edge) for kind in ("setup", "hold") for edge in EDGES)
BRACKETS = {"setup": SETUP_BRACKET, "hold": HOLD_BRACKET}

CLOCK_FIGURES = (
    "clk_q_rise", "clk_q_fall", "kit_clk_q_rise", "kit_clk_q_fall", "q_ahead_of_rise", "q_ahead_of_fall",
    "clk_cap_rise", "clk_cap_fall", "kit_clk_cap_rise", "kit_clk_cap_fall",
) + tuple(sorted({case.mux_arc for case in CASES}))


def search_figures(cases):
    return tuple(f"{prefix}_{case.name}" for prefix in ("at_limit", "at_late") for case in cases)


# SIZES AND NETLISTS
def outside(sizes):
    problems = [f"{key}={sizes[key]:g}" for key in DEVICES
                if not RANGES[key][0] - 1e-9 <= sizes[key] <= RANGES[key][1] + 1e-9]
    if sizes.get("fingers") not in (1, 2):
        problems.append(f"fingers={sizes.get('fingers')}")
    return problems


def devices(sizes):
    return {name: {"w": sizes[key]} for key, names in DEVICES.items() for name in names}


def with_fingers(text, fingers):
    """The netlist with the output inverter's devices repeated once per extra finger."""
    if fingers == 1:
        return text
    lines = []
    for line in text.splitlines():
        lines.append(line)
        words = line.split()
        if words and words[0] in SECOND_FINGER:
            lines.append(SECOND_FINGER[words[0]] + line[len(words[0]):])
    return "\n".join(lines) + "\n"


def schematic_text(sizes, text=None):
    problems = outside(sizes)
    if problems:
        raise ValueError(f"outside the layout ranges: {' '.join(problems)}")
    text = SCHEMATIC.read_text() if text is None else text
    plain = "\n".join(line for line in text.splitlines() if line.split()[:1] not in
                      [[name] for name in SECOND_FINGER.values()]) + "\n"
    return with_fingers(spice.resize(plain, devices(sizes)), sizes["fingers"])


def schematic_sizes(text=None):
    text = SCHEMATIC.read_text() if text is None else text
    widths = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            width = re.search(r"\sw=([\d.]+)u", line)
            if not width:
                raise ValueError(f"device {words[0]} has no width in um")
            widths[words[0]] = float(width.group(1))
    sizes = {}
    for key, names in DEVICES.items():
        found = {widths.get(name) for name in names}
        if None in found or len(found) != 1:
            raise ValueError(f"group {key} ({' '.join(names)}) does not share one width: {sorted(found, key=str)}")
        sizes[key] = found.pop()
    sizes["fingers"] = 2 if all(name in widths for name in SECOND_FINGER.values()) else 1
    return sizes


def tag(sizes):
    text = " ".join(f"{key}={sizes[key]:.2f}" for key in DEVICES) + f" fingers={sizes['fingers']}"
    return hashlib.sha1(text.encode()).hexdigest()[:10]


def netlist(sizes, folder=BUILD / "netlists"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"ebp_ser2_1_{tag(sizes)}.spice"
    path.write_text(schematic_text(sizes))
    return path


def total_width(sizes):
    """Gate width of the whole cell in um, which sets its area, CLK load and switching energy."""
    return sum(sizes[key] * len(names) for key, names in DEVICES.items()) + \
        (sizes["fingers"] - 1) * (sizes["output_n"] + sizes["output_p"])


def size_text(sizes, keys=None):
    keys = list(DEVICES) + ["fingers"] if keys is None else keys
    return " ".join(f"{key}={sizes[key]:g}" for key in keys)


# DECK PARAMETERS
def with_parameters(text, values):
    """The deck with the named .param lines set to the given times in ns."""
    found = set()
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = re.match(r"^\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in values:
            found.add(match.group(1))
            lines[index] = f".param {match.group(1)}={values[match.group(1)]:.6f}n"
    absent = sorted(set(values) - found)
    if absent:
        raise spice.SpiceError(f"no .param {' '.join(absent)} in the deck")
    return "\n".join(lines) + "\n"


# CLOCK FIGURES
def clock_job(cells, name):
    return spice.Job(CLOCK_DECK, TYPICAL, cells, CLOCK_FIGURES, tag=f"ser_clock_{name}")


def clock_faults(figures):
    faults = []
    # Q in shares of VDD, late in the low phase before the edge that should move it
    if not figures["q_ahead_of_rise"] < LATE_SHARE:
        faults.append(f"Q at {figures['q_ahead_of_rise']:.2f} VDD before the CLK edge that stores 1")
    if not figures["q_ahead_of_fall"] > 1 - LATE_SHARE:
        faults.append(f"Q at {figures['q_ahead_of_fall']:.2f} VDD before the CLK edge that stores 0")
    for edge in EDGES:
        ours, kit = figures[f"clk_q_{edge}"], figures[f"kit_clk_q_{edge}"]
        if not ours <= CLOCK_TO_Q_BOUND * kit:
            faults.append(f"CLK to Q {edge} {ours * 1e3:.1f} ps over {CLOCK_TO_Q_BOUND:g} x {kit * 1e3:.1f} ps")
        ours, kit = figures[f"clk_cap_{edge}"], figures[f"kit_clk_cap_{edge}"]
        if not ours <= kit:
            faults.append(f"CLK capacitance {edge} {ours * 1e3:.2f} fF over {kit * 1e3:.2f} fF")
    return faults


def clock_to_q_ratio(figures):
    return max(figures[f"clk_q_{edge}"] / figures[f"kit_clk_q_{edge}"] for edge in EDGES)


# SEARCH
class SearchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Search:
    """The setup and hold cases of one flip-flop, run in one deck, with Q's CLK to Q limits in ns."""
    name: str
    deck: Path
    cells: tuple
    cases: tuple
    limits: tuple

    def job(self, points, step, folder):
        values = dict(self.limits) | {case.name: points[case] for case in self.cases}
        text = with_parameters(Path(self.deck).read_text(), values)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{Path(self.deck).stem}_{self.name}_{step}.sp"
        path.write_text(f"* generated by cells/ebp_ser2_1/sizing/sizing.py from {Path(self.deck).name}\n"
                        + text.split("\n", 1)[1])
        return spice.Job(path, TYPICAL, self.cells, search_figures(self.cases),
                         tag=f"{Path(self.deck).stem}_{self.name}_{step}")


def passes(case, figures, vdd):
    at_limit, at_late = figures[f"at_limit_{case.name}"], figures[f"at_late_{case.name}"]
    if case.q_edge == "rise":
        return at_limit > vdd / 2 and at_late > (1 - LATE_SHARE) * vdd
    return at_limit < vdd / 2 and at_late < LATE_SHARE * vdd


def steps_for(brackets, resolution=RESOLUTION):
    width = max(abs(passing - failing) for failing, passing in brackets)
    return max(0, math.ceil(math.log2(width / resolution)))


def bisect(searches, judge, resolution=RESOLUTION, steps_max=STEPS_MAX):
    """{search name: {case: requirement in ns}}, by bisection in every case's bracket at once.

    judge takes {search name: {case: time}} and answers {search name: {case: passed}}. Each step is one
    call, so a simulator can run every search's deck of a step side by side.
    """
    brackets = {search.name: {case: BRACKETS[case.kind] for case in search.cases} for search in searches}
    steps = steps_for([bracket for cases in brackets.values() for bracket in cases.values()], resolution)
    if steps > steps_max:
        raise SearchError(f"{steps} steps are needed to reach {resolution * 1e3:g} ps, over the {steps_max} allowed")
    failing = {name: {case: bracket[0] for case, bracket in cases.items()} for name, cases in brackets.items()}
    passing = {name: {case: bracket[1] for case, bracket in cases.items()} for name, cases in brackets.items()}
    at_passing, at_failing = judge(passing), judge(failing)
    wrong = [f"{name} {case.name} {'fails' if not at_passing[name][case] else 'passes'} at "
             f"{(passing if not at_passing[name][case] else failing)[name][case]:g} ns"
             for name, cases in brackets.items() for case in cases
             if not at_passing[name][case] or at_failing[name][case]]
    if wrong:
        raise SearchError(f"bracket does not hold the answer: {'; '.join(wrong)}")
    for _ in range(steps):
        middle = {name: {case: (failing[name][case] + passing[name][case]) / 2 for case in cases}
                  for name, cases in brackets.items()}
        answers = judge(middle)
        for name, cases in middle.items():
            for case, time in cases.items():
                (passing if answers[name][case] else failing)[name][case] = time
    return passing


class Simulator:
    """Runs each step of a bisection as one ngspice run per search, and keeps count of runs and CPU."""

    def __init__(self, runner, tally, folder=BUILD / "decks"):
        self.runner = runner
        self.tally = tally
        self.folder = Path(folder)

    def requirements(self, searches):
        steps = itertools.count()
        by_name = {search.name: search for search in searches}

        def judge(points):
            step = next(steps)
            jobs = [by_name[name].job(times, step, self.folder) for name, times in points.items()]
            results = self.runner.run(jobs)
            self.tally.add(results)
            return {name: {case: passes(case, result.figures, TYPICAL.vdd) for case in by_name[name].cases}
                    for name, result in zip(points, results)}

        return bisect(searches, judge)


def limits(figures, prefix=""):
    return tuple((f"limit_{edge}", PUSHOUT * figures[f"{prefix}clk_q_{edge}"]) for edge in EDGES)


# REQUIREMENTS AND TARGETS
def worst_side(values, kind, pin, edge):
    """(requirement, case) with the largest requirement over the side states of one pin and edge."""
    found = [(value, case) for case, value in values.items()
             if case.kind == kind and case.pin == pin and case.edge == edge]
    if not found:
        raise ValueError(f"no {kind} case for {pin} {edge}")
    return max(found, key=lambda one: (one[0], one[1].name))


def kit_values(requirements):
    return {(case.kind, case.edge): value for case, value in requirements.items()}


@dataclasses.dataclass
class Row:
    figure: str
    ours: float
    kit: float
    bound: float
    worst: str = ""

    @property
    def met(self):
        return self.ours <= self.bound


def rows(clock, ours, kit):
    """Every target as a row: our figure, the kit's, and the bound that ours must stay within."""
    table = []
    for edge in EDGES:
        table.append(Row(f"CLK to Q {edge}", clock[f"clk_q_{edge}"], clock[f"kit_clk_q_{edge}"],
                         CLOCK_TO_Q_BOUND * clock[f"kit_clk_q_{edge}"]))
    kit_requirement = kit_values(kit)
    for pin in PINS:
        for edge in EDGES:
            sides = [case for case in CASES if case.kind == "setup" and case.pin == pin and case.edge == edge]
            ours_path = {case: ours[case] + clock[f"clk_q_{case.q_edge}"] for case in sides}
            pair_path = {case: clock[case.mux_arc] + kit_requirement[("setup", case.x_edge)]
                         + clock[f"kit_clk_q_{case.q_edge}"] for case in sides}
            value, case = worst_side(ours_path, "setup", pin, edge)
            pair, _ = worst_side(pair_path, "setup", pin, edge)
            table.append(Row(f"{pin.upper()} {edge} setup + CLK to Q", value, pair, pair, case.side))
    for pin in PINS:
        for edge in EDGES:
            sides = [case for case in CASES if case.kind == "hold" and case.pin == pin and case.edge == edge]
            value, case = worst_side({one: ours[one] for one in sides}, "hold", pin, edge)
            kit_hold = max(kit_requirement[("hold", one.x_edge)] for one in sides)
            table.append(Row(f"{pin.upper()} {edge} hold", value, kit_hold, kit_hold + HOLD_ALLOWANCE, case.side))
    for edge in EDGES:
        table.append(Row(f"CLK capacitance {edge}", clock[f"clk_cap_{edge}"], clock[f"kit_clk_cap_{edge}"],
                         clock[f"kit_clk_cap_{edge}"]))
    return table


# CANDIDATES AND PICK
@dataclasses.dataclass
class Candidate:
    sizes: dict
    clock: dict | None = None
    table: list | None = None
    fault: str = ""

    @property
    def width(self):
        return total_width(self.sizes)

    @property
    def screened(self):
        return self.clock is not None and not clock_faults(self.clock)

    @property
    def met(self):
        return self.table is not None and all(row.met for row in self.table)


def ranked(candidates):
    """The candidates that meet CLK to Q and CLK capacitance, least total width first.

    Equal widths go to the lower worst CLK to Q ratio, then to the tag, so the order never depends on
    the order of the list.
    """
    eligible = [candidate for candidate in candidates if candidate.screened]
    return sorted(eligible, key=lambda one: (round(one.width, 6), clock_to_q_ratio(one.clock), tag(one.sizes)))


def pick(candidates):
    for candidate in ranked(candidates):
        if candidate.met:
            return candidate
        if candidate.table is None and not candidate.fault:
            return None
    return None


# RUNS
class Tally:
    def __init__(self):
        self.runs = 0
        self.cpu_seconds = 0.0
        self.by_bench = {}

    def add(self, results):
        self.runs += len(results)
        for result in results:
            if isinstance(result, spice.Result):
                self.cpu_seconds += result.cpu_seconds
                self.by_bench.setdefault(bench(result.job), []).append(result.cpu_seconds)

    def join(self, other):
        self.runs += other.runs
        self.cpu_seconds += other.cpu_seconds
        for name, seconds in other.by_bench.items():
            self.by_bench.setdefault(name, []).extend(seconds)

    def lines(self):
        found = []
        for name, seconds in sorted(self.by_bench.items()):
            found.append(f"{name:>15} {len(seconds):>4} runs, mean {sum(seconds) / len(seconds):.2f} s, "
                         f"greatest {max(seconds):.2f} s of CPU")
        found.append(f"{self.runs} runs, {self.cpu_seconds / 60:.1f} CPU-minutes")
        return found


def bench(job):
    """The bench under benches/ that a job ran, also for a search step's deck written from it.

    The longest name of a deck under benches/ that the deck's name starts with wins, so that
    ser_kit_timing is not taken for ser_timing's kin, and another slice's benches are named as well.
    """
    stem = Path(job.deck).stem
    for name in sorted((path.stem for path in BENCHES.glob("*.sp")), key=len, reverse=True):
        if stem == name or stem.startswith(name + "_"):
            return name
    return stem


def cells_for(sizes):
    return (netlist(sizes), spice.kit_cells())


def clock_runs(runner, candidates, tally):
    jobs = [clock_job(cells_for(candidate.sizes), tag(candidate.sizes)) for candidate in candidates]
    results = runner.attempt(jobs)
    tally.add(results)
    for candidate, result in zip(candidates, results):
        if isinstance(result, spice.SpiceError):
            candidate.fault = str(result)
        else:
            candidate.clock = result.figures


def kit_requirements(runner, clock, tally):
    search = Search("kit", KIT_TIMING_DECK, (spice.kit_cells(),), KIT_CASES, limits(clock, "kit_"))
    return Simulator(runner, tally).requirements([search])["kit"]


def our_search(candidate):
    return Search(tag(candidate.sizes), TIMING_DECK, cells_for(candidate.sizes), CASES, limits(candidate.clock))


def search_runs(runner, candidates, kit, tally):
    """Setup and hold of the candidates side by side. A failed search marks its candidates, not the rest."""
    try:
        found = Simulator(runner, tally).requirements([our_search(candidate) for candidate in candidates])
    except (spice.SpiceError, SearchError) as error:
        if len(candidates) == 1:
            candidates[0].fault = str(error)
            return
        for candidate in candidates:
            search_runs(runner, [candidate], kit, tally)
        return
    for candidate in candidates:
        candidate.table = rows(candidate.clock, found[tag(candidate.sizes)], kit)


# TABLES
def stage_table(stage, candidates, order):
    keys = list(STAGES[stage])
    place = {id(candidate): index for index, candidate in enumerate(order, 1)}
    header = keys + ["width", "rise/kit", "fall/kit", "rank", "targets"]
    lines = [" ".join(f"{word:>17}" for word in header)]
    for candidate in sorted(candidates, key=lambda one: (place.get(id(one), len(place) + 1), tag(one.sizes))):
        words = [f"{candidate.sizes[key]:.2f}" for key in keys] + [f"{candidate.width:.2f}"]
        if candidate.clock is None:
            words += ["failed", "failed"]
        else:
            words += [f"{candidate.clock[f'clk_q_{edge}'] / candidate.clock[f'kit_clk_q_{edge}']:.3f}" for edge in EDGES]
        targets = "-" if candidate.table is None else ("met" if candidate.met else "MISSED")
        words += [str(place.get(id(candidate), "out")), "failed" if candidate.fault else targets]
        lines.append(" ".join(f"{word:>17}" for word in words))
        if candidate.fault:
            lines.append(f"{'':>17} {candidate.fault}")
        for row in candidate.table or []:
            if not row.met:
                lines.append(f"{'':>17} missed: {row.figure} {row.ours:.4f} over {row.bound:.4f}")
    return "\n".join(lines)


def target_table(table):
    lines = [f"{'figure':>32} {'ours':>9} {'kit':>9} {'bound':>9} {'worst side':>10} {'status':>7}"]
    for row in table:
        scale, unit = (1e3, "fF") if "capacitance" in row.figure else (1e3, "ps")
        lines.append(f"{row.figure:>32} {row.ours * scale:>9.1f} {row.kit * scale:>9.1f} {row.bound * scale:>9.1f} "
                     f"{row.worst:>10} {'met' if row.met else 'MISSED':>7}")
    lines.append("Times in ps and capacitances in fF. For setup + CLK to Q the kit column is the kit pair's path.")
    return "\n".join(lines)


# STAGES
def run_stage(runner, stage, held, kit, out):
    grid = STAGES[stage]
    candidates = [Candidate(dict(held, **dict(zip(grid, values)))) for values in itertools.product(*grid.values())]
    tally = Tally()
    clock_runs(runner, candidates, tally)
    order = ranked(candidates)
    chosen = None
    for start in range(0, len(order), runner.workers):
        batch = order[start:start + runner.workers]
        search_runs(runner, batch, kit, tally)
        chosen = pick(candidates)
        if chosen is not None:
            break
    out(f"Stage {stage}: {len(candidates)} candidates, held at {size_text(held)}")
    out(stage_table(stage, candidates, order))
    out(f"Stage {stage}: {tally.runs} runs, {tally.cpu_seconds / 60:.1f} CPU-minutes")
    if chosen is None:
        raise SystemExit(f"stage {stage}: no candidate met every target")
    out(f"Stage {stage} picks {size_text(chosen.sizes, list(grid))}")
    out("")
    return chosen.sizes, tally


# CHECK
def check(runner, sizes, out):
    tally = Tally()
    candidate = Candidate(sizes)
    clock_runs(runner, [candidate], tally)
    if candidate.fault:
        raise spice.SpiceError(candidate.fault)
    simulator = Simulator(runner, tally)
    kit_search = Search("kit", KIT_TIMING_DECK, (spice.kit_cells(),), KIT_CASES, limits(candidate.clock, "kit_"))
    found = simulator.requirements([our_search(candidate), kit_search])
    ours, kit = found[tag(sizes)], found["kit"]
    table = rows(candidate.clock, ours, kit)

    out(f"Check of the schematic at {size_text(sizes)}, total width {total_width(sizes):.2f} um")
    out(target_table(table))
    out("")
    out("Setup and hold of every case (ps)")
    out(f"{'case':>22} {'Q':>5} {'ours':>8}")
    for case in CASES:
        out(f"{case.name:>22} {case.q_edge:>5} {ours[case] * 1e3:>8.1f}")
    for case in KIT_CASES:
        out(f"{'sg13g2_dfrbpq_1 ' + case.name:>22} {case.q_edge:>5} {kit[case] * 1e3:>8.1f}")
    out("")
    out("sg13g2_mux2_1 delays (ps)")
    for arc in sorted({case.mux_arc for case in CASES}):
        out(f"{arc:>22} {candidate.clock[arc] * 1e3:>8.1f}")
    out("")
    for line in tally.lines():
        out(line)
    missed = [row for row in table if not row.met]
    for row in missed:
        out(f"MISSED {row.figure}")
    out("every target met" if not missed else f"{len(missed)} targets missed")
    return not missed


# MODES
def sizes_from(arguments):
    sizes = dict(START) if arguments.mode == "sweep" else schematic_sizes()
    for key in DEVICES:
        value = getattr(arguments, key)
        if value is not None:
            sizes[key] = value
    if arguments.fingers is not None:
        sizes["fingers"] = arguments.fingers
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizing of ebp_ser2_1 on the schematic")
    parser.add_argument("mode", choices=["sweep", "check"])
    parser.add_argument("--workers", type=int, default=spice.WORKERS_MAX)
    parser.add_argument("--write", action="store_true", help="write the sweep's pick into the schematic")
    parser.add_argument("--output", type=Path, help="also write what is printed to this file")
    parser.add_argument("--fingers", type=int, choices=[1, 2])
    for key in DEVICES:
        parser.add_argument(f"--{key.replace('_', '-')}", dest=key, type=float)
    arguments = parser.parse_args(argv)

    lines = []

    def out(text):
        print(text, flush=True)
        lines.append(text)

    try:
        runner = spice.Runner(BUILD / "runs", arguments.workers)
        sizes = sizes_from(arguments)
        if outside(sizes):
            raise SystemExit(f"outside the layout ranges: {' '.join(outside(sizes))}")
        if arguments.mode == "check":
            good = check(runner, sizes, out)
        else:
            total = Tally()
            reference = Candidate(sizes)
            clock_runs(runner, [reference], total)
            if reference.fault:
                raise spice.SpiceError(reference.fault)
            kit = kit_requirements(runner, reference.clock, total)
            out("sg13g2_dfrbpq_1 on D: " + " ".join(f"{case.name} {value * 1e3:.1f} ps" for case, value in kit.items()))
            out("")
            for stage in STAGES:
                sizes, tally = run_stage(runner, stage, sizes, kit, out)
                total.join(tally)
            out(f"Sweep: {total.runs} runs, {total.cpu_seconds / 60:.1f} CPU-minutes, picks {size_text(sizes)}")
            for line in total.lines()[:-1]:
                out(line)
            out("")
            if arguments.write:
                SCHEMATIC.write_text(schematic_text(sizes))
                out(f"wrote {SCHEMATIC.relative_to(REPO)}")
            good = check(runner, sizes, out)
    except (spice.SpiceError, SearchError) as error:
        out(f"ERROR {error}")
        good = None
    finally:
        if arguments.output:
            arguments.output.parent.mkdir(parents=True, exist_ok=True)
            arguments.output.write_text("\n".join(lines) + "\n")
    return 0 if good else (2 if good is None else 1)


if __name__ == "__main__":
    sys.exit(main())
