import sys
from pathlib import Path

import pytest

from treslice import char, liberty

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import char_reference  # noqa: E402


def test_bar_just_past_each_limit():
    # 0.5 % of 1 ns is 5 ps; under 200 ps the 1 ps floor holds
    assert char_reference.excess("delay", 1e-9, 1e-9 + 5e-12) == pytest.approx(1.0)
    assert char_reference.excess("delay", 1e-9, 1e-9 - 5.01e-12) > 1
    assert char_reference.excess("slew", 100e-12, 101e-12) == pytest.approx(1.0)
    assert char_reference.excess("slew", 100e-12, 98.99e-12) > 1
    assert char_reference.excess("energy", 100e-15, 101e-15) == pytest.approx(1.0)
    assert char_reference.excess("energy", 10e-15, 10.51e-15) > 1
    assert char_reference.excess("energy", 0.0, 0.4e-15) < 1


def point(delay, energy):
    return char.Point({("X", True): char.Edge(delay, 50e-12), ("X", False): char.Edge(delay, 60e-12)},
                      [energy, energy], 1)


def test_worst_of_unequal_differences_in_both_orders():
    cell = char.Cell("nokit_1", ["A", "B"], ["X"], {"X": "A ^ B"}, 1.0, None)
    near = char_reference.compare(cell, "A", {"B": 0}, (0, 0), point(1.002e-9, 5e-15), point(1e-9, 5e-15))
    far = char_reference.compare(cell, "A", {"B": 1}, (0, 0), point(1.004e-9, 5e-15), point(1e-9, 5e-15))
    for results in (near + far, far + near):
        lines = char_reference.report("typ", results, {"ours": 1, "reference": 2}, 2)
        delay = next(line for line in lines if line.startswith("delay"))
        assert "B=1" in delay and "+4.000 ps" in delay and delay.endswith("| 0.80")
    assert lines[-1] == "outside the bar: 0"
    past = char_reference.compare(cell, "A", {"B": 1}, (4, 4), point(1.006e-9, 5e-15), point(1e-9, 5e-15))
    lines = char_reference.report("typ", near + past, {"ours": 1, "reference": 2}, 2)
    assert "outside the bar: 2" in lines


def test_runs_that_switch_other_outputs_fail():
    cell = char.Cell("nokit_1", ["A", "B"], ["X"], {"X": "A ^ B"}, 1.0, None)
    other = point(1e-9, 5e-15)
    del other.edges[("X", False)]
    with pytest.raises(SystemExit, match="switch different outputs"):
        char_reference.compare(cell, "A", {"B": 0}, (0, 0), point(1e-9, 5e-15), other)
    with pytest.raises(SystemExit, match="no delay was compared"):
        char_reference.report("typ", [], {"ours": 0, "reference": 0}, 0)


LIBRARY = """library (nokit) {
  cell (x2) { pin (X) {
    timing () { related_pin : "A";
      cell_rise (t) { values ("1, 2", "3, 4"); } cell_fall (t) { values ("1, 2", "3, 4"); }
      rise_transition (t) { values ("1, 2", "3, 4"); } fall_transition (t) { values ("1, 2", "3, 4"); } }
    internal_power () { related_pin : "A";
      rise_power (e) { values ("0.01, 0.02", "0.03, 0.04"); } fall_power (e) { values ("0.01, 0.02", "0.03, 0.04"); } }
  } }
}
"""


def test_liberty_changes_in_both_orders(tmp_path):
    before, after = tmp_path / "before.lib", tmp_path / "after.lib"
    before.write_text(LIBRARY)
    after.write_text(LIBRARY.replace('cell_fall (t) { values ("1, 2", "3, 4")', 'cell_fall (t) { values ("1, 2", "3, 4.1")'))
    for first, second in ((before, after), (after, before)):
        lines = char_reference.differences(first, second)
        delay = next(line for line in lines if line.startswith("delay"))
        assert "cell_fall" in delay and "at (1, 1)" in delay and "| 8 | 1 |" in delay
        assert next(line for line in lines if line.startswith("slew")).split(" | ")[2] == "0"


def test_liberty_missing_garbled_or_with_other_tables_fails(tmp_path):
    good, other, garbled = tmp_path / "good.lib", tmp_path / "other.lib", tmp_path / "garbled.lib"
    good.write_text(LIBRARY)
    other.write_text(LIBRARY.replace('related_pin : "A";\n      cell_rise', 'related_pin : "B";\n      cell_rise'))
    garbled.write_text(LIBRARY.replace("cell_fall (t) {", "cell_fall (t) ", 1))
    with pytest.raises(SystemExit, match="hold different tables"):
        char_reference.differences(good, other)
    with pytest.raises(liberty.LibertyError):
        char_reference.differences(good, garbled)
    with pytest.raises(liberty.LibertyError):
        char_reference.differences(good, tmp_path / "nokit.lib")
