import argparse
import dataclasses
import importlib.util
import itertools
import re
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from ebpcell import spice  # noqa: E402

LAYOUT_FILE = REPO / "cells/ebp_xor2_1/layout.py"
LAYOUT = importlib.util.module_from_spec(importlib.util.spec_from_file_location("xor_layout", LAYOUT_FILE))
LAYOUT.__spec__.loader.exec_module(LAYOUT)

SCHEMATIC = REPO / "cells/ebp_xor2_1/ebp_xor2_1.spice"
SPECIFICATION = REPO / "signoff/ebpcell.limits.toml"
BENCHES = REPO / "benches"
BUILD = REPO / "build/sizing"

# LAYOUT RANGES
# Widths and the keeper's length in um. The layout draws the output stack as one finger, since a
# second finger needs another arrangement of the cell, about two sites wider.
RANGES = {
    "pass": (0.30, 0.58),
    "pullup": (0.30, 0.97),
    "inv_n": (0.30, 0.58),
    "inv_p": (0.30, 0.97),
    "keeper_w": (0.15, 0.30),
    "keeper_l": (0.13, 1.00),
    "stack": (0.30, 0.58),
}
DEVICES = {
    "pass": ("XMN1", "XMN2"),
    "pullup": ("XMP1", "XMP2"),
    "inv_n": ("XMNI",),
    "inv_p": ("XMPI",),
    "keeper_w": ("XMPK",),
    "stack": ("XMNA", "XMNB"),
}

# CONDITIONS
COLD = spice.Corner("ss", 1.08, -40)
HOT = spice.Corner("ss", 1.08, 125)
PROBE_CORNERS = [spice.Corner("tt", 1.20, 25), spice.Corner("ss", 1.08, 125),
                 spice.Corner("sf", 1.08, -40), spice.Corner("ss", 1.08, -40)]

# ARCS
# Name, and the edge of X that it makes.
ARCS = {
    "a_rise_b0": "rise", "a_fall_b0": "fall", "a_rise_b1": "fall", "a_fall_b1": "rise",
    "b_rise_a0": "rise", "b_fall_a0": "fall", "b_rise_a1": "fall", "b_fall_a1": "rise",
}
COLD_FIGURES = tuple(f"{prefix}_{arc}" for prefix in ("d", "k") for arc in ARCS)


# ROW LIMITS
@dataclasses.dataclass(frozen=True)
class Limit:
    least: float | None = None
    most: float | None = None

    def holds(self, value):
        if self.least is not None and not value >= self.least:
            return False
        if self.most is not None and not value <= self.most:
            return False
        return True


@dataclasses.dataclass(frozen=True)
class Row:
    bench: str
    figure: str
    limit: Limit
    corners: tuple
    temperatures: tuple
    samples: int


