import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TYPICAL = Path(__file__).resolve().parents[1] / "lib" / "treslice_typ_1p20V_25C.lib"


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

    def peek():
        if position >= len(stream):
            raise LibertyError("the text ends inside a group")
        return stream[position][1]

    def arguments():
        nonlocal position
        take("(")
        values = []
        while peek() != ")":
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
        while peek() != "}":
            key = take()
            if peek() == ":":
                take(":")
                result.attributes[key] = take()
                take(";")
            elif peek() == "(":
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
    except UnicodeDecodeError:
        raise LibertyError(f"{path}: not a text file") from None
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


def numbers(text):
    try:
        values = [float(value) for value in text.replace("\\", " ").replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"cannot read the numbers {text.strip()[:40]!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise LibertyError(f"the numbers {text.strip()[:40]!r} are not all finite")
    return values


def table(group):
    """The rows of a table group's values, one list for each index_1 point."""
    rows = [numbers(row) for row in group.attributes["values"][0]]
    return rows


def _arcs(library, cell, value):
    """Rise and fall delay of every input to output pin pair of a cell, `value` of its cell_rise and
    cell_fall tables, the greatest over the pair's timing groups."""
    found = {}
    for pin in library.child("cell", cell).children("pin"):
        for timing in pin.children("timing"):
            related = timing.attributes.get("related_pin")
            if not related or not related.split():
                raise LibertyError(f"cell {cell} pin {pin.name}: a timing group has no related_pin")
            values = []
            for kind in ("cell_rise", "cell_fall"):
                groups = timing.children(kind)
                if len(groups) != 1:
                    raise LibertyError(f"cell {cell} pin {pin.name} from {related}: {len(groups)} {kind} tables")
                try:
                    values.append(value(groups[0]))
                except LibertyError as error:
                    raise LibertyError(f"cell {cell} pin {pin.name} from {related}: {kind} {error}") from None
            for name in related.split():
                rise, fall = found.get((name, pin.name), values)
                found[(name, pin.name)] = (max(rise, values[0]), max(fall, values[1]))
    return found


def delays(library, cell, point):
    """Rise and fall delays in ns of every input to output path of a cell at one table point,
    the greatest of its arcs."""
    def value(group):
        try:
            return table(group)[point[0]][point[1]]
        except IndexError:
            raise LibertyError(f"has no point {point}") from None

    return _arcs(library, cell, value)


VARIABLES = {"input_net_transition": "slew", "total_output_net_capacitance": "load"}


def _axis(group, template, key):
    entries = group.attributes.get(key) or template.attributes.get(key)
    if not entries or len(entries[0]) != 1:
        raise LibertyError(f"has no {key}")
    axis = numbers(entries[0][0])
    if not axis or any(low >= high for low, high in zip(axis, axis[1:])):
        raise LibertyError(f"has an {key} that does not rise")
    return axis


def _between(axis, value, name):
    """Index of the lower point and the fraction of the step to the next, for one table axis."""
    if not axis[0] <= value <= axis[-1]:
        raise LibertyError(f"has no value at {name} {value:g}, outside its {axis[0]:g} to {axis[-1]:g}")
    if len(axis) == 1:
        return 0, 0.0
    index = min(max(k for k, point in enumerate(axis) if point <= value), len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def lookup(library, group, slew, load):
    """A delay table's value at one input slew (ns) and output load (pF), interpolated between index
    points and never beyond them."""
    templates = [item for item in library.children("lu_table_template") if item.name == group.name]
    if len(templates) != 1:
        raise LibertyError(f"uses template {group.name!r}, which the library "
                           f"{'lacks' if not templates else 'defines twice'}")
    template = templates[0]
    kinds = [VARIABLES.get(template.attributes.get(f"variable_{k}")) for k in (1, 2)]
    if sorted(kind or "" for kind in kinds) != ["load", "slew"]:
        raise LibertyError(f"uses template {template.name}, which is not a table of input slew and output load")
    first, second = _axis(group, template, "index_1"), _axis(group, template, "index_2")
    rows = [numbers(row) for row in group.attributes.get("values", [[]])[0]]
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"holds {len(rows)} rows of "
                           f"{sorted({len(row) for row in rows})} values against an index of "
                           f"{len(first)} x {len(second)}")
    point = {"slew": slew, "load": load}
    i, u = _between(first, point[kinds[0]], kinds[0])
    j, v = _between(second, point[kinds[1]], kinds[1])
    i1, j1 = min(i + 1, len(first) - 1), min(j + 1, len(second) - 1)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i1][j] + (1 - u) * v * rows[i][j1]
            + u * v * rows[i1][j1])


def delays_at(library, cell, slew, load):
    """Rise and fall delay in ns of every input to output pin pair of a cell at one input slew (ns) and
    output load (pF), the greatest over the pair's timing groups."""
    return _arcs(library, cell, lambda group: lookup(library, group, slew, load))


FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|([!'^&*|+()]))")
# binding strength in Liberty, as OpenSTA reads it: ^ binds before & and *, which bind before | and +,
# so "A & B ^ C" is A & (B ^ C) here and (A & B) ^ C in Verilog and Python
BINDING = {"|": 1, "+": 1, "&": 2, "*": 2, "^": 3}


def function_value(text, levels):
    """Level (0 or 1) of a Liberty function at the given pin levels."""
    items, position = [], 0
    while position < len(text.rstrip()):
        found = FUNCTION_TOKEN.match(text, position)
        if not found:
            raise LibertyError(f"function {text!r}: cannot read {text[position:].strip()[:20]!r}")
        name, constant, mark = found.groups()
        if name is not None and name not in levels:
            raise LibertyError(f"function {text!r}: {name} is not a pin")
        items.append(("value", int(levels[name]) & 1) if name is not None else
                     ("value", int(constant)) if constant is not None else ("mark", mark))
        position = found.end()
    index = 0

    def peek():
        return items[index] if index < len(items) else ("end", None)

    def terminal():
        nonlocal index
        kind, value = peek()
        index += 1
        if kind == "value":
            result = value
        elif (kind, value) == ("mark", "("):
            result = expression(0)
            if peek() != ("mark", ")"):
                raise LibertyError(f"function {text!r}: a parenthesis is not closed")
            index += 1
        elif (kind, value) == ("mark", "!"):
            return 1 - terminal()
        else:
            raise LibertyError(f"function {text!r}: a pin or a parenthesis expected, found {value or 'the end'}")
        while peek() == ("mark", "'"):
            index += 1
            result = 1 - result
        return result

    def expression(least):
        nonlocal index
        left = terminal()
        while True:
            kind, value = peek()
            # a pin, a constant, ! or ( right after a term is an implicit and
            implicit = kind == "value" or value in ("!", "(")
            strength = BINDING["&"] if implicit else BINDING.get(value)
            if strength is None or strength <= least:
                return left
            if not implicit:
                index += 1
            right = expression(strength)
            left = {1: left | right, 2: left & right, 3: left ^ right}[strength]

    result = expression(0)
    if index != len(items):
        raise LibertyError(f"function {text!r}: cannot read from {items[index][1]!r}")
    return result
