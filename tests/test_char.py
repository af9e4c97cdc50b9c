import numpy
import pytest

from treslice import build, char, liberty
from treslice.spice import Session, SpiceError


def test_slowest_state_in_both_orders():
    slow, fast = (("A", 0),), (("A", 1),)
    assert char.slowest({slow: 2e-10, fast: 1e-10}) == slow
    assert char.slowest({fast: 1e-10, slow: 2e-10}) == slow
    assert char.slowest({fast: 3e-10, slow: 2e-10}) == fast


def test_slowest_of_nothing_fails():
    with pytest.raises(char.CharError, match="no measured state"):
        char.slowest({})


def test_merge_in_both_orders():
    first, second = {"A": 0, "B": 1}, {"A": 1, "B": 0}
    one = char.merge({"rise": first, "fall": second, "corner": first})
    other = char.merge({"rise": second, "fall": first, "corner": second})
    assert one == other == [first, second]
    assert char.merge({"rise": first, "fall": first}) == [first]


def test_run_limit_just_past():
    counter = char.Counter(3)
    for _ in range(3):
        counter.count()
    with pytest.raises(char.CharError, match="more than 3 runs"):
        counter.count()


def test_arcs_of_a_full_adder():
    cell = char.Cell("fa_1", ["A", "B", "CI"], ["CO", "S"], dict(build.LOGIC_CELLS["fa_1"].FUNCTIONS), 1.0, None)
    arcs = {(arc.pin, arc.output, arc.sense): arc.states for arc in char.arcs_of(cell)}
    assert arcs[("A", "S", "positive_unate")] == [{"B": 0, "CI": 0}, {"B": 1, "CI": 1}]
    assert arcs[("A", "S", "negative_unate")] == [{"B": 0, "CI": 1}, {"B": 1, "CI": 0}]
    assert arcs[("A", "CO", "positive_unate")] == [{"B": 0, "CI": 1}, {"B": 1, "CI": 0}]
    assert ("A", "CO", "negative_unate") not in arcs
    arc = char.Arc("A", "S", "positive_unate", arcs[("A", "S", "positive_unate")])
    assert char.when(arc, char.side_states(cell, "A")) == "(!B&!CI) | (B&CI)"


def ramp_wave(start, stop, points=200):
    times = numpy.linspace(0, 4e-9, points)
    return times, numpy.clip((times - start) / (stop - start), 0, 1)


def test_edge_against_a_hand_ramp():
    times, rising = ramp_wave(1e-9, 2e-9)
    _, late = ramp_wave(1.5e-9, 2.5e-9)
    result = char.edge(times, rising, late, 1.0, True, True, 0.5e-9, 4e-9, "hand ramp")
    assert result.delay == pytest.approx(0.5e-9, rel=1e-3)
    assert result.slew == pytest.approx(0.6e-9, rel=1e-3)


def test_failed_measure_fails():
    times, rising = ramp_wave(1e-9, 2e-9)
    flat = numpy.zeros_like(times)
    with pytest.raises(char.CharError, match="does not cross 50 %"):
        char.edge(times, rising, flat, 1.0, True, True, 0.5e-9, 4e-9, "flat output")


def test_output_that_stalls_fails():
    times, rising = ramp_wave(1e-9, 2e-9)
    stalled = numpy.clip(rising, 0, 0.7)
    with pytest.raises(char.CharError, match="does not settle"):
        char.edge(times, rising, stalled, 1.0, True, True, 0.5e-9, 4e-9, "stalled output")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(char.CharError, match="no extracted netlist"):
        char.cells(tmp_path, tmp_path)


def test_netlist_of_another_cell_fails(tmp_path):
    for name in build.LOGIC_CELLS:
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} X Y\n.ends\n")
    with pytest.raises(char.CharError, match="does not hold .subckt"):
        char.cells(tmp_path, tmp_path)


def test_garbled_deck_fails():
    session = Session()
    with pytest.raises(SpiceError):
        session.run(["* garbled", "V1 a 0 1", "R1 a 0 nokit_model", ".tran 1n 10n", ".end"], ["time", "v(a)"])
    with pytest.raises(SpiceError, match="no vector v\\(b\\)"):
        session.run(["* no such node", "V1 a 0 1", "R1 a 0 1k", ".tran 1n 10n", ".end"], ["time", "v(b)"])
    result = session.run(["* fine", "V1 a 0 1", "R1 a 0 1k", ".tran 1n 10n", ".end"], ["time", "v(a)"])
    assert result["v(a)"][-1] == pytest.approx(1.0)


SLOW = """      timing () { related_pin : "A"; when : "!B";
        cell_rise (t) { values ("1, 9", "3, 4"); } cell_fall (t) { values ("5, 1", "7, 8"); } }
"""
FAST = """      timing () { related_pin : "A"; when : "B";
        cell_rise (t) { values ("1, 2", "3, 4"); } cell_fall (t) { values ("5, 6", "7, 8"); } }
"""
LIBRARY = "library (example) {\n  cell (x2) {\n    pin (Y) {\n" + FAST + SLOW + "    }\n  }\n}\n"


def test_liberty_delays_take_the_greatest_arc_in_both_orders():
    assert liberty.delays(liberty.parse(LIBRARY), "x2", (0, 1)) == {("A", "Y"): (9.0, 6.0)}
    swapped = LIBRARY.replace(FAST + SLOW, SLOW + FAST)
    assert liberty.delays(liberty.parse(swapped), "x2", (0, 1)) == {("A", "Y"): (9.0, 6.0)}


