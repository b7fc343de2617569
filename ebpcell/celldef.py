import re
import tomllib
from pathlib import Path

KEYS = {"cell", "kit_cell", "inputs", "supplies", "outputs"}
OPTIONAL_KEYS = {"ff", "inner"}
FLIP_FLOP_KEYS = {"next_state", "clocked_on", "clear"}
# The flip-flop's state as the kit's Liberty names it in its ff groups
STATE = "IQ"
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
TOKEN = re.compile(r"\s*(?:([A-Za-z][A-Za-z0-9_]*)|([!&|^()]))")
EDGE = re.compile(r"^\s*(!?)\s*([A-Za-z][A-Za-z0-9_]*)\s*$")
OPERATORS = ("&", "|", "^")


class CellDefinitionError(ValueError):
    pass


# EXPRESSIONS
def tokens(expression, where):
    found = []
    position = 0
    text = expression.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CellDefinitionError(f"{where}: cannot read {expression!r} at {text[position:]!r}")
        found.append(match.group(1) or match.group(2))
        position = match.end()
    return found


def expression_names(expression, where):
    """The names in a Liberty function of &, |, ^, ! and parentheses, after checking its syntax."""
    items = tokens(expression, where)
    names = set()

    def refuse(position, what):
        rest = " ".join(items[position:]) or "its end"
        raise CellDefinitionError(f"{where}: cannot read {expression!r}, {what} at {rest!r}")

    def operand(position):
        if position >= len(items):
            refuse(position, "an operand is missing")
        item = items[position]
        if item == "!":
            return operand(position + 1)
        if item == "(":
            position = sequence(position + 1)
            if position >= len(items) or items[position] != ")":
                refuse(position, "a parenthesis is not closed")
            return position + 1
        if NAME.match(item):
            names.add(item)
            return position + 1
        refuse(position, "an operand is missing")

    def sequence(position):
        position = operand(position)
        while position < len(items) and items[position] in OPERATORS:
            position = operand(position + 1)
        return position

    end = sequence(0)
    if end != len(items):
        refuse(end, "an operator is missing")
    return names


def verilog_expression(function):
    return function.replace("!", "~")


def edge(expression, where):
    """The pin and its polarity of a clocked_on or clear, which is one input, perhaps inverted."""
    match = EDGE.match(expression) if isinstance(expression, str) else None
    if not match:
        raise CellDefinitionError(f"{where}: cannot read {expression!r}, which should be a pin or !pin")
    return match.group(2), not match.group(1)


def kit_cells(definition):
    """The kit cells that a cell is compared with, one or a group that it stands for."""
    kit = definition["kit_cell"]
    return [kit] if isinstance(kit, str) else list(kit)


# CHECKS
def check_kit_cell(data, path):
    kit = data["kit_cell"]
    if isinstance(kit, list):
        if len(kit) < 2:
            raise CellDefinitionError(f"{path}: a kit_cell list names two or more cells; give one as a string")
        names = kit
    else:
        names = [kit]
    for name in names:
        if not isinstance(name, str) or not NAME.match(name):
            raise CellDefinitionError(f"{path}: kit cell {name!r} is no name")
    if len(set(names)) != len(names):
        raise CellDefinitionError(f"{path}: a kit cell is named twice")


def check_flip_flop(data, path):
    flop = data["ff"]
    if not isinstance(flop, dict):
        raise CellDefinitionError(f"{path}: ff is no table")
    unknown = set(flop) - FLIP_FLOP_KEYS
    if unknown:
        raise CellDefinitionError(f"{path}: unknown keys {sorted(unknown)} in [ff]")
    if "next_state" not in flop:
        raise CellDefinitionError(f"{path}: [ff] has no next_state")
    if "clocked_on" not in flop:
        raise CellDefinitionError(f"{path}: [ff] has a next_state without clocked_on")
    inputs = set(data["inputs"])
    if not isinstance(flop["next_state"], str):
        raise CellDefinitionError(f"{path}: next_state is no string")
    stray = expression_names(flop["next_state"], f"{path}: next_state") - inputs
    if stray:
        raise CellDefinitionError(f"{path}: next_state uses {sorted(stray)}, which are not inputs")
    pins = {}
    for key in ("clocked_on", "clear"):
        if key not in flop:
            continue
        pin, _ = edge(flop[key], f"{path}: {key}")
        if pin not in inputs:
            raise CellDefinitionError(f"{path}: {key} names {pin}, which is not an input")
        pins[key] = pin
    if pins.get("clear") == pins["clocked_on"]:
        raise CellDefinitionError(f"{path}: clear and clocked_on name the same pin {pins['clear']}")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CellDefinitionError(f"{path}: missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellDefinitionError(f"{path}: {error}") from error
    unknown = set(data) - KEYS - OPTIONAL_KEYS
    if unknown:
        raise CellDefinitionError(f"{path}: unknown keys {sorted(unknown)}")
    for key in sorted(KEYS):
        if key not in data:
            raise CellDefinitionError(f"{path}: no {key}")
    if data["cell"] != path.parent.name:
        raise CellDefinitionError(f"{path}: cell {data['cell']!r} is not its folder's name {path.parent.name!r}")
    check_kit_cell(data, path)

    # PINS
    pins = list(data["inputs"]) + list(data["outputs"]) + list(data["supplies"])
    for pin in pins:
        if not isinstance(pin, str) or not NAME.match(pin):
            raise CellDefinitionError(f"{path}: pin {pin!r} is no name")
        if pin == STATE:
            raise CellDefinitionError(f"{path}: pin {STATE} takes the name of the flip-flop's state")
    if len(set(pins)) != len(pins):
        raise CellDefinitionError(f"{path}: a pin is named twice")
    inner = data.get("inner", [])
    if not isinstance(inner, list) or any(not isinstance(net, str) or not NAME.match(net) for net in inner):
        raise CellDefinitionError(f"{path}: inner must be a list of net names")
    if set(inner) & set(pins):
        raise CellDefinitionError(f"{path}: inner names a pin")

    # FLIP-FLOP
    sequential = "ff" in data
    if sequential:
        check_flip_flop(data, path)

    # OUTPUT FUNCTIONS
    if not data["outputs"]:
        raise CellDefinitionError(f"{path}: no output")
    readable = set(data["inputs"]) | ({STATE} if sequential else set())
    stored = False
    for output, function in data["outputs"].items():
        if not isinstance(function, str):
            raise CellDefinitionError(f"{path}: function of {output} is no string")
        names = expression_names(function, f"{path}: {output}")
        if STATE in names and not sequential:
            raise CellDefinitionError(f"{path}: function of {output} uses {STATE}, but the cell has no [ff]")
        stray = names - readable
        if stray:
            raise CellDefinitionError(f"{path}: function of {output} uses {sorted(stray)}, which are not inputs")
        stored = stored or STATE in names
    if sequential and not stored:
        raise CellDefinitionError(f"{path}: no output reads {STATE}, the state that [ff] stores")
    return data
