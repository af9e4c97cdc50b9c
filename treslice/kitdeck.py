import argparse
import json
import os
import re
import sys
from pathlib import Path
from xml.parsers import expat

from treslice import rules

KIT_DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc"
MAIN_DECK = "rule_decks/sg13g2_maximal.drc"
LAYER_DEFINITIONS = "rule_decks/layers_def.drc"
VALUE_TABLE = "rule_decks/sg13g2_tech_default.json"
LAYER_PROPERTIES = "sg13g2.lyp"

CODE_CALL = re.compile(r"\boutput\(\s*(['\"])")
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


def rule_codes(path):
    text = read_text(path)

    # blank whole-line comments, keeping the line count
    text = re.sub(r"^[ \t]*#.*$", "", text, flags=re.MULTILINE)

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
    for required in (MAIN_DECK, LAYER_DEFINITIONS):
        if not (deck_dir / required).is_file():
            raise DeckError(f"{deck_dir / required}: missing")

    codes = set()
    for path in sorted(decks.glob("*.drc")) + sorted(decks.glob("*/*.drc")):
        codes |= rule_codes(path)
    return codes


# value table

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
        document = json.loads(text, object_pairs_hook=unique_keys, parse_constant=refuse_constant)
    except json.JSONDecodeError as error:
        raise DeckError(f"{path}:{error.lineno}: {error.msg}") from None
    table = document.get("drc_rules") if isinstance(document, dict) else None
    if not isinstance(table, dict):
        raise DeckError(f"{path}: no drc_rules table")
    return text, table


def value_problems(path, rule_table):
    text, table = read_value_table(path)
    problems = []
    for name, rule in rule_table.items():
        key = rule.table_key
        if key not in table:
            problems.append(f"{rule.code} ({name}): no entry {key} in the value table")
            continue

        # deck_value_nm finds the key through the global RULES, so it is handed this rule's entry under that key
        try:
            deck = rules.deck_value_nm(name, {rules.RULES[name].table_key: table[key]})
        except ValueError as error:
            line = line_of(text, last_match(rf'"{re.escape(key)}"\s*:', text).start())
            raise DeckError(f"{path}:{line}: {error}") from None
        if deck != rule.value:
            unit = "nm2" if name in rules.AREA_RULES else "nm"
            problems.append(f"{rule.code} ({name}): {rule.value} {unit} here, {deck} {unit} in the value table ({key})")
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

    codes = deck_codes(deck_dir)
    problems = [
        f"{rule.code} ({name}): no deck defines this rule code"
        for name, rule in rule_table.items()
        if rule.code not in codes
    ]
    problems += value_problems(deck_dir / VALUE_TABLE, rule_table)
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
