import re
import tomllib
from pathlib import Path

KEYS = {"cell", "kit_cell", "inputs", "supplies", "outputs"}
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
TOKEN = re.compile(r"\s*(?:([A-Za-z][A-Za-z0-9_]*)|([!&|^()]))")


class CellDefinitionError(ValueError):
    pass


def expression_names(expression, where):
    names = set()
    position = 0
    text = expression.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CellDefinitionError(f"{where}: cannot read {expression!r} at {text[position:]!r}")
        if match.group(1):
            names.add(match.group(1))
        position = match.end()
    if not names:
        raise CellDefinitionError(f"{where}: {expression!r} names no input")
    return names


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CellDefinitionError(f"{path}: missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellDefinitionError(f"{path}: {error}") from error
    unknown = set(data) - KEYS
    if unknown:
        raise CellDefinitionError(f"{path}: unknown keys {sorted(unknown)}")
    for key in sorted(KEYS):
        if key not in data:
            raise CellDefinitionError(f"{path}: no {key}")
    if data["cell"] != path.parent.name:
        raise CellDefinitionError(f"{path}: cell {data['cell']!r} is not its folder's name {path.parent.name!r}")
    pins = list(data["inputs"]) + list(data["outputs"]) + list(data["supplies"])
    for pin in pins:
        if not isinstance(pin, str) or not NAME.match(pin):
            raise CellDefinitionError(f"{path}: pin {pin!r} is no name")
    if len(set(pins)) != len(pins):
        raise CellDefinitionError(f"{path}: a pin is named twice")
    if not data["outputs"]:
        raise CellDefinitionError(f"{path}: no output")
    for output, function in data["outputs"].items():
        if not isinstance(function, str):
            raise CellDefinitionError(f"{path}: function of {output} is no string")
        stray = expression_names(function, f"{path}: {output}") - set(data["inputs"])
        if stray:
            raise CellDefinitionError(f"{path}: function of {output} uses {sorted(stray)}, which are not inputs")
    return data


def verilog_expression(function):
    return function.replace("!", "~")