def specification(path=SPECIFICATION, benches=("xor_high", "xor_write", "xor_static")):
    """{figure: Row} for the rows whose figures the given benches print, as the specification states them."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"specification {path} cannot be read: {error}") from None
    corners = {corner["name"]: (corner["process"], corner["vdd"]) for corner in data.get("corner", [])}
    rows = {}
    for spec in data.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        if bench not in benches:
            continue
        names = spec.get("corners", list(corners))
        unknown = [name for name in names if name not in corners]
        if unknown:
            raise ValueError(f"specification {path}: row {spec['name']} names unknown corners {unknown}")
        temperatures = spec.get("at", {}).get("temp")
        if temperatures is None:
            raise ValueError(f"specification {path}: row {spec['name']} has no temperatures")
        temperatures = tuple(temperatures) if isinstance(temperatures, list) else (temperatures,)
        rows[figure] = Row(bench, figure, Limit(least=spec.get("min"), most=spec.get("max")),
                           tuple(corners[name] for name in names), temperatures, spec.get("samples", 0))
    missing = sorted(set(benches) - {row.bench for row in rows.values()})
    if missing:
        raise ValueError(f"specification {path} has no row for {' '.join(missing)}")
    return rows


SPECIFIED = specification()
ROWS = {figure: row.limit for figure, row in SPECIFIED.items()}
# The sweep screens at the plain corners with these margins, and the mismatch run checks the rows themselves.
SCREENS = {
    "xn_high": Limit(least=0.98),
    "xn_write": Limit(most=0.5),
    "static_ratio": Limit(most=1.5),
}
LEVEL_ERROR = 0.1

# DELAY BOUNDS
# Each arc at -40 C and at 125 C against the kit cell's at the same temperature.
RISE_BOUND = 1.05
FALL_BOUND = 1.30

# PICK
# A cell of fewer sites wins if its worst cold/hot ratio is within this of the best. A site is 12.5 % of
# the cell, which a ratio 1 % lower does not buy. Among cells of one width the ratio decides.
TOLERANCE = 0.01

# SWEEP STAGES
# The sweep starts from the sizes drawn before the stack was added, so that a rerun repeats it whatever
# the schematic holds now. Each stage varies its own sizes and holds the rest at the previous stage's pick.
START = {"pass": 0.58, "pullup": 0.50, "inv_n": 0.58, "inv_p": 0.50, "keeper_w": 0.30, "keeper_l": 0.50,
         "stack": 0.58}
STAGES = {
    "output": {
        "inv_p": [0.50, 0.60, 0.70, 0.80, 0.97],
        "pullup": [0.50, 0.70, 0.97],
    },
    "pull-down": {
        "stack": [0.30, 0.44, 0.58],
        "inv_n": [0.30, 0.40, 0.50, 0.58],
        "pass": [0.30, 0.44, 0.58],
        "inv_p": [0.60, 0.75, 0.97],
    },
    "output refit": {
        "inv_p": [0.55, 0.60, 0.65, 0.70, 0.80, 0.97],
        "pullup": [0.50, 0.70, 0.97],
    },
    "keeper": {
        "keeper_w": [0.15, 0.22, 0.30],
        "keeper_l": [0.13, 0.25, 0.50, 1.00],
    },
}


# SIZES AND NETLISTS

def schematic_sizes(text=None):
    text = SCHEMATIC.read_text() if text is None else text
    widths, lengths = {}, {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            values = dict(re.findall(r"(\w+)=([\d.]+)u", line))
            widths[words[0]], lengths[words[0]] = float(values["w"]), float(values["l"])
    sizes = {key: widths[names[0]] for key, names in DEVICES.items()}
    sizes["keeper_l"] = lengths["XMPK"]
    return sizes


def outside(sizes):
    return [f"{key}={value:g}" for key, value in sizes.items()
            if not RANGES[key][0] - 1e-9 <= value <= RANGES[key][1] + 1e-9]


def devices(sizes):
    found = {}
    for key, names in DEVICES.items():
        for name in names:
            found[name] = {"w": sizes[key]}
    found["XMPK"]["l"] = sizes["keeper_l"]
    return found


def tag(sizes):
    return "".join(f"{key}{sizes[key]:.2f}" for key in RANGES).replace(".", "p").replace("_", "")


def netlist(sizes, folder=BUILD / "netlists"):
    problems = outside(sizes)
    if problems:
        raise ValueError(f"outside the layout ranges: {' '.join(problems)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"ebp_xor2_1_{tag(sizes)}.spice"
    path.write_text(spice.resize(SCHEMATIC.read_text(), devices(sizes)))
    return path


def size_text(sizes, keys=RANGES):
    return " ".join(f"{key}={sizes[key]:.2f}" for key in keys)


# JOBS

def cells_for(sizes, extracted=None):
    if extracted:
        return tuple(spice.extracted(["ebp_xor2_1", "sg13g2_xor2_1", "sg13g2_inv_1"], extracted))
    return (netlist(sizes), spice.kit_cells())


def corners(row, mismatch):
    seeds = range(1, row.samples + 1) if mismatch and row.samples else (None,)
    return [spice.Corner(process, vdd, temp, seed)
            for process, vdd in row.corners for temp in row.temperatures for seed in seeds]


def row_jobs(cells, mismatch):
    states = ("00", "01", "10", "11")
    extra = {
        "xn_high": ("xn_high_a", "xn_high_b"),
        "xn_write": tuple(f"xn_write_{n}" for n in range(1, 6)),
        "static_ratio": tuple(f"{kind}{state}" for kind in ("x_e", "xn_e", "x_k") for state in states),
    }
    return [spice.Job(BENCHES / f"{row.bench}.sp", corner, cells, (figure,) + extra[figure])
            for figure, row in SPECIFIED.items() for corner in corners(row, mismatch)]


def cold_jobs(cells):
    return [spice.Job(BENCHES / "xor_cold.sp", corner, cells, COLD_FIGURES) for corner in (COLD, HOT)]


def probe_jobs(cells):
    return [spice.Job(BENCHES / "xor_probe.sp", corner, cells, ("d_probe", "k_probe")) for corner in PROBE_CORNERS]


def tagged(jobs, sizes):
    return [dataclasses.replace(job, tag=f"{job.deck.stem}_{tag(sizes)}_{job.corner.name}") for job in jobs]


# JUDGES

def level_faults(result):
    faults = []
    for state in ("00", "01", "10", "11"):
        xor = int(state[0]) ^ int(state[1])
        for name, wanted in ((f"x_e{state}", xor), (f"xn_e{state}", 1 - xor), (f"x_k{state}", xor)):
            if abs(result.figures[name] - wanted) > LEVEL_ERROR:
                faults.append(f"{name} = {result.figures[name]:.3f} VDD at {result.job.corner}")
    return faults


def row_of(result):
    return next(figure for figure, row in SPECIFIED.items() if row.bench == result.job.deck.stem)


def worst_samples(results):
    """{row: (value, result)} with the reading nearest to or past its limit."""
    worst = {}
    for result in results:
        row = row_of(result)
        value = result.figures[row]
        sign = -1 if ROWS[row].least is not None else 1
        if row not in worst or sign * value > sign * worst[row][0]:
            worst[row] = (value, result)
    return worst


def row_faults(results, limits):
    faults = []
    for result in results:
        if isinstance(result, spice.SpiceError):
            faults.append(str(result))
            continue
        row = row_of(result)
        if not limits[row].holds(result.figures[row]):
            faults.append(f"{row} = {result.figures[row]:.4g} at {result.job.corner}")
        if row == "static_ratio":
            faults += level_faults(result)
    return faults


@dataclasses.dataclass
class Arcs:
    cold: dict
    hot: dict

    def ratio(self, prefix, arc):
        return self.cold[f"{prefix}_{arc}"] / self.hot[f"{prefix}_{arc}"]

    @property
    def worst_ratio(self):
        return max(self.ratio("d", arc) for arc in ARCS)

    @property
    def worst_arc(self):
        return max(ARCS, key=lambda arc: self.ratio("d", arc))

    def against_kit(self, edge):
        return max(figures[f"d_{arc}"] / figures[f"k_{arc}"]
                   for figures in (self.cold, self.hot) for arc, made in ARCS.items() if made == edge)

    @property
    def within_bounds(self):
        return self.against_kit("rise") <= RISE_BOUND and self.against_kit("fall") <= FALL_BOUND


@dataclasses.dataclass
class Candidate:
    sizes: dict
    arcs: Arcs | None
    screen: list | None = None
    fault: str = ""


def area(sizes):
    """The cell's width in sites, as layout.py draws it at these sizes."""
    cell = LAYOUT.build(pass_wn=sizes["pass"], pullup_wp=sizes["pullup"], inverter_wn=sizes["inv_n"],
                        inverter_wp=sizes["inv_p"], keeper_w=sizes["keeper_w"], keeper_l=sizes["keeper_l"],
                        stack_wn=sizes["stack"])
    return cell.sites()


