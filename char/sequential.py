import dataclasses
import itertools

from ebpcell import spice
from ebpcell.celldef import edge

from . import decks
from .decks import DELAY_SHARE, SLEW_HIGH, SLEW_LOW, instance
from .plan import LOADS, SLEWS, State, evaluate
from .tables import worst

# GRID AND LIMITS
CONSTRAINT_SLEWS = (0.0186, 0.51636, 2.5074)
CONSTRAINT_LOAD = LOADS[1]
# A capture passes when Q has crossed 50 % by PUSH_OUT times the settled CLK to Q after the edge and
# ends within END_SHARE of VDD from its rail.
PUSH_OUT = 1.1
END_SHARE = 0.1
RESOLUTION_NS = 0.001
BRACKET_NS = 0.05
DAMPING = 0.5
WIDENINGS = 4
FIRST_BRACKET = {"setup": (-0.2, 0.6), "hold": (-0.6, 0.2), "keep": (-0.6, 0.2),
                 "recovery": (-0.2, 0.6), "removal": (-0.6, 0.2), "recovery_held": (-0.2, 0.6),
                 "removal_held": (-0.6, 0.2), "high": (0.05, 0.45), "low": (0.05, 0.45), "clear": (0.05, 0.45),
                 "clear_high": (0.05, 0.45)}
MAX_STEP_PS = 10
# A hold search whose data ramp is shorter than FINE_RAMP_NS tightens ngspice's error control. At the
# defaults the 10 ps step left those holds up to 3 ps short.
FINE_RAMP_NS = 0.1
FINE_OPTIONS = "reltol=1e-4 trtol=1"
# Leakage reads, and the share by which they may differ
LEAKAGE_US = (16, 32)
LEAKAGE_SHARE = 0.03
QUIET_NS = 0.3
SETTLE_NS = 1.0
# Grid points in waves, so that each point after the first starts from a neighbour's answer.
WAVES = (((0, 0),), ((0, 1), (1, 0)), ((0, 2), (1, 1), (2, 0)), ((1, 2), (2, 1)), ((2, 2),))


class SequentialError(Exception):
    pass


# The CLK edges that store the opposite level before a search are fast, whatever the grid's slew.
STORE_SLEW = 0.0186


def ramp(slew):
    """0 % to 100 % time of a linear ramp whose 20 % to 80 % time is slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)



STORE_RAMP = ramp(STORE_SLEW)

def check_slew(slew, grid=CONSTRAINT_SLEWS):
    if not any(abs(slew - point) < 1e-9 for point in grid):
        raise SequentialError(f"slew {slew:g} ns is not a point of the constraint grid {grid}")
    return slew


# CASES
@dataclasses.dataclass(frozen=True)
class Case:
    """A data pin's edge in one side state of the other data pins, and the level that the CLK edge
    stores when the pin has made it in time. A hold stores the other level."""
    pin: str
    rises: bool
    state: State
    stored: int

    @property
    def name(self):
        tag = f"_{self.state.tag}" if self.state.levels else ""
        return f"{self.pin}_{'rise' if self.rises else 'fall'}{tag}".lower()


def clock_pin(definition):
    pin, rising = edge(definition["ff"]["clocked_on"], "clocked_on")
    if not rising:
        raise SequentialError(f"{definition['cell']}: only flip-flops clocked on a rising edge are characterised")
    return pin


def clear_pin(definition):
    """The pin of an asynchronous clear, or None. A clear is active low, as RESET_B of the kit's flip-flops."""
    if "clear" not in definition["ff"]:
        return None
    pin, high = edge(definition["ff"]["clear"], "clear")
    if high:
        raise SequentialError(f"{definition['cell']}: only clears that act while their pin is low are characterised")
    return pin


def data_pins(definition):
    clock, clear = clock_pin(definition), clear_pin(definition)
    return [pin for pin in definition["inputs"] if pin not in (clock, clear)]


def released(definition, vdd):
    """The clear pin held high, so that the clear stays inactive; nothing for a cell without one."""
    pin = clear_pin(definition)
    return [] if pin is None else [f"V{pin} {pin.lower()} 0 {vdd:g}"]


def storing_states(definition, level):
    """Every data state under which the clock edge stores level."""
    pins = data_pins(definition)
    found = []
    for values in itertools.product((0, 1), repeat=len(pins)):
        levels = dict(zip(pins, values))
        if evaluate(definition["ff"]["next_state"], levels) == level:
            found.append(levels)
    return found


def storing(definition, level):
    """Data levels under which the clock edge stores level."""
    found = storing_states(definition, level)
    if not found:
        raise SequentialError(f"{definition['cell']}: no data state stores {level}")
    return found[0]


