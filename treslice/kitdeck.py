import argparse
import json
import os
import re
import sys
from decimal import Decimal
from pathlib import Path
from xml.parsers import expat

from treslice import rules

KIT_DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc"
MAXIMAL_DECK = "rule_decks/sg13g2_maximal.drc"
LAYER_DEFINITIONS = "rule_decks/layers_def.drc"
VALUE_TABLE = "rule_decks/sg13g2_tech_default.json"
LAYER_PROPERTIES = "sg13g2.lyp"

CODE_CALL = re.compile(r"\boutput\(\s*(['\"])")
STRING = r"""(?:"([^"\\\n]*)"|'([^'\\\n]*)')"""
LITERAL_CALL = re.compile(rf"\boutput\(\s*{STRING}\s*,\s*{STRING}\s*\)")
DECIMAL = re.compile(r"[0-9]+(?:\.[0-9]+)?")
TABLE_READ = re.compile(r"\bdrc_rules\s*\[")
LAYER_CALL = re.compile(r"^\s*(\w+)\s*=\s*(?:get_polygons|labels)\s*\(")
LAYER_NUMBERS = re.compile(r"\(\s*(\d+)\s*,\s*(\d+)\s*\)\s*(#.*)?$")
LAYER_SOURCE = re.compile(r"(\d+)/(\d+)(@\d+)?")


class DeckError(Exception):
    pass


def default_deck_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set, so the deck folder must be given")
    return Path(root) / KIT_DECK


def read_text(path):
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise DeckError(f"{path}: missing") from None
    except OSError as error:
        raise DeckError(f"{path}: {error.strerror}") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise DeckError(f"{path}:{line}: not UTF-8 text") from None


def line_of(text, position):
    return text.count("\n", 0, position) + 1


def last_match(pattern, text):
    matches = list(re.finditer(pattern, text, re.MULTILINE))
    return matches[-1] if matches else None


# rule codes

def family_numbers(variable, text):
    counter = last_match(rf"^\s*{variable}\s*=\s*(?:index\s*\+\s*(\w+)|(\w+)\s*\+\s*index)\s*$", text)
    if not counter:
        return []
    start = last_match(rf"^\s*{counter.group(1) or counter.group(2)}\s*=\s*(\d+)\s*$", text)
    loop = last_match(r"^\s*(\w+)(?:\.zip\([^)]*\))?\.each_with_index\b", text)
    if not start or not loop:
        return []
    members = last_match(rf"^\s*{loop.group(1)}\s*=\s*\[([^\]]*)\]", text)
    if not members:
        return []
    count = len([member for member in members.group(1).split(",") if member.strip()])
    first = int(start.group(1))
    return range(first, first + count)


def expand_code(code, text):
    variables = set(re.findall(r"#\{(\w+)\}", code))
    if not variables:
        return [code]

    # only numbered families such as M#{met_no}.a are resolved, other interpolated codes are left out
    if len(variables) > 1:
        return []
    variable = variables.pop()
    return [code.replace(f"#{{{variable}}}", str(number)) for number in family_numbers(variable, text)]


def code_text(path):
    # blank whole-line comments, keeping the line count
    return re.sub(r"^[ \t]*#.*$", "", read_text(path), flags=re.MULTILINE)


def rule_codes(path, text):
    codes = set()
    for call in CODE_CALL.finditer(text):
        close = text.find(call.group(1), call.end())
        newline = text.find("\n", call.end())
        if close < 0 or 0 <= newline < close:
            raise DeckError(f"{path}:{line_of(text, call.start())}: rule code in output() has no closing quote")
        codes.update(expand_code(text[call.end():close], text[:call.start()]))
    return codes


def deck_codes(deck_dir):
    decks = deck_dir / "rule_decks"
    if not decks.is_dir():
        raise DeckError(f"{decks}: no such deck folder")
    for required in (MAXIMAL_DECK, LAYER_DEFINITIONS):
        if not (deck_dir / required).is_file():
            raise DeckError(f"{deck_dir / required}: missing")

    # codes of the decks that read the value table are checked against it
    codes = set()
    table_codes = set()
    for path in sorted(decks.glob("*.drc")) + sorted(decks.glob("*/*.drc")):
        text = code_text(path)
        found = rule_codes(path, text)
        codes |= found
        if TABLE_READ.search(text):
            table_codes |= found
    return codes, table_codes