def width(sizes):
    return sum(sizes[key] * len(names) for key, names in DEVICES.items())


def rank(candidates):
    """The candidates within the delay bounds, best first."""
    eligible = [candidate for candidate in candidates if candidate.arcs and candidate.arcs.within_bounds]
    if not eligible:
        return []
    best = min(candidate.arcs.worst_ratio for candidate in eligible)
    near = [candidate for candidate in eligible if candidate.arcs.worst_ratio <= best + TOLERANCE]
    far = [candidate for candidate in eligible if candidate.arcs.worst_ratio > best + TOLERANCE]
    near.sort(key=lambda one: (area(one.sizes), one.arcs.worst_ratio, width(one.sizes), tag(one.sizes)))
    far.sort(key=lambda one: (one.arcs.worst_ratio, area(one.sizes), width(one.sizes), tag(one.sizes)))
    return near + far


def pick(candidates):
    for candidate in rank(candidates):
        if candidate.screen == []:
            return candidate
    return None


# TABLES

def arc_table(arcs, title):
    lines = [title, f"{'arc':>10} {'X':>5} {'ours -40C':>10} {'ours 125C':>10} {'ratio':>7} "
                    f"{'kit -40C':>9} {'kit 125C':>9} {'ratio':>7}"]
    for arc, edge in ARCS.items():
        lines.append(f"{arc:>10} {edge:>5} {arcs.cold[f'd_{arc}'] * 1e3:>10.0f} {arcs.hot[f'd_{arc}'] * 1e3:>10.0f} "
                     f"{arcs.ratio('d', arc):>7.3f} {arcs.cold[f'k_{arc}'] * 1e3:>9.0f} "
                     f"{arcs.hot[f'k_{arc}'] * 1e3:>9.0f} {arcs.ratio('k', arc):>7.3f}")
    lines.append("Delays in ps, 50 % to 50 %, ss 1.08 V, 0.3294 ns ramps into 64.8 fF; ratio is -40 C over 125 C.")
    return "\n".join(lines)


