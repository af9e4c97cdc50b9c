import shutil
from dataclasses import replace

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