# values

def message_values(path):
    text = code_text(path)
    values = {}
    for call in LITERAL_CALL.finditer(text):
        code = call.group(1) if call.group(1) is not None else call.group(2)
        message = call.group(3) if call.group(3) is not None else call.group(4)
        if "#{" in code or "#{" in message:
            continue
        _, equals, tail = message.rpartition(" = ")
        if not equals:
            continue
        line = line_of(text, call.start())
        if not DECIMAL.fullmatch(tail.strip()):
            raise DeckError(f"{path}:{line}: cannot read the value of {code} from {tail.strip()!r}")
        values.setdefault(code, []).append((Decimal(tail.strip()), line))
    return values


def read_value_table(path):
    text = read_text(path)

    def unique_keys(pairs):
        seen = set()
        for key, _ in pairs:
            if key in seen:
                line = line_of(text, last_match(rf'"{re.escape(key)}"\s*:', text).start())
                raise DeckError(f"{path}:{line}: {key} is given twice")
            seen.add(key)
        return dict(pairs)

    # the deck's own JSON reader refuses NaN and Infinity, so they are refused here too
    def refuse_constant(name):
        raise DeckError(f"{path}:{line_of(text, text.find(name))}: {name} is not a JSON number")

    try:
        document = json.loads(text, object_pairs_hook=unique_keys, parse_float=Decimal, parse_constant=refuse_constant)
    except json.JSONDecodeError as error:
        raise DeckError(f"{path}:{error.lineno}: {error.msg}") from None
    table = document.get("drc_rules") if isinstance(document, dict) else None
    if not isinstance(table, dict):
        raise DeckError(f"{path}: no drc_rules table")
    return text, table


def in_units(name, value, rule_table):
    rule = rule_table[name]
    try:
        return rules.deck_value_nm(name, {rule.table_key: value}, rule_table)
    except ValueError:
        return None


def shown(name, value, rule_table):
    exponent = "2" if name in rules.AREA_RULES else ""
    nanometres = in_units(name, value, rule_table)
    if nanometres is None:
        return f"{value} um{exponent}"
    return f"{nanometres} nm{exponent}"


def value_problems(deck_dir, rule_table, table_codes):
    path = deck_dir / VALUE_TABLE
    text, table = read_value_table(path)
    literals = message_values(deck_dir / MAXIMAL_DECK)
    problems = []
    for name, rule in rule_table.items():
        label = f"{rule.code} ({name})"
        unit = "nm2" if name in rules.AREA_RULES else "nm"
        key = rule.table_key
        in_table = key in table
        if in_table and (isinstance(table[key], bool) or not isinstance(table[key], (int, Decimal))):
            line = line_of(text, last_match(rf'"{re.escape(key)}"\s*:', text).start())
            raise DeckError(f"{path}:{line}: {key} is not a number")

        # every deck that enforces the rule must use its value
        found = [(value, f"in the maximal deck (line {line})") for value, line in literals.get(rule.code, [])]
        if rule.code in table_codes:
            if in_table:
                found.insert(0, (table[key], f"in the value table ({key})"))
            else:
                problems.append(f"{label}: no entry {key} in the value table")
        elif not found:
            problems.append(f"{label}: no value for this rule code in the value table or the maximal deck")
        for value, where in found:
            if in_units(name, value, rule_table) != rule.value:
                problems.append(f"{label}: {rule.value} {unit} here, {shown(name, value, rule_table)} {where}")

        if in_table:
            for value, line in literals.get(rule.code, []):
                if Decimal(table[key]) != value:
                    problems.append(
                        f"{label}: {shown(name, table[key], rule_table)} in the value table ({key}), "
                        f"{shown(name, value, rule_table)} in the maximal deck (line {line})"
                    )
    return problems