def stage_table(stage, candidates, ranked):
    keys = list(STAGES[stage])
    order = {id(candidate): place for place, candidate in enumerate(ranked, 1)}
    header = keys + ["worst", "arc", "rise/kit", "fall/kit", "rank", "screen"]
    lines = [" ".join(f"{word:>9}" for word in header)]
    for candidate in sorted(candidates, key=lambda one: order.get(id(one), len(order) + 1)):
        arcs = candidate.arcs
        screen = "-" if candidate.screen is None else ("pass" if not candidate.screen else "FAIL")
        words = [f"{candidate.sizes[key]:.2f}" for key in keys]
        if arcs is None:
            words += ["failed"] * 4
        else:
            words += [f"{arcs.worst_ratio:.3f}", arcs.worst_arc, f"{arcs.against_kit('rise'):.3f}",
                      f"{arcs.against_kit('fall'):.3f}"]
        words += [str(order.get(id(candidate), "out")), screen]
        lines.append(" ".join(f"{word:>9}" for word in words))
        for fault in ([candidate.fault] if candidate.fault else []) + (candidate.screen or []):
            lines.append(f"{'':>9} {fault}")
    return "\n".join(lines)


# STAGES

class Tally:
    def __init__(self):
        self.runs = 0
        self.cpu_seconds = 0.0

    def add(self, results):
        self.runs += len(results)
        self.cpu_seconds += sum(result.cpu_seconds for result in results if isinstance(result, spice.Result))


def evaluate_arcs(runner, sizes_list, tally):
    jobs = [job for sizes in sizes_list for job in tagged(cold_jobs(cells_for(sizes)), sizes)]
    results = runner.attempt(jobs)
    tally.add(results)
    candidates = []
    for index, sizes in enumerate(sizes_list):
        cold, hot = results[2 * index:2 * index + 2]
        failed = [str(result) for result in (cold, hot) if isinstance(result, spice.SpiceError)]
        arcs = None if failed else Arcs(cold.figures, hot.figures)
        candidates.append(Candidate(sizes, arcs, fault=" ".join(failed)))
    return candidates


def screen(runner, candidates, tally):
    jobs = [job for candidate in candidates for job in tagged(row_jobs(cells_for(candidate.sizes), False), candidate.sizes)]
    results = runner.attempt(jobs)
    tally.add(results)
    count = len(results) // len(candidates)
    for index, candidate in enumerate(candidates):
        candidate.screen = row_faults(results[index * count:(index + 1) * count], SCREENS)


def run_stage(runner, stage, held, out):
    grid = STAGES[stage]
    sizes_list = [dict(held, **dict(zip(grid, values))) for values in itertools.product(*grid.values())]
    tally = Tally()
    candidates = evaluate_arcs(runner, sizes_list, tally)
    ranked = rank(candidates)
    chosen = None
    for candidate in ranked:
        screen(runner, [candidate], tally)
        if not candidate.screen:
            chosen = pick(candidates)
            break
    out(f"Stage {stage}: {len(candidates)} candidates, held at {size_text(held)}")
    out(stage_table(stage, candidates, ranked))
    out(f"Stage {stage}: {tally.runs} runs, {tally.cpu_seconds / 60:.1f} CPU-minutes")
    if chosen is None:
        raise SystemExit(f"stage {stage}: no candidate within the delay bounds passed the screen")
    out(f"Stage {stage} picks {size_text(chosen.sizes, grid)}")
    out("")
    return chosen.sizes, tally


# CHECK

def describe(value, result, unit):
    corner = result.job.corner
    seed = f", seed {corner.seed}" if corner.seed is not None else ""
    unit = f" {unit}" if unit else ""
    return f"{value:.4g}{unit} at {corner.process} {corner.vdd:g} V {corner.temp:g} C{seed}"


