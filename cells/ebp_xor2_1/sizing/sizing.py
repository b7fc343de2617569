import argparse
import concurrent.futures
import itertools
import os
import queue
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]
BUILD = REPO / "build" / "sizing"
PDK = "ihp-sg13g2"

# CHOSEN SIZES
# The defaults on the .subckt line of the cell netlist are the chosen sizes, in um.
CELL = HERE / "ebp_xor2_1.sp"
CHOSEN = {
    key: float(value)
    for key, value in re.findall(r"(\w+)=([\d.]+)u", re.search(r"^\.subckt ebp_xor2_1 .*$", CELL.read_text(), re.M).group(0))
}

# LAYOUT LIMITS
WIDTH_MIN = 0.15
WIDTH_MAX = {"wpass": 0.58, "wninv": 0.58, "wstack": 0.97, "wpinv": 0.97, "wkeep": 0.97}
KEEPER_LENGTH = (0.13, 1.0)

# SWEEP STAGES
# Each stage varies its own parameters and holds the rest at CHOSEN.
STAGES = {
    "inverter": {
        "wpass": [0.30, 0.44, 0.58],
        "wninv": [0.30, 0.44, 0.58],
        "wpinv": [0.15, 0.22, 0.30, 0.44, 0.60],
    },
    "keeper": {
        "wkeep": [0.15, 0.30],
        "lkeep": [0.13, 0.25, 0.50, 0.75, 1.00],
    },
    "stack": {
        "wstack": [0.30, 0.45, 0.60, 0.80, 0.97],
    },
    "screen": {
        "wpass": [0.44, 0.58],
        "wninv": [0.44, 0.58],
        "wpinv": [0.15, 0.22],
    },
}

# CONDITIONS
CORNERS = [
    ("ss", 1.08, -40), ("ss", 1.08, 125),
    ("tt", 1.20, -40), ("tt", 1.20, 125),
    ("ff", 1.32, -40), ("ff", 1.32, 125),
    ("sf", 1.08, -40), ("sf", 1.08, 125),
    ("fs", 1.08, -40), ("fs", 1.08, 125),
]
MISMATCH_CORNERS = [("ss", 1.08, -40), ("ss", 1.08, 125), ("sf", 1.08, -40), ("sf", 1.08, 125)]
SEEDS = list(range(1, 31))
LIBERTY_CORNERS = {
    ("tt", 1.20, 25): "typ_1p20V_25C",
    ("ss", 1.08, 125): "slow_1p08V_125C",
    ("ff", 1.32, -40): "fast_1p32V_m40C",
}
STATIC_CORNERS = CORNERS + [("tt", 1.20, 25)]

# CHECK LIMITS
RECOVERED = 0.95
RECOVERY_TIME = 5e-9
WRITTEN = 0.10
WRITE_TIME = 1e-9
LOGIC_MARGIN = 0.10

# TRANSIENT EVENTS
# The bench steps through all eight single-input moves, 10 ns apart, in this order.
EVENTS = [
    ("b_up_a1", "up"),
    ("a_dn_b1", "down"),
    ("a_up_b1", "up"),
    ("b_dn_a1", "down"),
    ("a_dn_b0", "up"),
    ("b_up_a0", "down"),
    ("b_dn_a0", "up"),
    ("a_up_b0", "down"),
]
RECOVERY = ["b_up_a1", "a_up_b1"]
PULL_UP = ["a_dn_b0", "b_dn_a0"]
WRITES = ["a_dn_b1", "b_dn_a1", "b_up_a0", "a_up_b0"]
KEEPER_WRITE = ["a_dn_b1"]
EVENT_SPACING = 10e-9

STATES = ["00", "01", "10", "11"]

NUMBER = re.compile(r"^\s*(?:\w+\.)?([A-Za-z_]\w*)\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\b")


def corner_name(corner, vdd, temp, seed=None):
    temp_tag = f"m{-temp}" if temp < 0 else f"{temp}"
    name = f"{corner}_{vdd:.2f}".replace(".", "p") + f"_{temp_tag}"
    return name if seed is None else f"{name}_s{seed:02d}"


def size_tag(sizes):
    return "_".join(f"{key}{sizes[key]:.2f}".replace(".", "p") for key in CHOSEN)


def check_limits(sizes):
    problems = []
    for key, value in sizes.items():
        if key == "lkeep":
            if not KEEPER_LENGTH[0] <= value <= KEEPER_LENGTH[1]:
                problems.append(f"{key}={value}")
        elif not WIDTH_MIN <= value <= WIDTH_MAX[key]:
            problems.append(f"{key}={value}")
    return problems


# DECKS

