import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.groups:
            if group.kind == kind and group.name == name:
                return group
        raise LibertyError(f"{self.kind} {self.name} has no {kind} {name}")


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


def tokens(text):
    position = 0
    while position < len(text):
        found = TOKEN.match(text, position)
        if not found or found.end() == position:
            if text[position:].strip() == "":
                return
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = found.end()
        comment, string, joined, mark, word = found.groups()
        if comment or joined:
            continue
        yield (line_of(text, found.start()), string[1:-1] if string is not None else (mark or word))


def line_of(text, position):
    return text.count("\n", 0, position) + 1


def parse(text):
    """The top group of a Liberty text, with simple attributes as strings and complex ones as lists."""
    stream = list(tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise LibertyError(f"the text ends where {expected or 'more'} was expected")
        line, value = stream[position]
        if expected is not None and value != expected:
            raise LibertyError(f"line {line}: {expected!r} expected, found {value!r}")
        position += 1
        return value

    def arguments():
        nonlocal position
        take("(")
        values = []
        while stream[position][1] != ")":
            value = take()
            if value != ",":
                values.append(value)
        take(")")
        return values

    def group(kind):
        nonlocal position
        names = arguments()
        result = Group(kind, names[0] if names else "")
        take("{")
        while stream[position][1] != "}":
            key = take()
            if stream[position][1] == ":":
                take(":")
                result.attributes[key] = take()
                take(";")
            elif stream[position][1] == "(":
                start = position
                values = arguments()
                if position < len(stream) and stream[position][1] == "{":
                    position = start
                    result.groups.append(group(key))
                else:
                    result.attributes.setdefault(key, []).append(values)
                    if position < len(stream) and stream[position][1] == ";":
                        take(";")
            else:
                raise LibertyError(f"line {stream[position][0]}: cannot read the statement at {key!r}")
        take("}")
        return result

    kind = take()
    top = group(kind)
    if position != len(stream):
        raise LibertyError(f"line {stream[position][0]}: text after the end of {kind} {top.name}")
    return top


def read(path):
    path = Path(path)
    try:
        return parse(path.read_text())
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


def numbers(text):
    return [float(value) for value in text.replace("\\", " ").replace(",", " ").split()]


def table(group):
    """The rows of a table group's values, one list for each index_1 point."""
    rows = [numbers(row) for row in group.attributes["values"][0]]
    return rows


def delays(library, cell, point):
    """Rise and fall delays in ns of every input to output path of a cell at one table point,
    the greatest of its arcs."""
    found = {}
    for pin in library.child("cell", cell).children("pin"):
        for timing in pin.children("timing"):
            related = timing.attributes.get("related_pin")
            if related is None:
                raise LibertyError(f"cell {cell} pin {pin.name}: a timing group has no related_pin")
            rise, fall = found.get((related, pin.name), (0.0, 0.0))
            values = []
            for kind in ("cell_rise", "cell_fall"):
                groups = timing.children(kind)
                if len(groups) != 1:
                    raise LibertyError(f"cell {cell} pin {pin.name} from {related}: {len(groups)} {kind} tables")
                rows = table(groups[0])
                try:
                    values.append(rows[point[0]][point[1]])
                except IndexError:
                    raise LibertyError(f"cell {cell} pin {pin.name} from {related}: {kind} has no point "
                                       f"{point}") from None
            found[(related, pin.name)] = (max(rise, values[0]), max(fall, values[1]))
    return found