def test_garbled_liberty_fails():
    with pytest.raises(liberty.LibertyError):
        liberty.parse(LIBRARY.replace("cell_fall (t) {", "cell_fall (t) ", 1))
    with pytest.raises(liberty.LibertyError, match="no cell nokit"):
        liberty.delays(liberty.parse(LIBRARY), "nokit", (0, 0))
    with pytest.raises(liberty.LibertyError, match="has no point"):
        liberty.delays(liberty.parse(LIBRARY), "x2", (2, 0))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="nokit.lib"):
        liberty.read(tmp_path / "nokit.lib")


def test_corners_come_from_the_locked_limits(tmp_path):
    assert {name: (corner.models, corner.vdd, corner.temp) for name, corner in char.CORNERS.items()} == {
        "typ_1p20V_25C": ("mos_tt", 1.2, 25.0), "slow_1p08V_125C": ("mos_ss", 1.08, 125.0)}
    with pytest.raises(char.CharError, match="cannot read the corners"):
        char.corners(tmp_path / "nokit.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(char.CharError, match="cannot read the corners"):
        char.corners(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "cells"\n')
    with pytest.raises(char.CharError, match="names no corner"):
        char.corners(empty)


def interpolated(first, second, rows, variables=("input_net_transition", "total_output_net_capacitance")):
    return (f"library (example) {{\n  lu_table_template (t) {{ variable_1 : {variables[0]}; "
            f"variable_2 : {variables[1]}; index_1 (\"{first}\"); index_2 (\"{second}\"); }}\n"
            "  cell (x2) { pin (Y) { timing () { related_pin : \"A\";\n"
            f"    cell_rise (t) {{ values ({rows}); }} cell_fall (t) {{ values ({rows}); }} }} }} }}\n}}\n")


def test_liberty_lookup_between_points_by_hand():
    # f = 1 + 4u + 2v + 4uv with u = slew / 0.2 ns and v = load / 0.4 pF: 2.75 at 0.05 ns and 0.1 pF
    library = liberty.parse(interpolated("0.0, 0.2", "0.0, 0.4", '"1, 3", "5, 11"'))
    assert liberty.delays_at(library, "x2", 0.05, 0.1)[("A", "Y")] == pytest.approx((2.75, 2.75))
    # the same table with load as its first variable
    transposed = interpolated("0.0, 0.4", "0.0, 0.2", '"1, 5", "3, 11"',
                              ("total_output_net_capacitance", "input_net_transition"))
    assert liberty.delays_at(liberty.parse(transposed), "x2", 0.05, 0.1)[("A", "Y")] == pytest.approx((2.75, 2.75))
    # the transposed numbers under a slew-first template give 3.5, so the variables are read, not assumed
    wrong = liberty.parse(interpolated("0.0, 0.4", "0.0, 0.2", '"1, 5", "3, 11"'))
    assert liberty.delays_at(wrong, "x2", 0.05, 0.1)[("A", "Y")] == pytest.approx((3.5, 3.5))


def test_liberty_lookup_at_a_point_takes_the_greatest_arc_in_both_orders():
    template = ("library (example) {\n  lu_table_template (t) { variable_1 : input_net_transition; "
                "variable_2 : total_output_net_capacitance; index_1 (\"0.1, 0.2\"); index_2 (\"0.01, 0.02\"); }")
    for text in (LIBRARY, LIBRARY.replace(FAST + SLOW, SLOW + FAST)):
        library = liberty.parse(text.replace("library (example) {", template))
        assert liberty.delays_at(library, "x2", 0.1, 0.02) == liberty.delays(library, "x2", (0, 1)) == {
            ("A", "Y"): (9.0, 6.0)}


def test_liberty_lookup_fails_outside_and_on_bad_tables():
    library = liberty.parse(interpolated("0.0, 0.2", "0.0, 0.4", '"1, 3", "5, 11"'))
    with pytest.raises(liberty.LibertyError, match="cell_rise has no value at slew 0.21, outside its 0 to 0.2"):
        liberty.delays_at(library, "x2", 0.21, 0.1)
    with pytest.raises(liberty.LibertyError, match="load 0.41, outside"):
        liberty.delays_at(library, "x2", 0.1, 0.41)
    with pytest.raises(liberty.LibertyError, match="does not rise"):
        liberty.delays_at(liberty.parse(interpolated("0.2, 0.0", "0.0, 0.4", '"1, 3", "5, 11"')), "x2", 0.1, 0.1)
    with pytest.raises(liberty.LibertyError, match="not a table of input slew and output load"):
        odd = interpolated("0.0, 0.2", "0.0, 0.4", '"1, 3", "5, 11"', ("input_net_transition", "nokit"))
        liberty.delays_at(liberty.parse(odd), "x2", 0.1, 0.1)
    with pytest.raises(liberty.LibertyError, match="which the library lacks"):
        liberty.delays_at(liberty.parse(LIBRARY), "x2", 0.1, 0.1)
    with pytest.raises(liberty.LibertyError, match="not all finite"):
        liberty.delays_at(liberty.parse(interpolated("0.0, 0.2", "0.0, 0.4", '"1, nan", "5, 11"')), "x2", 0.1, 0.1)
