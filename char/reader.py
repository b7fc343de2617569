import re
from pathlib import Path

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class ReadError(ValueError):
    pass


class Group:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.groups:
            if group.kind == kind and group.names and group.names[0] == name:
                return group
        raise ReadError(f"no {kind} ({name}) in {self.kind} ({', '.join(self.names)})")


def tokens(text):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            rest = text[position:].strip()
            if not rest:
                break
            raise ReadError(f"cannot read Liberty at {rest[:40]!r}")
        position = match.end()
        comment, string, mark, joined, word = match.groups()
        if comment or joined:
            continue
        if string is not None:
            found.append(("value", string[1:-1]))
        elif mark:
            found.append(("mark", mark))
        elif word:
            found.append(("value", word))
    return found


def parse(text):
    """The top group of a Liberty text: groups, simple attributes and complex attributes."""
    items = tokens(text)
    root, position = group_at(items, 0)
    if position != len(items):
        raise ReadError("text after the library group")
    return root


def group_at(items, position):
    kind, position = expect_value(items, position)
    arguments, position = argument_list(items, position)
    if position >= len(items) or items[position] != ("mark", "{"):
        raise ReadError(f"group {kind} has no body")
    group = Group(kind, arguments)
    position += 1
    while True:
        if position >= len(items):
            raise ReadError(f"group {kind} ({', '.join(arguments)}) is not closed")
        if items[position] == ("mark", "}"):
            return group, position + 1
        name, after = expect_value(items, position)
        if after < len(items) and items[after] == ("mark", ":"):
            value, after = expect_value(items, after + 1)
            if after >= len(items) or items[after] != ("mark", ";"):
                raise ReadError(f"attribute {name} has no ';'")
            group.attributes[name] = value
            position = after + 1
            continue
        values, after = argument_list(items, after)
        if after < len(items) and items[after] == ("mark", "{"):
            child, position = group_at(items, position)
            group.groups.append(child)
            continue
        if after < len(items) and items[after] == ("mark", ";"):
            after += 1
        group.complex[name] = values
        position = after


def expect_value(items, position):
    if position >= len(items) or items[position][0] != "value":
        raise ReadError("a name is missing")
    return items[position][1], position + 1


def argument_list(items, position):
    if position >= len(items) or items[position] != ("mark", "("):
        raise ReadError("an argument list is missing")
    values = []
    position += 1
    while True:
        if position >= len(items):
            raise ReadError("an argument list is not closed")
        if items[position] == ("mark", ")"):
            return values, position + 1
        kind, value = items[position]
        if kind == "value":
            values.append(value)
        elif value != ",":
            raise ReadError(f"unexpected {value!r} in an argument list")
        position += 1


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"no Liberty {path}")
    return parse(path.read_text())


def numbers(text):
    try:
        return [float(value) for value in text.replace("\\", " ").split(",") if value.strip()]
    except ValueError as error:
        raise ReadError(f"cannot read numbers {text!r}") from error


def table(group):
    """index_1, index_2 and values of a table group; a one-dimensional table has index_2 None."""
    for name in ("index_1", "values"):
        if not group.complex.get(name):
            raise ReadError(f"{group.kind} has no {name}")
    first = numbers(group.complex["index_1"][0])
    rows = [numbers(row) for row in group.complex["values"]]
    if "index_2" not in group.complex:
        if len(rows) != 1 or len(rows[0]) != len(first):
            raise ReadError(f"{group.kind}: values do not fit index_1")
        return first, None, rows[0]
    second = numbers(group.complex["index_2"][0])
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise ReadError(f"{group.kind}: values do not fit index_1 and index_2")
    return first, second, rows
