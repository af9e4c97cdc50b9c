import shutil
from dataclasses import replace
from decimal import Decimal

import pytest

from treslice import kitdeck, rules


@pytest.fixture
def kit():
    return kitdeck.default_deck_dir()


@pytest.fixture
def kit_copy(kit, tmp_path):
    deck_dir = tmp_path / "tech" / "drc"
    shutil.copytree(kit / "rule_decks", deck_dir / "rule_decks")
    shutil.copy(kit.parent / kitdeck.LAYER_PROPERTIES, deck_dir.parent)
    return deck_dir


def changed_rule(name, **fields):
    return {**rules.RULES, name: replace(rules.RULES[name], **fields)}


def about(code, problems):
    return [problem for problem in problems if problem.startswith(f"{code} ")]


def edit_line(path, marker, old, new):
    lines = path.read_text().splitlines(keepends=True)
    index = next(number for number, text in enumerate(lines) if marker in text)
    assert old in lines[index]
    lines[index] = lines[index].replace(old, new)
    path.write_text("".join(lines))
    return index + 1


def maximal_line(deck_dir, code):
    lines = (deck_dir / kitdeck.MAXIMAL_DECK).read_text().splitlines()
    return next(number for number, text in enumerate(lines, 1) if f'output("{code}",' in text)


def test_kit_deck_agrees(kit):
    assert kitdeck.check(kit) == []


@pytest.mark.parametrize("value", [175, 185])
def test_value_off_by_one_grid_step(kit, value):
    problems = kitdeck.check(kit, changed_rule("m1_space", value=value))
    assert about("M1.b", problems) == [f"M1.b (m1_space): {value} nm here, 180 nm in the value table (M1_b)"]


def test_unknown_code(kit):
    problems = kitdeck.check(kit, changed_rule("m1_space", code="M1.zz", key="M1_b"))
    assert about("M1.zz", problems) == ["M1.zz (m1_space): no deck defines this rule code"]


def test_missing_deck_folder(tmp_path):
    with pytest.raises(kitdeck.DeckError, match="nokit"):
        kitdeck.check(tmp_path / "nokit")


def test_garbled_value_table(kit_copy):
    path = kit_copy / kitdeck.VALUE_TABLE
    lines = path.read_text().splitlines(keepends=True)
    line = next(number for number, text in enumerate(lines) if '"M1_b":' in text)
    lines[line] = '        "M1_b": 0.1x8,\n'
    path.write_text("".join(lines))

    with pytest.raises(kitdeck.DeckError, match=rf"sg13g2_tech_default\.json:{line + 1}:"):
        kitdeck.check(kit_copy)


def test_maximal_deck_value(kit):
    problems = kitdeck.check(kit, changed_rule("m2_via1_endcap", value=45))
    line = maximal_line(kit, "M2.c1")
    assert about("M2.c1", problems) == [f"M2.c1 (m2_via1_endcap): 45 nm here, 50 nm in the maximal deck (line {line})"]


def test_maximal_deck_area_value(kit):
    problems = kitdeck.check(kit, changed_rule("m2_area", value=140000))
    line = maximal_line(kit, "M2.d")
    assert about("M2.d", problems) == [f"M2.d (m2_area): 140000 nm2 here, 144000 nm2 in the maximal deck (line {line})"]


def test_garbled_maximal_message(kit_copy):
    line = edit_line(kit_copy / kitdeck.MAXIMAL_DECK, 'output("M2.c1",', ' = 0.05")', ' = 0.0x5")')

    with pytest.raises(kitdeck.DeckError, match=rf"sg13g2_maximal\.drc:{line}: cannot read the value of M2\.c1"):
        kitdeck.check(kit_copy)


def test_value_off_the_nanometre_grid(kit_copy):
    edit_line(kit_copy / kitdeck.VALUE_TABLE, '"M1_b":', "0.18,", "0.1801,")

    problems = kitdeck.check(kit_copy)
    assert about("M1.b", problems) == ["M1.b (m1_space): 180 nm here, 0.1801 um in the value table (M1_b)"]


def test_value_table_and_maximal_deck_disagree(kit_copy):
    edit_line(kit_copy / kitdeck.VALUE_TABLE, '"M1_c1":', "0.05,", "0.06,")

    problems = kitdeck.check(kit_copy)
    line = maximal_line(kit_copy, "M1.c1")
    assert about("M1.c1", problems) == [
        f"M1.c1 (m1_cont_endcap): 60 nm in the value table (M1_c1), 50 nm in the maximal deck (line {line})"
    ]


def test_code_without_value(kit):
    problems = kitdeck.check(kit, changed_rule("m1_width", code="Cnt.g"))
    assert about("Cnt.g", problems) == [
        "Cnt.g (m1_width): no value for this rule code in the value table or the maximal deck"
    ]


@pytest.mark.parametrize(
    "name, value, expected",
    [
        ("m1_space", 0.18, 180),
        ("m1_space", Decimal("0.180"), 180),
        ("m2_via1_enclosure", 0.005, 5),
        ("m1_area", 0.09, 90000),
        ("nwell_tie_distance", 20, 20000),
    ],
)
def test_deck_value_nm(name, value, expected):
    assert rules.deck_value_nm(name, {rules.RULES[name].table_key: value}) == expected


@pytest.mark.parametrize("value", [0.1801, Decimal("0.1801"), 0.1 + 0.2, "0.18", True, float("nan")])
def test_deck_value_nm_refuses(value):
    with pytest.raises(ValueError):
        rules.deck_value_nm("m1_space", {"M1_b": value})


def test_deck_value_nm_given_rule_table():
    table = changed_rule("m1_space", key="Other_b")
    assert rules.deck_value_nm("m1_space", {"Other_b": 0.2, "M1_b": 0.18}, table) == 200


@pytest.mark.parametrize(
    "name, entry, expected",
    [
        ("metal1", (9, 0, "metal1_drw"), "layer metal1: 9/0 here, 8/0 for metal1_drw in layers_def.drc"),
        ("boundary", (189, 0, "prBoundary.boundary"), "layer boundary: 189/0 here, 189/4 for prBoundary.boundary in sg13g2.lyp"),
    ],
)
def test_wrong_layer_number(kit, name, entry, expected):
    problems = kitdeck.check(kit, layer_table={**rules.LAYERS, name: entry})
    assert expected in problems


def test_values_on_grid():
    off_grid = [
        name for name, rule in rules.RULES.items()
        if name not in rules.AREA_RULES and rule.value % rules.GRID
    ]
    assert off_grid == []