def cases(definition):
    """Every edge of every data pin in each side state where it moves the next state."""
    pins = data_pins(definition)
    function = definition["ff"]["next_state"]
    found = []
    for pin in pins:
        others = [other for other in pins if other != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            state = State(tuple(zip(others, values)))
            low = evaluate(function, dict(state.levels, **{pin: 0}))
            high = evaluate(function, dict(state.levels, **{pin: 1}))
            if low == high:
                continue
            for rises in (True, False):
                found.append(Case(pin, rises, state, high if rises else low))
    return found


def largest(values):
    """The largest requirement over side states, which is the one that a path must meet."""
    values = list(values)
    if not values:
        raise SequentialError("no side state to pick a requirement from")
    return max(values)


# WAVEFORMS
def pwl(name, net, points):
    """A PWL source; a time is in ns or a parameter expression, a level in V or an expression."""
    def time(value):
        return f"{value:.6g}n" if isinstance(value, (int, float)) else f"{{{value}}}"

    def level(value):
        return f"{value:g}" if isinstance(value, (int, float)) else f"{{{value}}}"

    return f"V{name} {net} 0 PWL({' '.join(f'{time(t)} {level(v)}' for t, v in points)})"


@dataclasses.dataclass
class Timeline:
    """Sources and times of one search: its edge, stop, settled parameter value and stored level. A pin
    that moves tdata after the edge has moves = 1, and one that moves tdata before it moves = -1."""
    sources: list
    edge: float
    stop: float
    settled: float
    stored: int
    check: float | None = None
    moves: int | None = None


def data_timeline(definition, kind, case, clock_ramp, data_ramp, vdd):
    """For setup, the first CLK rise stores the level opposite to the case's, the pin makes the case's
    edge tdata before the edge, and the edge must store the new level. For hold, the pin makes the
    case's edge tdata after the edge, as Liberty's hold tables count it: it sits at the level before
    that edge while CLK is low, and the edge must store what that level gives. For keep, a hold with
    that level stored by the first rise already, Q must keep it as the pin moves."""
    clock = clock_pin(definition)
    store = 0.1 + STORE_RAMP / 2
    fall = store + STORE_RAMP + QUIET_NS
    early = fall + STORE_RAMP / 2 + QUIET_NS
    ready = fall + STORE_RAMP / 2 + clock_ramp / 2 + QUIET_NS
    # A hold case's pin arrives at early and may leave before the edge, so the edge leaves room for
    # both of its ramps.
    edge_time = max(early + (1.5 if kind == "hold" else 1.0) * data_ramp + 1.0, ready)
    stop = edge_time + clock_ramp / 2 + SETTLE_NS
    levels = dict(case.state.levels)
    if evaluate(definition["ff"]["next_state"], dict(levels, **{case.pin: int(not case.rises)})) == case.stored:
        raise SequentialError(f"{definition['cell']}: case {case.name} stores {case.stored} at both levels")
    begin, finish = (0, vdd) if case.rises else (vdd, 0)
    stored = case.stored
    if kind == "setup":
        points = [(0, begin), ("edge-tdata-dramp/2", begin), ("edge-tdata+dramp/2", finish)]
        settled = edge_time - early - data_ramp / 2
    elif kind == "hold":
        points = [(0, finish), (early, finish), (early + data_ramp, begin), ("edge+tdata-dramp/2", begin),
                  ("edge+tdata+dramp/2", finish)]
        settled = stop - edge_time + data_ramp
        stored = 1 - case.stored
    else:
        points = [(0, begin), ("edge+tdata-dramp/2", begin), ("edge+tdata+dramp/2", finish)]
        settled = stop - edge_time + data_ramp
        stored = 1 - case.stored
    sources = [pwl(clock, clock.lower(), [(0, 0), (store - STORE_RAMP / 2, 0), (store + STORE_RAMP / 2, vdd),
                                          (fall - STORE_RAMP / 2, vdd), (fall + STORE_RAMP / 2, 0),
                                          (edge_time - clock_ramp / 2, 0), (edge_time + clock_ramp / 2, vdd)]),
               pwl(case.pin, case.pin.lower(), points)]
    sources += [f"V{pin} {pin.lower()} 0 {vdd if level else 0:g}" for pin, level in levels.items()]
    sources += released(definition, vdd)
    # Q holds its level through the edge of a keep, so a failed hold shows as Q leaving it afterwards.
    check = edge_time + clock_ramp / 2 + SETTLE_NS / 2 if kind == "keep" else None
    return Timeline(sources, edge_time, stop, settled, stored, check, -1 if kind == "setup" else 1)


def pulse_timeline(definition, kind, clock_ramp, data_ramp, vdd, stored=1):
    """A CLK pulse of width tdata, 50 % to 50 %, high or low, that must store a level over the other.

    A pulse shorter than its ramps does not reach the rail: both ramps then meet in the pulse's
    middle, at the height that they reach there."""
    clock = clock_pin(definition)
    zero, one = storing(definition, 1 - stored), storing(definition, stored)
    store = 0.1 + STORE_RAMP / 2
    if kind == "high":
        back = store + STORE_RAMP + QUIET_NS
        change = back + STORE_RAMP / 2 + QUIET_NS
        before = [(0, 0), (store - STORE_RAMP / 2, 0), (store + STORE_RAMP / 2, vdd),
                  (back - STORE_RAMP / 2, vdd), (back + STORE_RAMP / 2, 0)]
    else:
        change = store + STORE_RAMP / 2 + QUIET_NS
        before = [(0, 0), (store - STORE_RAMP / 2, 0), (store + STORE_RAMP / 2, vdd)]
    edge_time = change + data_ramp + clock_ramp / 2 + 1.0
    stop = edge_time + clock_ramp + longest_pulse(clock_ramp) + 2 * SETTLE_NS
    rest, peak = (0, "vdd*height") if kind == "high" else (vdd, "vdd*(1-height)")
    pulse = [(edge_time - clock_ramp / 2, rest), ("edge-cr_half+rise_end", peak),
             ("edge+tdata+cr_half-rise_end+1e-15", peak), ("edge+tdata+cr_half", rest)]
    sources = [pwl(clock, clock.lower(), before + pulse)]
    for pin in data_pins(definition):
        first, last = vdd * zero[pin], vdd * one[pin]
        sources.append(pwl(pin, pin.lower(), [(0, first), (change, first), (change + data_ramp, last)]))
    sources += released(definition, vdd)
    return Timeline(sources, edge_time, stop, 2 * clock_ramp + 1.0, stored)


def clear_case(definition, levels):
    """The clear pin's release in one data state that stores 1."""
    if evaluate(definition["ff"]["next_state"], levels) != 1:
        raise SequentialError(f"{definition['cell']}: data state {levels} does not store 1")
    pins = data_pins(definition)
    return Case(clear_pin(definition), True, State(tuple((pin, levels[pin]) for pin in pins)), 1)


def clear_timeline(definition, kind, case, clock_ramp, data_ramp, vdd, held=False):
    """For recovery, the clear pin rises tdata before the CLK edge, and the edge must store 1. For
    removal, it rises tdata after the edge, and Q must stay 0. A fast CLK pulse under the clear comes
    first, as a clock that runs through a reset gives. Held, the clear and a low CLK stand from the
    start instead, as after power-up, which leaves the latches' stack nodes otherwise charged."""
    clock = clock_pin(definition)
    store = 0.1 + STORE_RAMP / 2
    fall = store + STORE_RAMP + QUIET_NS
    early = fall + STORE_RAMP / 2 + QUIET_NS
    ready = fall + STORE_RAMP / 2 + clock_ramp / 2 + QUIET_NS
    edge_time = max(early + data_ramp + 1.0, ready)
    stop = edge_time + clock_ramp / 2 + SETTLE_NS
    if kind == "recovery":
        points = [(0, 0), ("edge-tdata-dramp/2", 0), ("edge-tdata+dramp/2", vdd)]
        settled = edge_time - early - data_ramp / 2
        stored, check = 1, None
    else:
        points = [(0, 0), ("edge+tdata-dramp/2", 0), ("edge+tdata+dramp/2", vdd)]
        settled = stop - edge_time + data_ramp
        stored, check = 0, edge_time + clock_ramp / 2 + SETTLE_NS / 2
    first = [] if held else [(store - STORE_RAMP / 2, 0), (store + STORE_RAMP / 2, vdd),
                             (fall - STORE_RAMP / 2, vdd), (fall + STORE_RAMP / 2, 0)]
    sources = [pwl(clock, clock.lower(), [(0, 0), *first, (edge_time - clock_ramp / 2, 0),
                                          (edge_time + clock_ramp / 2, vdd)]),
               pwl(case.pin, case.pin.lower(), points)]
    sources += [f"V{pin} {pin.lower()} 0 {vdd if level else 0:g}" for pin, level in case.state.levels]
    return Timeline(sources, edge_time, stop, settled, stored, check, -1 if kind == "recovery" else 1)


def clear_pulse_timeline(definition, pulse_ramp, vdd, clock_high=False):
    """A low pulse of the clear pin, tdata wide from 50 % to 50 %, after a CLK rise stored 1, with CLK
    low again or still high; Q must end at 0. With CLK high the pulse must also force the master. A
    pulse shorter than its ramps turns where they meet, as on CLK."""
    clock, pin = clock_pin(definition), clear_pin(definition)
    store = 0.1 + STORE_RAMP / 2
    back = store + STORE_RAMP + QUIET_NS
    edge_time = back + STORE_RAMP / 2 + QUIET_NS + pulse_ramp / 2 + 1.0
    stop = edge_time + pulse_ramp + longest_pulse(pulse_ramp) + 2 * SETTLE_NS
    pulse = [(0, vdd), (edge_time - pulse_ramp / 2, vdd), ("edge-cr_half+rise_end", "vdd*(1-height)"),
             ("edge+tdata+cr_half-rise_end+1e-15", "vdd*(1-height)"), ("edge+tdata+cr_half", vdd)]
    back_down = [] if clock_high else [(back - STORE_RAMP / 2, vdd), (back + STORE_RAMP / 2, 0)]
    sources = [pwl(clock, clock.lower(), [(0, 0), (store - STORE_RAMP / 2, 0), (store + STORE_RAMP / 2, vdd),
                                          *back_down]),
               pwl(pin, pin.lower(), pulse)]
    sources += [f"V{name} {name.lower()} 0 {vdd if level else 0:g}" for name, level in storing(definition, 1).items()]
    return Timeline(sources, edge_time, stop, 2 * pulse_ramp + 1.0, 0, stop - 0.02)


def cell_and_load(cell, cell_ports, output, load_pf):
    """The cell on nets named as its ports, on the deck's supplies, with its output's load."""
    nets = {port: port.lower() for port in cell_ports}
    nets.update(VDD="vdd", VSS="0")
    return ["* CELL AND LOAD", instance(cell, cell_ports, nets), f"CLOAD {output.lower()} 0 {load_pf:g}p", ""]


def transient(stop):
    # Steps longer than 5 ps stopped ngspice at the corner of the slowest CLK ramp into 0.18 pF.
    return [f".tran 1p {stop:.6g}n 0 {decks.MAX_STEP_PS}p", "", "* MEASURES"]


# SEARCH DECK
def search_deck(cell, cell_ports, definition, kind, case, data_slew, clock_slew, bracket, vdd, stored=1, at=None):
    """One ngspice session that finds the least passing tdata of a setup, hold, recovery, removal or
    pulse width. The clear's pulse width takes its slew as data_slew.

    The session runs the capture once with time to spare for the settled CLK to Q, checks that the
    bracket's upper end passes and its lower end fails, widening it at most WIDENINGS times, and
    halves it to RESOLUTION_NS. It prints search_failed = 1 if the bracket never held the answer.
    Given at, in ns, the session only tries that tdata and prints passes = 1 or 0."""
    clock = clock_pin(definition).lower()
    clock_ramp, data_ramp = ramp(check_slew(clock_slew)), ramp(check_slew(data_slew))
    pulse_ramp = clock_ramp
    if kind in ("setup", "hold", "keep"):
        line = data_timeline(definition, kind, case, clock_ramp, data_ramp, vdd)
    elif kind in ("high", "low"):
        line = pulse_timeline(definition, kind, clock_ramp, data_ramp, vdd, stored)
    elif kind in ("recovery", "removal", "recovery_held", "removal_held") and clear_pin(definition):
        line = clear_timeline(definition, kind.split("_")[0], case, clock_ramp, data_ramp, vdd,
                              held=kind.endswith("_held"))
    elif kind in ("clear", "clear_high") and clear_pin(definition):
        line = clear_pulse_timeline(definition, data_ramp, vdd, clock_high=kind == "clear_high")
        pulse_ramp = data_ramp
    else:
        raise SequentialError(f"no search of kind {kind!r} for {definition['cell']}")
    output = next(iter(definition["outputs"])).lower()
    middle = DELAY_SHARE * vdd
    # gt and lt, since > and < would redirect output in ngspice's control language
    if line.stored:
        test, direction = f"(qcheck gt {middle:g}) & (qend gt {(1 - END_SHARE) * vdd:g})", "rise"
    else:
        test, direction = f"(qcheck lt {middle:g}) & (qend lt {END_SHARE * vdd:g})", "fall"
    after = "$tdatas + " if kind == "low" else ""
    tran = f"tran 1p {line.stop:.6g}n 0 {MAX_STEP_PS}p"
    # cramp and cr_half are the ramp of the pulsed pin, CLK's but for the clear's pulse width.
    options = f" {FINE_OPTIONS}" if kind in ("hold", "keep") and data_ramp < FINE_RAMP_NS else ""
    lines = [f"* {cell} {kind} search", "", f".option method=gear{options}",
             f".param cramp={pulse_ramp:.6g}n", f".param dramp={data_ramp:.6g}n", f".param cr_half={pulse_ramp / 2:.6g}n",
             f".param edge={line.edge:.6g}n", f".param tdata={line.settled:.6g}n",
             ".param rise_end={min(cramp, (tdata+cramp)/2)}", ".param height={rise_end/cramp}", "",
             "* SOURCES", f"VDD vdd 0 {vdd:g}", *line.sources, "",
             *cell_and_load(cell, cell_ports, output, CONSTRAINT_LOAD)]

    def run(value):
        # After a low pulse Q moves at its end, so the time of the check follows tdata.
        moving = [f"let check = {line.edge:.6g}e-9 + ${value} + {PUSH_OUT}*$delay", 'set checkt = "$&check"'] \
            if kind == "low" else []
        if line.moves is None:
            timing, last = [tran], f"{line.stop - 0.02:.6g}n"
        else:
            # The run lasts until the moving pin's ramp has ended and Q has settled after it, and Q is
            # judged there. A slow ramp that started late still leaves the cell part-way at the fixed stop.
            sign = "+" if line.moves > 0 else "-"
            timing = [f"let finish = {line.edge:.6g}e-9 {sign} ${value} + {(data_ramp / 2 + SETTLE_NS) * 1e-9:.6e}",
                      f"if finish lt {line.stop * 1e-9:.6e}", f"  let finish = {line.stop * 1e-9:.6e}", "end",
                      "let last = finish - 2e-11", 'set finish = "$&finish"', 'set last = "$&last"',
                      f"tran 1p $finish 0 {MAX_STEP_PS}p"]
            last = "$last"
        return [f"alterparam tdata = ${value}", "reset", *timing, *moving,
                f"meas tran qcheck find v({output}) at=$checkt",
                f"meas tran qend find v({output}) at={last}",
                f"let good = {test}", 'set good = "$&good"', "destroy all"]

    def indent(block, depth):
        return ["  " * depth + text for text in block]

    if line.check is not None:
        settle = [f"set checkt = {line.check * 1e-9:.6e}"]
    else:
        settle = ["alterparam tdata = $tdatas", "reset", tran,
                  f"meas tran settled trig v({clock}) val={middle:g} rise=1 td={line.edge - 0.5:.6g}n "
                  f"targ v({output}) val={middle:g} {direction}=1 td={line.edge - 0.5:.6g}n",
                  'set delay = "$&settled"',
                  f"let check = {line.edge:.6g}e-9 + {after}{PUSH_OUT}*settled", 'set checkt = "$&check"',
                  "destroy all"]
    if at is not None:
        control = [".control", "set num_threads=1", f"set at = {at * 1e-9:.6e}",
                   f"set tdatas = {line.settled * 1e-9:.6e}", *settle, *run("at"), 'echo "passes = $good"', ".endc"]
        return "\n".join(lines + control + ["", ".end", ""]), ["passes"]
    low, high = bracket
    control = [".control", "set num_threads=1", f"set lo = {low * 1e-9:.6e}", f"set hi = {high * 1e-9:.6e}",
               f"set span = {(high - low) * 1e-9:.6e}", f"set tdatas = {line.settled * 1e-9:.6e}",
               *settle, "set found_high = 0", "set found_low = 0",

               # The upper end must pass: move the bracket up until it does.
               f"repeat {WIDENINGS + 1}", *indent(run("hi"), 1),
               "  if $good", "    set found_high = 1", "    break", "  end",
               "  set lo = $hi", "  set found_low = 1", "  let moved = $hi + $span", '  set hi = "$&moved"',
               "  let grown = 2*$span", '  set span = "$&grown"', "end",

               # The lower end must fail: move the bracket down until it does, unless an upper end
               # that failed has become the lower end.
               "if $found_low", "else",
               f"  repeat {WIDENINGS + 1}", *indent(run("lo"), 2),
               "    if $good", "      set hi = $lo", "      let moved = $lo - $span", '      set lo = "$&moved"',
               "      let grown = 2*$span", '      set span = "$&grown"',
               "    else", "      set found_low = 1", "      break", "    end", "  end", "end",

               "let held = $found_high * $found_low", 'set held = "$&held"',
               "if $held", "  let width = $hi - $lo",
               f"  while width > {RESOLUTION_NS * 1e-9:.3e}",
               "    let middle = ($hi + $lo)/2", '    set middle = "$&middle"', *indent(run("middle"), 2),
               "    if $good", "      set hi = $middle", "    else", "      set lo = $middle", "    end",
               "    let width = $hi - $lo", "  end",
               '  echo "result = $hi"', '  echo "search_failed = 0"',
               "else", '  echo "result = 0"', '  echo "search_failed = 1"', "end", ".endc"]
    lines += control + ["", ".end", ""]
    return "\n".join(lines), ["result", "search_failed"]


def search_result(figures, where):
    if figures["search_failed"] != 0:
        raise SequentialError(f"{where}: the bracket did not hold the answer after {WIDENINGS} widenings")
    return figures["result"] * 1e9


def pulse_bracket(clock_ramp):
    """Pulse widths end near the ramp's length, where the pulse first reaches the rail."""
    return max(FIRST_BRACKET["high"][0], clock_ramp - 0.1), clock_ramp + 0.3


def longest_pulse(clock_ramp):
    """The widest pulse that a search can try after its last widening."""
    low, high = pulse_bracket(clock_ramp)
    return high + (2 ** WIDENINGS - 1) * (high - low)


def guess(found, point, slews=CONSTRAINT_SLEWS):
    """The answer at a grid point as the finished points around it foretell it.

    With three corners of a square finished, the fourth is their bilinear sum. Along one index, the
    last two points give a slope in slew, damped since requirements grow ever slower with slew. A
    lone neighbour gives its own value."""
    row, column = point
    for step_row, step_column in ((-1, -1), (-1, 1), (1, -1), (1, 1)):
        corner = (row + step_row, column + step_column)
        sides = ((row + step_row, column), (row, column + step_column))
        if corner in found and all(side in found for side in sides):
            return found[sides[0]] + found[sides[1]] - found[corner]
    for axis in (0, 1):
        for step in (-1, 1):
            first = (row - step, column) if axis == 0 else (row, column - step)
            second = (row - 2 * step, column) if axis == 0 else (row, column - 2 * step)
            if first in found and second in found:
                at = [slews[index[axis]] for index in (point, first, second)]
                slope = (found[first] - found[second]) / (at[1] - at[2])
                return found[first] + DAMPING * slope * (at[0] - at[1])
    near = [found[other] for other in ((row - 1, column), (row, column - 1), (row + 1, column), (row, column + 1))
            if other in found]
    return near[0] if near else None


def bracket_from(kind, found, point):
    """A bracket around the answer that the finished grid points foretell, or the first of its kind."""
    centre = guess(found, point)
    if centre is None:
        return FIRST_BRACKET[kind]
    return centre - BRACKET_NS, centre + BRACKET_NS


# LARGEST OVER MEMBERS
@dataclasses.dataclass(frozen=True)
class Member:
    """One search whose requirement a table takes if it is the largest of its group."""
    kind: str
    case: Case | None = None
    stored: int = 1

    @property
    def name(self):
        return f"{self.kind}_{self.case.name}" if self.case else f"{self.kind}_q{self.stored}"


def clear_groups(definition):
    """Recovery and removal of the clear pin, each over the data states that store 1, after a CLK pulse
    under the clear and with the clear held from the start; none without a clear."""
    clear = clear_pin(definition)
    if clear is None:
        return {}
    members = [clear_case(definition, levels) for levels in storing_states(definition, 1)]
    return {(kind, clear, True): [Member(each, case) for each in (kind, f"{kind}_held") for case in members]
            for kind in ("recovery", "removal")}


def group_requirements(groups, waves, make, first, run):
    """The largest requirement of each group of members at each point.

    At a point only one member of a group is searched, the one that was largest at the group's last
    point. The others are tried once at its answer, and one that fails there is searched upwards from
    it. A capture that passes at some tdata passes at every larger one, so a member that passes at
    the answer needs no more. make(member, point, bracket, at) gives a job, first(member, found,
    point) the bracket of a search, and run(jobs) their results in order."""
    found = {key: {} for key in groups}
    leader = {key: members[0] for key, members in groups.items()}
    for wave in waves:
        asks = [(key, point) for key in groups for point in wave]

        # LEADING MEMBERS
        jobs = [make(leader[key], point, first(leader[key], found[key], point), None) for key, point in asks]
        answers = {}
        for (key, point), result in zip(asks, run(jobs)):
            answers[(key, point)] = {leader[key]: search_result(result.figures, f"deck {result.job.deck.name}")}

        # THE OTHERS AT THE ANSWER
        tries = [(key, point, member) for key, point in asks for member in groups[key] if member != leader[key]]
        jobs = [make(member, point, None, answers[(key, point)][leader[key]]) for key, point, member in tries]
        above = []
        for (key, point, member), result in zip(tries, run(jobs)):
            passes = result.figures["passes"]
            if passes not in (0, 1):
                raise SequentialError(f"deck {result.job.deck.name}: passes is {passes:g}, not 0 or 1")
            if not passes:
                above.append((key, point, member))

        # SEARCHES ABOVE THE ANSWER
        jobs = []
        for key, point, member in above:
            start = answers[(key, point)][leader[key]]
            jobs.append(make(member, point, (start, start + 2 * BRACKET_NS), None))
        for (key, point, member), result in zip(above, run(jobs)):
            answers[(key, point)][member] = search_result(result.figures, f"deck {result.job.deck.name}")

        for key, point in asks:
            values = answers[(key, point)]
            found[key][point] = largest(values.values())
            leader[key] = max(values, key=values.get)
    return found


# CLOCK TO Q
@dataclasses.dataclass(frozen=True)
class Event:
    """One CLK edge of the CLK to Q deck and the window in which it settles; q is Q's edge or None."""
    index: int
    number: int
    rises: bool
    q: str | None
    start: float
    ramp: float
    window: float

    @property
    def name(self):
        return f"e{self.index}_{self.number}"


# Per CLK slew: a rise that stores 1, a fall, a rise that stores 0, a fall, a rise that keeps 0, a fall.
CLOCK_STEPS = ((True, "rise"), (False, None), (True, "fall"), (False, None), (True, None), (False, None))
DATA_BEFORE = {0: 1, 2: 0}


# A short CLK pulse that stores 0 from the operating point; the first window waits for Q to settle after it.
FIRST_PULSE = (0.2, 0.25, 0.6, 0.65)


def clock_events(load_pf, slews=SLEWS):
    settle = decks.SETTLE_NS + decks.SETTLE_NS_PER_PF * load_pf
    data_ramp = ramp(SLEWS[1])
    time = FIRST_PULSE[-1] + settle
    found = []
    for index, slew in enumerate(slews):
        width = ramp(slew)
        for number, (rises, moves) in enumerate(CLOCK_STEPS):
            if number in DATA_BEFORE:
                # The data moves in a slot of its own, so that no window holds its energy.
                time += data_ramp + 2 * QUIET_NS + 0.5
            found.append(Event(index, number, rises, moves, time, width, width + settle))
            time += width + settle + QUIET_NS
    return found, time


def clock_deck(cell, cell_ports, definition, load_pf, vdd, slews=SLEWS):
    """CLK to Q at every CLK slew into one load, with the data set before each storing rise."""
    clock = clock_pin(definition)
    pins = data_pins(definition)
    output = next(iter(definition["outputs"]))
    events, stop = clock_events(load_pf, slews)
    levels = {0: storing(definition, 0), 1: storing(definition, 1)}
    data_ramp = ramp(SLEWS[1])

    # SOURCES
    rise, high, fall, low = FIRST_PULSE
    clock_points = [(0, 0), (rise, 0), (high, vdd), (fall, vdd), (low, 0)]
    data_points = {pin: [(0, vdd * levels[0][pin])] for pin in pins}
    current = dict(levels[0])
    for event in events:
        if event.number in DATA_BEFORE:
            wanted = levels[DATA_BEFORE[event.number]]
            at = event.start - data_ramp - QUIET_NS - 0.5
            for pin in pins:
                if wanted[pin] != current[pin]:
                    data_points[pin] += [(at, vdd * current[pin]), (at + data_ramp, vdd * wanted[pin])]
            current = dict(wanted)
        level, target = (0, vdd) if event.rises else (vdd, 0)
        clock_points += [(event.start, level), (event.start + event.ramp, target)]
    lines = [f"* {cell} CLK to {output} into {load_pf:g} pF", "", ".option method=gear", "", "* SOURCES",
             f"VDD vdd 0 {vdd:g}", pwl(clock, clock.lower(), clock_points)]
    lines += [pwl(pin, pin.lower(), points) for pin, points in data_points.items()]
    lines += released(definition, vdd)
    q = output.lower()
    lines += ["", *cell_and_load(cell, cell_ports, output, load_pf), *transient(stop)]
    names = []
    middle = DELAY_SHARE * vdd
    for event in events:
        start, end = f"{event.start:.6g}n", f"{event.start + event.window:.6g}n"
        tag = event.name
        lines += [f".meas tran qvdd_{tag} integ i(VDD) from={start} to={end}",
                  f".meas tran qin_{tag} integ i(V{clock}) from={start} to={end}",
                  f".meas tran vstart_{tag} find v({q}) at={start}",
                  f".meas tran vout_{tag} find v({q}) at={end}"]
        names += [f"qvdd_{tag}", f"qin_{tag}", f"vstart_{tag}", f"vout_{tag}"]
        if event.q:
            first, second = (SLEW_LOW, SLEW_HIGH) if event.q == "rise" else (SLEW_HIGH, SLEW_LOW)
            lines += [f".meas tran delay_{tag} trig v({clock.lower()}) val={middle:g} rise=1 td={start} "
                      f"targ v({q}) val={middle:g} {event.q}=1 td={start}",
                      f".meas tran slew_{tag} trig v({q}) val={first * vdd:g} {event.q}=1 td={start} "
                      f"targ v({q}) val={second * vdd:g} {event.q}=1 td={start}"]
            names += [f"delay_{tag}", f"slew_{tag}"]
    lines += ["", ".end", ""]
    return "\n".join(lines), events, names


def stored_after(event):
    """Q's level at the end of an event's window."""
    return {0: 1, 1: 1, 2: 0, 3: 0, 4: 0, 5: 0}[event.number]


def stored_before(event):
    """Q's level at the start of an event's window: the last event's, or the 0 of the first pulse."""
    return stored_after(dataclasses.replace(event, number=(event.number - 1) % len(CLOCK_STEPS)))


def check_clock_levels(figures, events, vdd, output, where):
    """Q at its rail at the start and at the end of each window of a CLK to Q deck."""
    for event in events:
        for name, level, moment in (("vstart", stored_before(event), "before"), ("vout", stored_after(event), "after")):
            seen = figures[f"{name}_{event.name}"]
            if abs(seen - vdd * level) > decks.SETTLED_SHARE * vdd:
                raise SequentialError(f"{where}: {output} at {seen:.4g} V {moment} {event.name}, not {vdd * level:g} V")


# CLEAR ARC
@dataclasses.dataclass(frozen=True)
class ClearEvent:
    """One edge of the clear deck, on CLK or on the clear pin, and Q's level after it."""
    index: int
    number: int
    pin: str
    rises: bool
    q: int
    start: float
    ramp: float
    window: float

    @property
    def name(self):
        return f"r{self.index}_{self.number}"

    @property
    def clears(self):
        """The clock level under which this edge clears a stored 1, or None for any other edge."""
        return CLEARS.get(self.number)


# Per slew of the clear pin: CLK stores 1 and stays high, the clear falls and rises, CLK falls, stores 1
# again and falls, and the clear falls and rises with CLK low. Each step is its pin, edge and Q after it.
CLEAR_STEPS = (("clock", True, 1), ("clear", False, 0), ("clear", True, 0), ("clock", False, 0),
               ("clock", True, 1), ("clock", False, 1), ("clear", False, 0), ("clear", True, 0))
CLEARS = {1: 1, 6: 0}


def clear_events(definition, load_pf, slews=SLEWS):
    settle = decks.SETTLE_NS + decks.SETTLE_NS_PER_PF * load_pf
    pins = {"clock": clock_pin(definition), "clear": clear_pin(definition)}
    time = 1.0
    found = []
    for index, slew in enumerate(slews):
        for number, (pin, rises, q) in enumerate(CLEAR_STEPS):
            width = STORE_RAMP if pin == "clock" else ramp(slew)
            found.append(ClearEvent(index, number, pins[pin], rises, q, time, width, width + settle))
            time += width + settle + QUIET_NS
    return found, time


def clear_deck(cell, cell_ports, definition, load_pf, vdd, slews=SLEWS):
    """Q falling from 1 as the clear pin falls at every slew into one load, with CLK high and with CLK low."""
    clock, clear = clock_pin(definition), clear_pin(definition)
    if clear is None:
        raise SequentialError(f"{cell} has no clear")
    output = next(iter(definition["outputs"]))
    events, stop = clear_events(definition, load_pf, slews)

    # SOURCES
    # The clear holds the cell from the operating point until 0.5 ns, so that the first slew starts from
    # the state that the others start from. In a deck of two copies, an operating point with the clear
    # released moved the first clear with CLK high by 3 ps.
    points = {clock: [(0, 0)], clear: [(0, 0), (0.5, 0), (0.5 + STORE_RAMP, vdd)]}
    for event in events:
        level, target = (0, vdd) if event.rises else (vdd, 0)
        points[event.pin] += [(event.start, level), (event.start + event.ramp, target)]
    lines = [f"* {cell} {clear} to {output} into {load_pf:g} pF", "", ".option method=gear", "", "* SOURCES",
             f"VDD vdd 0 {vdd:g}", pwl(clock, clock.lower(), points[clock]), pwl(clear, clear.lower(), points[clear])]
    lines += [f"V{pin} {pin.lower()} 0 {vdd if level else 0:g}" for pin, level in storing(definition, 1).items()]
    q = output.lower()
    lines += ["", *cell_and_load(cell, cell_ports, output, load_pf), *transient(stop)]

    # MEASURES
    names = []
    middle = DELAY_SHARE * vdd
    for event in events:
        start, end = f"{event.start:.6g}n", f"{event.start + event.window:.6g}n"
        tag = event.name
        lines.append(f".meas tran vout_{tag} find v({q}) at={end}")
        names.append(f"vout_{tag}")
        if event.clears is None:
            continue
        lines += [f".meas tran qvdd_{tag} integ i(VDD) from={start} to={end}",
                  f".meas tran vstart_{tag} find v({q}) at={start}",
                  f".meas tran delay_{tag} trig v({clear.lower()}) val={middle:g} fall=1 td={start} "
                  f"targ v({q}) val={middle:g} fall=1 td={start}",
                  f".meas tran slew_{tag} trig v({q}) val={SLEW_HIGH * vdd:g} fall=1 td={start} "
                  f"targ v({q}) val={SLEW_LOW * vdd:g} fall=1 td={start}"]
        names += [f"qvdd_{tag}", f"vstart_{tag}", f"delay_{tag}", f"slew_{tag}"]
    lines += ["", ".end", ""]
    return "\n".join(lines), events, names


def clear_tables(runs, vdd, static_current, slews=SLEWS, loads=LOADS):
    """The clear arc's tables from the clear decks' results, given as (load index, events, result).

    Each point keeps the slower of the two clock levels for delay and slew, and their mean energy."""
    from .characterise import energy_pj
    size = len(slews), len(loads)
    by_clock = {level: {name: [[None] * size[1] for _ in range(size[0])] for name in
                        ("cell_fall", "fall_transition", "fall_energy")} for level in (0, 1)}
    for load_index, events, result in runs:
        figures = result.figures
        where = f"deck {result.job.deck.name}"
        for event in events:
            seen = figures[f"vout_{event.name}"]
            if abs(seen - vdd * event.q) > decks.SETTLED_SHARE * vdd:
                raise SequentialError(f"{where}: Q at {seen:.4g} V after {event.name}, not {vdd * event.q:g} V")
            if event.clears is None:
                continue
            before = figures[f"vstart_{event.name}"]
            if abs(before - vdd) > decks.SETTLED_SHARE * vdd:
                raise SequentialError(f"{where}: Q at {before:.4g} V before the clear {event.name}, not {vdd:g} V")
            table = by_clock[event.clears]
            table["cell_fall"][event.index][load_index] = figures[f"delay_{event.name}"] * 1e9
            table["fall_transition"][event.index][load_index] = figures[f"slew_{event.name}"] * 1e9
            table["fall_energy"][event.index][load_index] = energy_pj(figures, Point(event.name, event.window), vdd,
                                                                      loads[load_index], static_current)
    for level, named in by_clock.items():
        for name, table in named.items():
            if any(value is None for row in table for value in row):
                raise SequentialError(f"clear arc: {name} with CLK at {level} has holes")
    found = {"cell_fall": worst("delay", [by_clock[level]["cell_fall"] for level in (0, 1)]),
             "fall_transition": worst("slew", [by_clock[level]["fall_transition"] for level in (0, 1)]),
             "fall_energy": [[(low + high) / 2 for low, high in zip(*rows)]
                             for rows in zip(by_clock[0]["fall_energy"], by_clock[1]["fall_energy"])]}
    found["clock_low"], found["clock_high"] = by_clock[0], by_clock[1]
    return found


# DATA PINS WHILE CLK HOLDS
def data_events(slews=SLEWS):
    """Each data slew's rise and fall, first while CLK is low and then while it is high."""
    found = []
    time = 1.5
    for clock_level in (0, 1):
        for index, slew in enumerate(slews):
            for rises in (True, False):
                width = ramp(slew)
                found.append({"clock": clock_level, "index": index, "rises": rises, "start": time, "ramp": width,
                              "window": width + decks.SETTLE_NS})
                time += width + decks.SETTLE_NS + QUIET_NS
        if clock_level == 0:
            change = time
            time += 1.0
    return found, change, time


def data_deck(cell, cell_ports, definition, case, vdd, slews=SLEWS):
    """One data pin toggled at every slew while CLK holds low and then high; Q must not move."""
    clock = clock_pin(definition)
    pin = case.pin
    output = next(iter(definition["outputs"])).lower()
    events, change, stop = data_events(slews)
    levels = dict(case.state.levels)
    points = [(0, 0)]
    level = 0
    for event in events:
        target = vdd if event["rises"] else 0
        points += [(event["start"], level), (event["start"] + event["ramp"], target)]
        level = target
    clock_points = [(0, 0), (0.3, 0), (0.35, vdd), (0.8, vdd), (0.85, 0), (change, 0), (change + 0.05, vdd)]
    lines = [f"* {cell} {pin} while {clock} holds", "", ".option method=gear", "", "* SOURCES",
             f"VDD vdd 0 {vdd:g}", pwl(clock, clock.lower(), clock_points), pwl(pin, pin.lower(), points)]
    lines += [f"V{other} {other.lower()} 0 {vdd if value else 0:g}" for other, value in levels.items()]
    if pin != clear_pin(definition):
        lines += released(definition, vdd)
    lines += ["", *cell_and_load(cell, cell_ports, output, LOADS[0]), *transient(stop)]
    names = []
    for number, event in enumerate(events):
        start, end = f"{event['start']:.6g}n", f"{event['start'] + event['window']:.6g}n"
        tag = f"d{number}"
        lines += [f".meas tran qvdd_{tag} integ i(VDD) from={start} to={end}",
                  f".meas tran qin_{tag} integ i(V{pin}) from={start} to={end}",
                  f".meas tran vstart_{tag} find v({output}) at={start}",
                  f".meas tran vout_{tag} find v({output}) at={end}"]
        names += [f"qvdd_{tag}", f"qin_{tag}", f"vstart_{tag}", f"vout_{tag}"]
    lines += ["", ".end", ""]
    return "\n".join(lines), events, names


# LEAKAGE
def leakage_states(definition):
    """Every level of every input with every stored level, in the definition's input order. While the
    clear pin is low only 0 is stored."""
    inputs = list(definition["inputs"])
    clear = clear_pin(definition)
    found = []
    for values in itertools.product((0, 1), repeat=len(inputs)):
        state = State(tuple(zip(inputs, values)))
        for stored in (0, 1):
            if stored and clear and not state.dict()[clear]:
                continue
            found.append((state, stored))
    return found


def leakage_deck(cell, cell_ports, definition, vdd):
    """One instance per state: a CLK rise stores the level, then the inputs take the state's levels."""
    clock, clear = clock_pin(definition), clear_pin(definition)
    pins = data_pins(definition)
    states = leakage_states(definition)
    lines = [f"* {cell} static power in each input and stored state", "", ".option method=gear", ""]
    names = []
    for number, (state, stored) in enumerate(states):
        levels = state.dict()
        store = storing(definition, stored)
        nets = {port: f"{port.lower()}_{number}" for port in cell_ports}
        nets["VSS"] = "0"
        lines.append(f"VDD_{number} vdd_{number} 0 {vdd:g}")
        final_clock = vdd * levels[clock]
        lines.append(pwl(f"{clock}_{number}", nets[clock], [(0, 0), (0.2, 0), (0.25, vdd), (1.0, vdd),
                                                           (1.05, final_clock)]))
        for pin in pins:
            lines.append(pwl(f"{pin}_{number}", nets[pin], [(0, vdd * store[pin]), (0.5, vdd * store[pin]),
                                                          (0.55, vdd * levels[pin])]))
        if clear:
            lines.append(pwl(f"{clear}_{number}", nets[clear], [(0, vdd), (0.5, vdd), (0.55, vdd * levels[clear])]))
        lines.append(instance(cell, cell_ports, nets).replace("XDUT", f"XDUT{number}", 1))
        lines.append("")
    # A stack's middle node between two devices that are off charges through them for
    # microseconds, so each state is read twice, and leakage_figures holds both reads together.
    lines += [f".tran 1n {LEAKAGE_US[1]:g}u 0 50n", ""]
    for number, (state, _) in enumerate(states):
        for read, at in enumerate(LEAKAGE_US):
            lines.append(f".meas tran ivdd_{number}_{read} find i(VDD_{number}) at={at:g}u")
            names.append(f"ivdd_{number}_{read}")
        for pin, _ in state.levels:
            lines.append(f".meas tran i{pin.lower()}_{number} find i(V{pin}_{number}) at={LEAKAGE_US[1]:g}u")
            names.append(f"i{pin.lower()}_{number}")
        output = next(iter(definition["outputs"])).lower()
        lines.append(f".meas tran q_{number} find v({output}_{number}) at={LEAKAGE_US[1]:g}u")
        names.append(f"q_{number}")
    lines += ["", ".end", ""]
    return "\n".join(lines), states, names



# RUNS
class Point:
    """What energy_pj reads of an edge: its name and window."""

    def __init__(self, name, window):
        self.name, self.window = name, window


def job(folder, corner, netlist, tag, text, names):
    path = folder / f"{tag}.sp"
    path.write_text(text)
    return spice.Job(path, corner, (str(netlist),), tuple(names), tag=tag)


def characterise_cell(cell, definition, netlist, corner, runner, folder):
    """Tables of one flip-flop at one corner, with the CPU seconds of its ngspice runs."""
    from .characterise import energy_pj
    vdd = corner.vdd
    cell_ports = decks.ports(netlist, cell)
    folder.mkdir(parents=True, exist_ok=True)
    clock, clear = clock_pin(definition), clear_pin(definition)
    output = next(iter(definition["outputs"]))
    all_cases = cases(definition)
    seconds = 0.0

    def run(jobs):
        nonlocal seconds
        results = runner.run(jobs)
        seconds += sum(result.cpu_seconds for result in results)
        return results

    # TABLES AND STATIC POWER
    fixed = []
    for index, load in enumerate(LOADS):
        text, events, names = clock_deck(cell, cell_ports, definition, load, vdd)
        fixed.append((("clock", index, tuple(events)), job(folder, corner, netlist, f"{cell}_clock_c{index}", text, names)))
    chosen = {}
    for case in all_cases:
        chosen.setdefault(case.pin, case)
    if clear:
        # The clear pin toggles over a stored 0 with data that store 0, so that Q stays still.
        levels = tuple(storing(definition, 0).items())
        chosen[clear] = Case(clear, True, State(levels), 0)
        for index, load in enumerate(LOADS):
            text, events, names = clear_deck(cell, cell_ports, definition, load, vdd)
            fixed.append((("clear", index, tuple(events)),
                          job(folder, corner, netlist, f"{cell}_clear_c{index}", text, names)))
    for pin, case in chosen.items():
        text, events, names = data_deck(cell, cell_ports, definition, case, vdd)
        fixed.append((("data", pin), job(folder, corner, netlist, f"{cell}_data_{pin}", text, names)))
    text, states, names = leakage_deck(cell, cell_ports, definition, vdd)
    fixed.append((("leakage",), job(folder, corner, netlist, f"{cell}_leakage", text, names)))
    done = dict(zip([key for key, _ in fixed], run([item for _, item in fixed])))

    # LEAKAGE
    leakage_result = done[("leakage",)]
    leakage, static = [], []
    for number, (state, stored) in enumerate(states):
        figures = leakage_result.figures
        seen = figures[f"q_{number}"]
        if abs(seen - vdd * stored) > END_SHARE * vdd:
            raise SequentialError(f"{cell}: leakage state {number} holds {output} at {seen:.3g} V, not {stored}")
        early, current = (-figures[f"ivdd_{number}_{read}"] for read in (0, 1))
        if abs(current - early) > LEAKAGE_SHARE * abs(current):
            raise SequentialError(f"{cell}: supply current of leakage state {number} still moves, "
                                  f"{early:.4g} A at {LEAKAGE_US[0]:g} us and {current:.4g} A at {LEAKAGE_US[1]:g} us")
        power = vdd * current - sum(vdd * level * figures[f"i{pin.lower()}_{number}"] for pin, level in state.levels)
        when = "&".join([state.when, output if stored else f"!{output}"])
        leakage.append({"when": when, "state": dict(state.levels, **{output: stored}), "value": power * 1e12})
        static.append(current)
    static_current = sum(static) / len(static)

    # CLOCK TO Q
    size = len(SLEWS), len(LOADS)
    tables = {name: [[None] * size[1] for _ in range(size[0])] for name in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")}
    clock_energy = {"rise": [0.0] * size[0], "fall": [[] for _ in range(size[0])]}
    clock_charge = {"rise": [], "fall": []}
    for key, result in done.items():
        if key[0] != "clock":
            continue
        _, load_index, events = key
        load = LOADS[load_index]
        check_clock_levels(result.figures, events, vdd, output, f"deck {result.job.deck.name}")
        for event in events:
            figures = result.figures
            energy = energy_pj(figures, Point(event.name, event.window), vdd, load, static_current)
            if event.q:
                tables[f"cell_{event.q}"][event.index][load_index] = figures[f"delay_{event.name}"] * 1e9
                tables[f"{event.q}_transition"][event.index][load_index] = figures[f"slew_{event.name}"] * 1e9
                tables[f"{event.q}_energy"][event.index][load_index] = energy
            elif load_index == 0:
                if event.rises:
                    clock_energy["rise"][event.index] = energy
                else:
                    clock_energy["fall"][event.index].append(energy)
            if load_index == 0 and not event.q:
                charge = -figures[f"qin_{event.name}"]
                clock_charge["rise" if event.rises else "fall"].append((charge if event.rises else -charge) / vdd * 1e12)
    clock_energy["fall"] = [sum(values) / len(values) for values in clock_energy["fall"]]
    for name, table in tables.items():
        if any(value is None for row in table for value in row):
            raise SequentialError(f"{cell}: {name} has holes")

    # DATA PINS
    passive = [{"pin": clock, "when": "", "rise_energy": clock_energy["rise"], "fall_energy": clock_energy["fall"]}]
    capacitance = {clock: {"rise": {"": clock_charge["rise"]}, "fall": {"": clock_charge["fall"]}}}
    for key, result in done.items():
        if key[0] != "data":
            continue
        pin = key[1]
        _, events, _ = data_deck(cell, cell_ports, definition, chosen[pin], vdd)
        figures = result.figures
        records = {level: {"pin": pin, "when": clock if level else f"!{clock}", "rise_energy": [0.0] * size[0],
                           "fall_energy": [0.0] * size[0]} for level in (0, 1)}
        charges = {"rise": {}, "fall": {}}
        for number, event in enumerate(events):
            tag = f"d{number}"
            if abs(figures[f"vout_{tag}"] - figures[f"vstart_{tag}"]) > decks.SETTLED_SHARE * vdd:
                raise SequentialError(f"deck {result.job.deck.name}: {output} moved while {pin} switched with "
                                      f"{clock} at {event['clock']}")
            energy = energy_pj(figures, Point(tag, event["window"]), vdd, LOADS[0], static_current)
            side = "rise" if event["rises"] else "fall"
            records[event["clock"]][f"{side}_energy"][event["index"]] = energy
            charge = -figures[f"qin_{tag}"]
            when = records[event["clock"]]["when"]
            charges[side].setdefault(when, []).append((charge if event["rises"] else -charge) / vdd * 1e12)
        passive += list(records.values())
        capacitance[pin] = charges

    # CLEAR ARC
    clear_arc = None
    if clear:
        clear_arc = clear_tables([(key[1], key[2], result) for key, result in done.items() if key[0] == "clear"],
                                 vdd, static_current)

    # CONSTRAINTS
    # A hold must be met whether Q changes at the edge or keeps its level.
    kinds = {"setup": ("setup",), "hold": ("hold", "keep")}
    groups = {}
    for table, members in kinds.items():
        for pin in data_pins(definition):
            for rises in (True, False):
                group = [Member(kind, case) for kind in members for case in all_cases
                         if case.pin == pin and case.rises == rises]
                if not group:
                    raise SequentialError(f"{cell}: no {table} case of {pin} {'rising' if rises else 'falling'}")
                groups[(table, pin, rises)] = group
    groups.update(clear_groups(definition))

    def constraint_job(member, point, bracket, at):
        data_slew, clock_slew = CONSTRAINT_SLEWS[point[0]], CONSTRAINT_SLEWS[point[1]]
        text, names = search_deck(cell, cell_ports, definition, member.kind, member.case, data_slew, clock_slew,
                                  bracket, vdd, at=at)
        tag = f"{cell}_{member.name}_{point[0]}{point[1]}{'' if at is None else '_at'}"
        return job(folder, corner, netlist, tag, text, names)

    found = group_requirements(groups, WAVES, constraint_job,
                               lambda member, done, point: bracket_from(member.kind, done, point), run)
    constraints = {}
    for (table, pin, rises), values in found.items():
        constraints.setdefault(pin, {}).setdefault(table, {})["rise" if rises else "fall"] = [
            [values[(row, column)] for column in range(len(CONSTRAINT_SLEWS))] for row in range(len(CONSTRAINT_SLEWS))]

    # PULSE WIDTHS
    # Each pulse must store either level over the other, and the longer requirement is kept.
    def pulse_job(member, point, bracket, at):
        # The clear's pulse is on its own pin, so its slew goes in as the data slew.
        slews = (CONSTRAINT_SLEWS[point], CONSTRAINT_SLEWS[0]) if member.kind in ("clear", "clear_high") \
            else (CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[point])
        text, names = search_deck(cell, cell_ports, definition, member.kind, None, *slews, bracket, vdd,
                                  member.stored, at=at)
        tag = f"{cell}_{member.name}_{point}{'' if at is None else '_at'}"
        return job(folder, corner, netlist, tag, text, names)

    pulse_groups = {kind: [Member(kind, stored=stored) for stored in (1, 0)] for kind in ("high", "low")}
    if clear:
        pulse_groups["clear"] = [Member("clear", stored=0), Member("clear_high", stored=0)]
    widths = group_requirements(pulse_groups, [tuple(range(len(CONSTRAINT_SLEWS)))], pulse_job,
                                lambda member, done, point: pulse_bracket(ramp(CONSTRAINT_SLEWS[point])), run)
    pulse = {kind: [widths[kind][index] for index in range(len(CONSTRAINT_SLEWS))] for kind in pulse_groups}

    record = {"cell": cell, "sequential": True, "clock": clock, "output": output, "clock_to_q": tables,
              "passive": passive, "capacitance": capacitance, "leakage": leakage, "constraints": constraints,
              "pulse_width": pulse, "constraint_slews": list(CONSTRAINT_SLEWS)}
    if clear:
        record.update(clear=clear, clear_arc=clear_arc)
    return record, seconds