def deck(bench, sizes, corner, vdd, temp, seed):
    library = f"mos_{corner}_mismatch" if seed else f"mos_{corner}"
    parameters = " ".join(f"{key}={value:.3f}u" for key, value in sizes.items())
    return "\n".join([
        f"* ebp_xor2_1 {bench} {corner} {vdd} V {temp} C seed {seed or 0}",
        f".lib cornerMOSlv.lib {library}",
        f".option seed={seed or 1}",
        f".temp {temp}",
        f".param vdd={vdd} recovery_time={RECOVERY_TIME} write_time={WRITE_TIME} write_level={WRITTEN}",
        f".include {CELL}",
        ".subckt dut X A B VDD VSS",
        f"X1 X A B VDD VSS ebp_xor2_1 {parameters}",
        ".ends",
        f".include {HERE / (bench + '_bench.sp')}",
        ".end",
        "",
    ])


def expected(bench):
    if bench == "static":
        return [f"{kind}_{state}" for state in STATES for kind in ("ie", "ik", "pe", "pk", "x", "xn")]
    names = []
    for event, direction in EVENTS:
        names += [f"tin_{event}", f"xn_{event}", f"dx_{event}", f"dk_{event}"]
        if direction == "down":
            names.append(f"tw_{event}")
    return names


# RUNNER

class Runner:
    def __init__(self, jobs):
        self.jobs = jobs
        self.folders = queue.Queue()
        spiceinit = Path(os.environ["PDK_ROOT"]) / PDK / "libs.tech" / "ngspice" / ".spiceinit"
        for number in range(jobs):
            folder = BUILD / f"worker{number}"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(spiceinit, folder / ".spiceinit")
            self.folders.put(folder)
        self.environment = dict(os.environ, PDK=PDK, OMP_NUM_THREADS="1")

    def simulate(self, job):
        bench, sizes, corner, vdd, temp, seed = job
        folder = self.folders.get()
        try:
            name = f"{bench}_{size_tag(sizes)}_{corner_name(corner, vdd, temp, seed)}"
            (folder / f"{name}.cir").write_text(deck(bench, sizes, corner, vdd, temp, seed))
            result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, env=self.environment,
                                    capture_output=True, text=True)
            (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        finally:
            self.folders.put(folder)
        values = {}
        for line in result.stdout.splitlines():
            match = NUMBER.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
        missing = [key for key in expected(bench) if key not in values]
        error = None
        if result.returncode != 0:
            error = f"ngspice exit {result.returncode}"
        elif missing:
            error = "missing " + " ".join(missing)
        return {"job": job, "values": values, "error": error, "log": str(folder / f"{name}.log")}

    def run(self, jobs):
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(self.simulate, jobs))


# CHECKS

def judge_transient(run):
    _, _, _, vdd, _, _ = run["job"]
    values = run["values"]
    failures = []
    if run["error"]:
        return [run["error"]]
    for event, direction in EVENTS:
        if direction == "up" and values[f"xn_{event}"] < RECOVERED * vdd:
            failures.append(f"xn {event} {values[f'xn_{event}'] / vdd:.3f} VDD")
        if direction == "down" and (values[f"tw_{event}"] > WRITE_TIME or values[f"xn_{event}"] > WRITTEN * vdd):
            failures.append(f"write {event} {values[f'tw_{event}'] * 1e12:.0f} ps")
        if not 0 < values[f"dx_{event}"] < EVENT_SPACING:
            failures.append(f"X {event} out of slot")
    return failures


def judge_static(run):
    _, _, _, vdd, _, _ = run["job"]
    values = run["values"]
    if run["error"]:
        return [run["error"]]
    failures = []
    for state in STATES:
        xor = int(state[0]) ^ int(state[1])
        if abs(values[f"x_{state}"] - xor * vdd) > LOGIC_MARGIN * vdd:
            failures.append(f"X level {state}")
        if abs(values[f"xn_{state}"] - (1 - xor) * vdd) > LOGIC_MARGIN * vdd:
            failures.append(f"xn level {state}")
    return failures


def worst(runs, prefix, events, pick):
    found = [run["values"][f"{prefix}_{event}"] for run in runs for event in events
             if f"{prefix}_{event}" in run["values"]]
    return pick(found) if found else None


def worst_level(runs, events):
    found = [run["values"][f"xn_{event}"] / run["job"][3] for run in runs for event in events
             if f"xn_{event}" in run["values"]]
    return min(found) if found else None


def summary(runs):
    return {
        "xn": worst_level(runs, RECOVERY),
        "xn_pull": worst_level(runs, PULL_UP),
        "write": worst(runs, "tw", KEEPER_WRITE, max),
        "write_all": worst(runs, "tw", WRITES, max),
        "fall": worst(runs, "dx", RECOVERY, max),
        "fall_kit": worst(runs, "dk", RECOVERY, max),
        "fall_pull": worst(runs, "dx", PULL_UP, max),
        "rise": worst(runs, "dx", WRITES, max),
        "rise_kit": worst(runs, "dk", WRITES, max),
    }