# layers

def read_layer_definitions(path):
    layers = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        call = LAYER_CALL.match(line)
        if not call:
            continue
        numbers = LAYER_NUMBERS.match(line, call.end() - 1)
        if not numbers:
            raise DeckError(f"{path}:{line_number}: cannot read the layer and datatype of {call.group(1)}")
        layers[call.group(1)] = (int(numbers.group(1)), int(numbers.group(2)))
    return layers


def read_layer_properties(path):
    text = read_text(path)
    parser = expat.ParserCreate()
    entries = []
    open_entries = []
    characters = []

    def start(tag, attributes):
        characters.clear()
        if tag == "properties":
            open_entries.append({})

    def end(tag):
        if tag == "properties":
            entries.append(open_entries.pop())
        elif tag in ("name", "source") and open_entries:
            open_entries[-1][tag] = ("".join(characters).strip(), parser.CurrentLineNumber)

    parser.StartElementHandler = start
    parser.EndElementHandler = end
    parser.CharacterDataHandler = characters.append
    try:
        parser.Parse(text, True)
    except expat.ExpatError as error:
        raise DeckError(f"{path}:{error.lineno}: {expat.ErrorString(error.code)}") from None

    layers = {}
    for entry in entries:
        if "name" not in entry or "source" not in entry:
            continue
        source, line = entry["source"]
        numbers = LAYER_SOURCE.fullmatch(source)
        if not numbers:
            raise DeckError(f"{path}:{line}: cannot read the layer and datatype of {entry['name'][0]} from {source!r}")
        layers[entry["name"][0]] = (int(numbers.group(1)), int(numbers.group(2)))
    return layers


def layer_problems(deck_dir, layer_table):
    sources = [
        (LAYER_DEFINITIONS, read_layer_definitions(deck_dir / LAYER_DEFINITIONS)),
        (LAYER_PROPERTIES, read_layer_properties(deck_dir.parent / LAYER_PROPERTIES)),
    ]
    problems = []
    for name, (number, datatype, kit_name) in layer_table.items():
        found = [(file, layers[kit_name]) for file, layers in sources if kit_name in layers]
        if not found:
            problems.append(f"layer {name}: {kit_name} is in neither {LAYER_DEFINITIONS} nor {LAYER_PROPERTIES}")
            continue
        file, (kit_number, kit_datatype) = found[0]
        if (kit_number, kit_datatype) != (number, datatype):
            problems.append(
                f"layer {name}: {number}/{datatype} here, {kit_number}/{kit_datatype} for {kit_name} in {Path(file).name}"
            )
    return problems


def check(deck_dir=None, rule_table=None, layer_table=None):
    deck_dir = Path(deck_dir) if deck_dir is not None else default_deck_dir()
    if not deck_dir.is_dir():
        raise DeckError(f"{deck_dir}: no such deck folder")
    rule_table = rules.RULES if rule_table is None else rule_table
    layer_table = rules.LAYERS if layer_table is None else layer_table

    codes, table_codes = deck_codes(deck_dir)
    problems = [
        f"{rule.code} ({name}): no deck defines this rule code"
        for name, rule in rule_table.items()
        if rule.code not in codes
    ]
    defined = {name: rule for name, rule in rule_table.items() if rule.code in codes}
    problems += value_problems(deck_dir, defined, table_codes)
    problems += layer_problems(deck_dir, layer_table)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m treslice.kitdeck",
        description="Compare the rule and layer tables of treslice.rules with the SG13G2 KLayout DRC deck.",
    )
    parser.add_argument("deck_dir", nargs="?", type=Path, help="the kit's klayout/tech/drc folder (default: from $PDK_ROOT)")
    arguments = parser.parse_args(argv)

    try:
        deck_dir = arguments.deck_dir or default_deck_dir()
        problems = check(deck_dir)
    except DeckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for problem in problems:
        print(problem)
    if problems:
        return 1
    print(f"{len(rules.RULES)} rules and {len(rules.LAYERS)} layers agree with {deck_dir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
