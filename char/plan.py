import dataclasses
import itertools
import re

from ebpcell.celldef import expression_names

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Side states whose delays lie within this share of each other at every grid point share one table.
SPLIT_SHARE = 0.05


class PlanError(ValueError):
    pass


def evaluate(function, levels):
    """The output level of a Liberty function such as "(S & A1) | (!S & A0)" at 0/1 input levels."""
    names = expression_names(function, function)
    missing = sorted(names - set(levels))
    if missing:
        raise PlanError(f"{function!r} needs {' '.join(missing)}")
    python = re.sub(r"[A-Za-z][A-Za-z0-9_]*", lambda match: f"levels[{match.group(0)!r}]", function)
    return eval(python.replace("!", "~"), {"__builtins__": {}}, {"levels": levels}) & 1


@dataclasses.dataclass(frozen=True)
class State:
    """Levels of the inputs other than the switching pin, in the definition's input order."""
    levels: tuple

    @property
    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.levels)

    @property
    def sdf_cond(self):
        return " && ".join(f"{pin} == 1'b{level}" for pin, level in self.levels)

    @property
    def tag(self):
        return "_".join(f"{pin}{level}" for pin, level in self.levels)

    def dict(self):
        return dict(self.levels)


@dataclasses.dataclass(frozen=True)
class Arc:
    """One switching input in one side state; sense is None where the output does not move."""
    pin: str
    output: str
    state: State
    sense: str | None

    @property
    def name(self):
        return f"{self.pin}_{self.state.tag}" if self.state.levels else self.pin

    def output_rises(self, input_rises):
        if self.sense is None:
            return None
        return input_rises == (self.sense == "positive_unate")


def arcs(definition):
    """Every side state of every input, sensitising or not, with the sense it gives each output."""
    inputs = list(definition["inputs"])
    found = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            state = State(tuple(zip(others, values)))
            for output, function in definition["outputs"].items():
                low = evaluate(function, dict(state.levels, **{pin: 0}))
                high = evaluate(function, dict(state.levels, **{pin: 1}))
                sense = None if low == high else ("positive_unate" if high else "negative_unate")
                found.append(Arc(pin, output, state, sense))
    return found


def input_states(definition):
    inputs = list(definition["inputs"])
    return [State(tuple(zip(inputs, values))) for values in itertools.product((0, 1), repeat=len(inputs))]
