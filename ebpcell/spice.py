import concurrent.futures
import dataclasses
import math
import os
import queue
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parents[1]
# The corners run one after another, so one corner's runs may take every core of an 8-core host.
WORKERS_MAX = 8

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*)$")
VALUE = re.compile(rf"^({NUMBER})(?:\s+(?:targ|trig|at|from|with)\s*=.*)?$")
ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
    r"^Too (few|many) parameters for subcircuit|\bmeas\w*\s+\w+\s+\S+.*failed!|Could not find include file|"
    r"unknown subckt|Could not find a valid modelname|^Warning from checkvalid"
)
# signoff drops these lines and supplies models and cells itself, so the runner does the same.
KIT_LINE = re.compile(r"^\s*\.(inc\w*|lib)\s+['\"]?(\S*/)?(sg13g2_stdcell\.spice|corner\w+\.lib)\b", re.I)


class SpiceError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float
    seed: int | None = None

    @property
    def name(self):
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        name = f"{self.process}_{self.vdd:.2f}V_{temp}C".replace(".", "p")
        return name if self.seed is None else f"{name}_s{self.seed}"

    def __str__(self):
        words = f"{self.process} {self.vdd:g} V {self.temp:g} C"
        return words if self.seed is None else f"{words} seed {self.seed}"


@dataclasses.dataclass(frozen=True)
class Job:
    deck: Path
    corner: Corner
    netlists: tuple
    figures: tuple
    tag: str = ""


@dataclasses.dataclass
class Result:
    job: Job
    figures: dict
    cpu_seconds: float
    log: Path


# KIT FILES

def pdk_root():
    if "PDK_ROOT" not in os.environ:
        raise SpiceError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"])


def kit_cells():
    return pdk_root() / KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def extracted(cells, folder=ROOT / "build/extracted"):
    paths = [Path(folder) / f"{cell}.spice" for cell in cells]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SpiceError(f"no extracted netlist {' '.join(missing)}; run signoff extract first")
    return paths


# NETLISTS

def resize(text, devices):
    """The netlist with w and l of the named devices replaced, every other line as it was."""
    lines = text.splitlines()
    found = set()
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0] not in devices:
            continue
        found.add(words[0])
        for key, value in devices[words[0]].items():
            pattern = rf"(?<=\s){key}=\S+"
            if not re.search(pattern, line):
                raise SpiceError(f"device {words[0]} has no {key}= to replace")
            line = re.sub(pattern, f"{key}={value:.3f}u", line)
        lines[index] = line
    absent = sorted(set(devices) - found)
    if absent:
        raise SpiceError(f"no device {' '.join(absent)} in the netlist")
    return "\n".join(lines) + "\n"


# DECKS

def header(corner, netlists):
    models = pdk_root() / KIT / "libs.tech/ngspice/models/cornerMOSlv.lib"
    lines = [f"* {corner}"]
    if corner.seed is None:
        lines.append(f".lib {models} mos_{corner.process}")
    else:
        lines += [f".lib {models} mos_{corner.process}_mismatch", f".option seed={corner.seed}"]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    return "\n".join(lines) + "\n"


def body(deck):
    deck = Path(deck)
    if not deck.is_file():
        raise SpiceError(f"deck {deck} is missing")
    lines = deck.read_text().splitlines()[1:]
    kept = [line for line in lines if not KIT_LINE.match(line) and line.strip().lower() != ".end"]
    return "\n".join(kept) + "\n.end\n"


# OUTPUT

def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def figures(text, expected, where):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in expected:
            continue
        name, rest = match.group(1).lower(), match.group(2).strip()
        value = VALUE.match(rest)
        if not value or not math.isfinite(float(value.group(1))):
            raise SpiceError(f"{where}: cannot read {line.strip()!r}")
        found[name] = float(value.group(1))
    missing = [name for name in expected if name not in found]
    if missing:
        raise SpiceError(f"{where}: no figure {' '.join(missing)}")
    return found


# RUNNER

class Runner:
    def __init__(self, folder, workers=WORKERS_MAX):
        if not 1 <= workers <= WORKERS_MAX:
            raise SpiceError(f"workers is 1 to {WORKERS_MAX}, not {workers}")
        if shutil.which("ngspice") is None:
            raise SpiceError("ngspice is not on the PATH")
        self.workers = workers
        self.folders = queue.Queue()
        spiceinit = pdk_root() / KIT / "libs.tech/ngspice/.spiceinit"
        for number in range(workers):
            place = Path(folder) / f"worker{number}"
            place.mkdir(parents=True, exist_ok=True)
            # ngspice's own spinit sets two OpenMP threads, whose spinning costs about half again
            # the CPU of one thread, and OMP_NUM_THREADS does not override it.
            (place / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
            self.folders.put(place)
        self.environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")

    def simulate(self, job):
        deck = Path(job.deck)
        text = body(deck)
        name = job.tag or f"{deck.stem}_{job.corner.name}"
        place = self.folders.get()
        try:
            (place / f"{name}.cir").write_text(f"* {deck.stem}\n" + header(job.corner, job.netlists) + text)
            with open(place / f"{name}.log", "w") as log, open(place / f"{name}.err", "w") as err:
                process = subprocess.Popen(["ngspice", "-b", f"{name}.cir"], cwd=place, env=self.environment,
                                           stdin=subprocess.DEVNULL, stdout=log, stderr=err)
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
            output = (place / f"{name}.log").read_text(errors="replace")
            complaints = (place / f"{name}.err").read_text(errors="replace")
        finally:
            self.folders.put(place)
        where = f"deck {deck.name} at {job.corner} (log {place / name}.log)"
        found = errors(output + "\n" + complaints)
        if found:
            raise SpiceError(f"{where}: ngspice: {found[0]}")
        if process.returncode != 0:
            raise SpiceError(f"{where}: ngspice exit {process.returncode}")
        values = figures(output, [figure.lower() for figure in job.figures], where)
        return Result(job, values, usage.ru_utime + usage.ru_stime, place / f"{name}.log")

    def run(self, jobs):
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(self.simulate, jobs))

    def attempt(self, jobs):
        """As run, but a failed job gives its SpiceError in its place instead of stopping the rest."""

        def one(job):
            try:
                return self.simulate(job)
            except SpiceError as error:
                return error

        with concurrent.futures.ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(one, jobs))