def check(runner, sizes, extracted, out):
    cells = cells_for(sizes, extracted)
    label = f"extracted netlists in {extracted}" if extracted else "schematic at " + size_text(sizes)
    jobs = row_jobs(cells, True) + cold_jobs(cells) + probe_jobs(cells)
    if not extracted:
        jobs = tagged(jobs, sizes)
    results = runner.run(jobs)
    rows = [result for result in results if result.job.deck.stem in ("xor_high", "xor_write", "xor_static")]
    cold = [result for result in results if result.job.deck.stem == "xor_cold"]
    probe = [result for result in results if result.job.deck.stem == "xor_probe"]

    out(f"Check of the {label}")
    out(f"{'row':>13} {'runs':>5} {'limit':>10} {'worst':>44} {'status':>7}")
    faults = row_faults(rows, ROWS)
    units = {"xn_high": "VDD", "xn_write": "ns", "static_ratio": ""}
    for row, (value, result) in worst_samples(rows).items():
        limit = ROWS[row]
        bound = f">= {limit.least:g}" if limit.least is not None else f"<= {limit.most:g}"
        count = sum(1 for one in rows if row_of(one) == row)
        status = "met" if limit.holds(value) else "MISSED"
        out(f"{row:>13} {count:>5} {bound:>10} {describe(value, result, units[row]):>44} {status:>7}")
    out("")
    out(arc_table(Arcs(cold[0].figures, cold[1].figures), "Cold and hot arcs"))
    out("")
    out("Probe: X falling as B rises with A = 1, inverter drivers, 3 fF plus sg13g2_inv_1 load (ps)")
    out(f"{'corner':>20} {'ebp_xor2_1':>11} {'sg13g2_xor2_1':>14}")
    for result in probe:
        out(f"{str(result.job.corner):>20} {result.figures['d_probe'] * 1e3:>11.0f} {result.figures['k_probe'] * 1e3:>14.0f}")
    out("")
    out("Seconds per run, CPU")
    for deck in ("xor_high", "xor_write", "xor_static", "xor_cold", "xor_probe"):
        times = [result.cpu_seconds for result in results if result.job.deck.stem == deck]
        out(f"{deck:>11} {len(times):>4} runs, mean {sum(times) / len(times):.2f} s, greatest {max(times):.2f} s")
    out(f"{len(results)} runs, {sum(result.cpu_seconds for result in results) / 60:.1f} CPU-minutes")
    for fault in faults:
        out(f"FAIL {fault}")
    out("every row met" if not faults else f"{len(faults)} readings outside their rows")
    return not faults


# MODES

def sizes_from(arguments):
    sizes = dict(START) if arguments.mode == "sweep" else schematic_sizes()
    for key in RANGES:
        value = getattr(arguments, key)
        if value is not None:
            sizes[key] = value
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizing of ebp_xor2_1 on the schematic")
    parser.add_argument("mode", choices=["sweep", "check"])
    parser.add_argument("--workers", type=int, default=spice.WORKERS_MAX)
    parser.add_argument("--extracted", nargs="?", const=REPO / "build/extracted", type=Path, metavar="FOLDER",
                        help="check the extracted netlists that signoff extract wrote (default build/extracted)")
    parser.add_argument("--output", type=Path, help="also write what is printed to this file")
    for key in RANGES:
        parser.add_argument(f"--{key.replace('_', '-')}", dest=key, type=float)
    arguments = parser.parse_args(argv)

    lines = []

    def out(text):
        print(text, flush=True)
        lines.append(text)

    try:
        runner = spice.Runner(BUILD, arguments.workers)
        sizes = sizes_from(arguments)
        if outside(sizes):
            raise SystemExit(f"outside the layout ranges: {' '.join(outside(sizes))}")
        if arguments.mode == "check":
            good = check(runner, sizes, arguments.extracted, out)
        else:
            total = Tally()
            for stage in STAGES:
                sizes, tally = run_stage(runner, stage, sizes, out)
                total.runs += tally.runs
                total.cpu_seconds += tally.cpu_seconds
            out(f"Sweep: {total.runs} runs, {total.cpu_seconds / 60:.1f} CPU-minutes, picks {size_text(sizes)}")
            out("")
            good = check(runner, sizes, None, out)
    except spice.SpiceError as error:
        out(f"ERROR {error}")
        good = None
    finally:
        if arguments.output:
            arguments.output.parent.mkdir(parents=True, exist_ok=True)
            arguments.output.write_text("\n".join(lines) + "\n")
    return 0 if good else (2 if good is None else 1)


if __name__ == "__main__":
    sys.exit(main())