# TABLES

def text(value, scale=1.0, digits=0):
    return "-" if value is None else f"{value * scale:.{digits}f}"


def print_sweep(stage, rows):
    keys = list(STAGES[stage])
    header = keys + ["status", "corner", "mc", "xn/VDD", "pull/VDD", "write ps", "write* ps", "fall ps", "kit ps",
                     "fall* ps", "rise ps", "kit ps"]
    print(" ".join(f"{item:>9}" for item in header))
    for sizes, status, corner_failed, mismatch_failed, figures in rows:
        cells = [f"{sizes[key]:.2f}" for key in keys] + [status, str(corner_failed), str(mismatch_failed)]
        cells += [text(figures["xn"], digits=3), text(figures["xn_pull"], digits=3),
                  text(figures["write"], 1e12), text(figures["write_all"], 1e12),
                  text(figures["fall"], 1e12), text(figures["fall_kit"], 1e12),
                  text(figures["fall_pull"], 1e12), text(figures["rise"], 1e12), text(figures["rise_kit"], 1e12)]
        print(" ".join(f"{item:>9}" for item in cells))
    print("corner and mc count failed runs. write* is the worst of all four xn writes, "
          "fall* is X falling through the pull-up stack.")


def print_transient(title, groups):
    print(title)
    header = ["condition", "runs", "failed", "xn/VDD", "pull/VDD", "write ps", "write* ps", "fall ps",
              "kit ps", "fall* ps", "rise ps", "kit ps"]
    print(" ".join(f"{item:>16}" if index == 0 else f"{item:>9}" for index, item in enumerate(header)))
    for label, runs in groups:
        figures = summary(runs)
        failed = sum(1 for run in runs if judge_transient(run))
        cells = [label, str(len(runs)), str(failed), text(figures["xn"], digits=3), text(figures["xn_pull"], digits=3),
                 text(figures["write"], 1e12), text(figures["write_all"], 1e12), text(figures["fall"], 1e12),
                 text(figures["fall_kit"], 1e12), text(figures["fall_pull"], 1e12), text(figures["rise"], 1e12),
                 text(figures["rise_kit"], 1e12)]
        print(" ".join(f"{item:>16}" if index == 0 else f"{item:>9}" for index, item in enumerate(cells)))
    print()


def liberty_leakage(name):
    path = Path(os.environ["PDK_ROOT"]) / PDK / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{name}.lib"
    body = path.read_text()
    start = re.search(r'cell \("?sg13g2_xor2_1"?\)', body).start()
    block = body[start:body.index("pin (", start)]
    leakage = {"cell": float(re.search(r"cell_leakage_power\s*:\s*([\d.eE+-]+)", block).group(1))}
    for value, when in re.findall(r'value\s*:\s*([\d.eE+-]+);\s*when\s*:\s*"([^"]+)"', block):
        state = ("0" if "!A" in when else "1") + ("0" if "!B" in when else "1")
        leakage[state] = float(value)
    return leakage


def print_static(runs):
    print("Static current, all input states (pA for currents, pW for power)")
    header = ["condition", "state", "I(VDD)", "P cell", "P kit", "P kit lib", "status"]
    print(" ".join(f"{item:>16}" if index == 0 else f"{item:>10}" for index, item in enumerate(header)))
    for run in runs:
        _, _, corner, vdd, temp, _ = run["job"]
        label = corner_name(corner, vdd, temp)
        library = LIBERTY_CORNERS.get((corner, vdd, temp))
        leakage = liberty_leakage(library) if library else {}
        failures = judge_static(run)
        values = run["values"]
        for state in STATES:
            cells = [label, state,
                     text(values.get(f"ie_{state}"), 1e12, 1),
                     text(values.get(f"pe_{state}"), 1e12, 1),
                     text(values.get(f"pk_{state}"), 1e12, 1),
                     text(leakage.get(state), digits=1),
                     "FAIL" if failures else "pass"]
            print(" ".join(f"{item:>16}" if index == 0 else f"{item:>10}" for index, item in enumerate(cells)))
        if leakage and not run["error"]:
            cell = sum(values[f"pe_{state}"] for state in STATES) / len(STATES)
            kit = sum(values[f"pk_{state}"] for state in STATES) / len(STATES)
            print(f"{label:>16} {'mean':>10} {'':>10} {cell * 1e12:>10.1f} {kit * 1e12:>10.1f} {leakage['cell']:>10.1f}")
        for failure in failures:
            print(f"{label:>16} {failure}")
    print()


