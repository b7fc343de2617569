import dataclasses
import re
from pathlib import Path

from .plan import SLEWS

# Thresholds of the kit's Liberty, as shares of VDD
DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

SETTLE_NS = 0.5
SETTLE_NS_PER_PF = 20.0
# A combinational edge waits longer, for inner nets that a keeper lifts the last threshold. xn of
# ebp_xor2_1 comes within 2 % of VDD 0.72 ns after its input rises at ss and 125 C.
ARC_SETTLE_NS = 1.5
START_NS = 1.0
# The largest time step grows with the load, since a heavy load's slow edge needs fewer points.
MAX_STEP_PS = 5
MAX_STEP_PS_PER_PF = 50
MAX_STEP_PS_CEILING = 20
SETTLED_SHARE = 0.02


class DeckError(ValueError):
    pass


def ports(netlist, cell):
    """Port names of a subcircuit, in order, from its .subckt line."""
    path = Path(netlist)
    if not path.is_file():
        raise DeckError(f"no netlist {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise DeckError(f"{path} has no .subckt {cell}")


def instance(cell, cell_ports, nets):
    missing = [port for port in cell_ports if port not in nets]
    if missing:
        raise DeckError(f"{cell}: no net for port {' '.join(missing)}")
    return f"XDUT {' '.join(nets[port] for port in cell_ports)} {cell}"


@dataclasses.dataclass(frozen=True)
class Edge:
    """One input ramp: its slew index, direction, start and the window it has to settle in."""
    index: int
    input_rises: bool
    start: float
    ramp: float
    window: float

    @property
    def name(self):
        return f"{'r' if self.input_rises else 'f'}{self.index}"


def edges(load_pf, slews=SLEWS):
    """A rise and a fall for each slew, each ramp long enough that 20 % to 80 % takes the slew."""
    settle = ARC_SETTLE_NS + SETTLE_NS_PER_PF * load_pf
    found = []
    time = START_NS
    for index, slew in enumerate(slews):
        for input_rises in (True, False):
            ramp = slew / (SLEW_HIGH - SLEW_LOW)
            found.append(Edge(index, input_rises, time, ramp, ramp + settle))
            time += ramp + settle
    return found


def pwl(edge_list, vdd):
    points = ["0 0"]
    level = 0.0
    for edge in edge_list:
        target = vdd if edge.input_rises else 0.0
        points.append(f"{edge.start:.6g}n {level:g}")
        points.append(f"{edge.start + edge.ramp:.6g}n {target:g}")
        level = target
    return " ".join(points)


def transient(cell, cell_ports, arc, load_pf, vdd, slews=SLEWS, inner=()):
    """Deck text and the figure names for one arc and load, with every slew's rise and fall edge. Each
    inner net is read at the start of each edge."""
    edge_list = edges(load_pf, slews)
    stop = edge_list[-1].start + edge_list[-1].window + SETTLE_NS
    pin = arc.pin.lower()
    output = arc.output.lower()
    nets = {port: port.lower() for port in cell_ports}
    nets.update(VDD="vdd", VSS="0")
    lines = [
        f"* {cell} {arc.name} into {load_pf:g} pF",
        "",
        "* SOURCES",
        f"VDD vdd 0 {vdd:g}",
        f"VIN {pin} 0 PWL({pwl(edge_list, vdd)})",
    ]
    for side, level in arc.state.levels:
        lines.append(f"V{side} {side.lower()} 0 {vdd if level else 0:g}")
    lines += ["", "* CELL AND LOAD", instance(cell, cell_ports, nets), f"CLOAD {output} 0 {load_pf:g}p", ""]
    step = min(MAX_STEP_PS + MAX_STEP_PS_PER_PF * load_pf, MAX_STEP_PS_CEILING)
    lines.append(f".tran 1p {stop:.6g}n 0 {step:.3g}p")
    lines += ["", "* MEASURES"]
    names = []
    for edge in edge_list:
        start, end = f"{edge.start:.6g}n", f"{edge.start + edge.window:.6g}n"
        middle = DELAY_SHARE * vdd
        tag = edge.name
        lines.append(f".meas tran qvdd_{tag} integ i(VDD) from={start} to={end}")
        lines.append(f".meas tran qin_{tag} integ i(VIN) from={start} to={end}")
        lines.append(f".meas tran vstart_{tag} find v({output}) at={start}")
        lines.append(f".meas tran vout_{tag} find v({output}) at={end}")
        names += [f"qvdd_{tag}", f"qin_{tag}", f"vstart_{tag}", f"vout_{tag}"]
        for net in inner:
            lines.append(f".meas tran vinner_{net.lower()}_{tag} find v(xdut.{net.lower()}) at={start}")
            names.append(f"vinner_{net.lower()}_{tag}")
        rises = arc.output_rises(edge.input_rises)
        if rises is None:
            continue
        into = "rise" if edge.input_rises else "fall"
        out = "rise" if rises else "fall"
        first, second = (SLEW_LOW, SLEW_HIGH) if rises else (SLEW_HIGH, SLEW_LOW)
        lines.append(f".meas tran delay_{tag} trig v({pin}) val={middle:g} {into}=1 td={start} "
                     f"targ v({output}) val={middle:g} {out}=1 td={start}")
        lines.append(f".meas tran slew_{tag} trig v({output}) val={first * vdd:g} {out}=1 td={start} "
                     f"targ v({output}) val={second * vdd:g} {out}=1 td={start}")
        names += [f"delay_{tag}", f"slew_{tag}"]
    lines += ["", ".end", ""]
    return "\n".join(lines), edge_list, names


def leakage(cell, cell_ports, definition, states, vdd):
    """An operating-point deck with one instance per input state, each on supply sources of its own."""
    lines = [f"* {cell} static power in each input state", ""]
    names = []
    for number, state in enumerate(states):
        nets = {port: f"{port.lower()}_{number}" for port in cell_ports}
        nets["VSS"] = "0"
        lines.append(f"VDD_{number} vdd_{number} 0 {vdd:g}")
        nets["VDD"] = f"vdd_{number}"
        for pin, level in state.levels:
            lines.append(f"V{pin}_{number} {pin.lower()}_{number} 0 {vdd if level else 0:g}")
        lines.append(instance(cell, cell_ports, nets).replace("XDUT", f"XDUT{number}", 1))
        lines.append("")
    lines += [".control", "op"]
    # Power from every source, since the pass pairs leak from a high input pin to a low one.
    for number, state in enumerate(states):
        sources = [f"v(vdd_{number})*i(vdd_{number})"]
        sources += [f"v({pin.lower()}_{number})*i(v{pin.lower()}_{number})" for pin, _ in state.levels]
        lines.append(f"let leak_{number} = -({' + '.join(sources)})")
        lines.append(f"let ivdd_{number} = -i(vdd_{number})")
        lines.append(f"print leak_{number} ivdd_{number}")
        names += [f"leak_{number}", f"ivdd_{number}"]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines), names


def subckt_names(text):
    return re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.I | re.M)