# MODES

def sizes_from(arguments):
    sizes = dict(CHOSEN)
    for key in CHOSEN:
        value = getattr(arguments, key)
        if value is not None:
            sizes[key] = value
    return sizes


def sweep(arguments, runner):
    base = sizes_from(arguments)
    grid = STAGES[arguments.stage]
    candidates = []
    for values in itertools.product(*grid.values()):
        sizes = dict(base, **dict(zip(grid, values)))
        problems = check_limits(sizes)
        if problems:
            sys.exit(f"outside layout limits: {' '.join(problems)}")
        candidates.append(sizes)

    conditions = [(*corner, None) for corner in CORNERS]
    if arguments.mismatch:
        conditions += [(*corner, seed) for corner in MISMATCH_CORNERS for seed in SEEDS]
    jobs = [("tran", sizes, *condition) for sizes in candidates for condition in conditions]
    results = runner.run(jobs)

    rows = []
    broken = False
    for index, sizes in enumerate(candidates):
        runs = results[index * len(conditions):(index + 1) * len(conditions)]
        errors = [run for run in runs if run["error"]]
        broken = broken or bool(errors)
        corner_failed = sum(1 for run in runs if run["job"][5] is None and judge_transient(run))
        mismatch_failed = sum(1 for run in runs if run["job"][5] is not None and judge_transient(run))
        status = "missing" if errors else ("FAIL" if corner_failed or mismatch_failed else "pass")
        rows.append((sizes, status, corner_failed, mismatch_failed, summary(runs)))
        for run in errors:
            print(f"{run['log']}: {run['error']}", file=sys.stderr)

    print(f"Sweep {arguments.stage}, held at " + " ".join(f"{key}={value:.2f}" for key, value in base.items()))
    runs_per_candidate = f"{len(CORNERS)} corners" + (f" and {len(conditions) - len(CORNERS)} mismatch runs"
                                                      if arguments.mismatch else "")
    print(f"Each candidate ran {runs_per_candidate}, figures are the worst over all of them.")
    print_sweep(arguments.stage, rows)
    return 2 if broken else 0


def check(arguments, runner):
    sizes = sizes_from(arguments)
    problems = check_limits(sizes)
    if problems:
        sys.exit(f"outside layout limits: {' '.join(problems)}")

    corner_jobs = [("tran", sizes, *corner, None) for corner in CORNERS]
    mismatch_jobs = [("tran", sizes, *corner, seed) for corner in MISMATCH_CORNERS for seed in SEEDS]
    static_jobs = [("static", sizes, *corner, None) for corner in STATIC_CORNERS]
    results = runner.run(corner_jobs + mismatch_jobs + static_jobs)
    corner_runs = results[:len(corner_jobs)]
    mismatch_runs = results[len(corner_jobs):len(corner_jobs) + len(mismatch_jobs)]
    static_runs = results[len(corner_jobs) + len(mismatch_jobs):]

    print("Sizes " + " ".join(f"{key}={value:.2f}" for key, value in sizes.items()))
    print()
    print_transient("Corners", [(corner_name(*run["job"][2:5]), [run]) for run in corner_runs])
    groups = []
    for corner in MISMATCH_CORNERS:
        groups.append((corner_name(*corner) + " mc", [run for run in mismatch_runs if run["job"][2:5] == corner]))
    print_transient(f"Mismatch, seeds {SEEDS[0]} to {SEEDS[-1]}", groups)
    print_static(static_runs)

    errors = [run for run in results if run["error"]]
    failures = [(run, judge_transient(run) if run["job"][0] == "tran" else judge_static(run)) for run in results]
    failures = [(run, found) for run, found in failures if found]
    for run, found in failures:
        print(f"FAIL {run['log']}: {', '.join(found)}")
    figures = summary(corner_runs + mismatch_runs)
    print(f"Worst xn after recovery {text(figures['xn'], digits=3)} VDD, worst write {text(figures['write'], 1e12)} ps, "
          f"worst X fall {text(figures['fall'], 1e12)} ps (kit {text(figures['fall_kit'], 1e12)} ps)")
    print(f"{len(results) - len(failures)} passed, {len(failures)} failed")
    if errors:
        return 2
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["sweep", "check"])
    parser.add_argument("--stage", choices=list(STAGES), default="inverter")
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--jobs", type=int, default=4)
    for key in CHOSEN:
        parser.add_argument(f"--{key}", type=float)
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    if not 1 <= arguments.jobs <= 4:
        sys.exit("--jobs must be 1 to 4")

    runner = Runner(arguments.jobs)
    if arguments.mode == "sweep":
        return sweep(arguments, runner)
    return check(arguments, runner)


if __name__ == "__main__":
    sys.exit(main())
