import itertools
from pathlib import Path

import numpy
import pytest

from treslice import build, char, liberty
from treslice.cells import c43
from treslice.spice import Session, SpiceError
from treslice.views import verilog

from cases import counter_standins

ROOT = Path(__file__).resolve().parents[1]


def test_slowest_state_in_both_orders():
    slow, fast = (("A", 0),), (("A", 1),)
    assert char.slowest({slow: 2e-10, fast: 1e-10}) == slow
    assert char.slowest({fast: 1e-10, slow: 2e-10}) == slow
    assert char.slowest({fast: 3e-10, slow: 2e-10}) == fast


def test_slowest_of_nothing_fails():
    with pytest.raises(char.CharError, match="no measured state"):
        char.slowest({})


def test_merge_in_both_orders():
    first, second = (("A", 0), ("B", 1)), (("A", 1), ("B", 0))
    one = char.merge({"rise": [first], "fall": [second], "corner": [first]})
    other = char.merge({"rise": [second], "fall": [first], "corner": [second]})
    assert one == other == [first, second]
    assert char.merge({"rise": [first], "fall": [first]}) == [first]


def test_run_limit_just_past():
    counter = char.Counter(3)
    for _ in range(3):
        counter.count()
    with pytest.raises(char.CharError, match="more than 3 runs"):
        counter.count()


def library_cells():
    found = []
    for name, module in build.LOGIC_CELLS.items():
        circuit = module.circuit()
        found.append(char.Cell(name, list(circuit.inputs), list(circuit.outputs), dict(module.FUNCTIONS), 1.0, None))
    return found


def test_most_runs_of_the_library_within_the_limit():
    most = {cell.name: char.most_runs(cell) for cell in library_cells()}
    # leakage, searches and reruns, then for each input its kept states at 21 inner points and the states
    # timed at the 4 corners: every state of the two- and three-input cells, and for c43_1 all 8 of an input
    # (6 kept and one for each of its 6 edges of arcs with more than one state)
    assert {name: most[name] for name in ("xor2_1", "ha_1", "fa_1", "c43_1")} == {
        "xor2_1": 4 + 2 + 10 + 2 * (2 * 21 + 2 * 4), "ha_1": 4 + 2 + 10 + 2 * (2 * 21 + 2 * 4),
        "fa_1": 8 + 3 + 10 + 3 * (4 * 21 + 4 * 4), "c43_1": 16 + 4 + 10 + 4 * (6 * 21 + 8 * 4)}
    # c53_1: 16 side states an input, 6 kept and all 16 timed at the corners (6 + 10 edges)
    assert most["c53_1"] == 32 + 5 + 10 + 5 * (6 * 21 + 16 * 4)


@pytest.mark.xfail(strict=True, reason="listed miss: with c53_1 the library can take 2212 runs a corner against "
                   "the budget's 1900 (signoff/pending, budget:characterisation)")
def test_library_within_the_budget_runs():
    char.check_run_limit(library_cells(), char.MAX_RUNS)


def test_budget_overrun_is_open_in_pending():
    total, line = char.budget(library_cells())
    rows = [row for row in (ROOT / "signoff" / "pending").read_text().splitlines()
            if row.startswith("budget:characterisation ")]
    if total > char.MAX_RUNS:
        assert "over the budget of 1900" in line
        assert len(rows) == 1 and f"{total} runs" in rows[0]
    else:
        assert "within the budget" in line


def test_budget_line_just_past_and_at_the_limit():
    cells = library_cells()
    total = sum(char.most_runs(cell) for cell in cells)
    worst, line = char.budget(cells, total)
    assert worst == total and f"within the budget of {total}" in line
    assert f"over the budget of {total - 1}" in char.budget(cells, total - 1)[1]


def test_run_limit_fits_the_budget_at_the_measured_cost():
    assert char.MAX_RUNS * char.RUN_SECONDS <= char.BUDGET_SECONDS
    assert (char.MAX_RUNS + 100) * char.RUN_SECONDS > char.BUDGET_SECONDS


def test_most_runs_of_the_counter_stand_ins_with_the_cap():
    # 16 and 64 side states an input, of which 6 kept and 6 + 10 timed at the corners
    for function, inputs in ((counter_standins.c53, 5), (counter_standins.c73, 7)):
        circuit, functions = function()
        cell = char.Cell(circuit.name, list(circuit.inputs), list(circuit.outputs), functions, 1.0, None)
        assert char.most_runs(cell) == 2 ** inputs + inputs + 10 + inputs * (6 * 21 + 16 * 4)


def test_run_limit_of_the_cells_just_past():
    cells = library_cells()
    total = sum(char.most_runs(cell) for cell in cells)
    char.check_run_limit(cells, total)
    with pytest.raises(char.CharError, match=f"can take {total} runs .* more than the limit of {total - 1}"):
        char.check_run_limit(cells, total - 1)


def test_arcs_of_a_full_adder():
    cell = char.Cell("fa_1", ["A", "B", "CI"], ["CO", "S"], dict(build.LOGIC_CELLS["fa_1"].FUNCTIONS), 1.0, None)
    arcs = {(arc.pin, arc.output, arc.sense): arc.states for arc in char.arcs_of(cell)}
    assert arcs[("A", "S", "positive_unate")] == [{"B": 0, "CI": 0}, {"B": 1, "CI": 1}]
    assert arcs[("A", "S", "negative_unate")] == [{"B": 0, "CI": 1}, {"B": 1, "CI": 0}]
    assert arcs[("A", "CO", "positive_unate")] == [{"B": 0, "CI": 1}, {"B": 1, "CI": 0}]
    assert ("A", "CO", "negative_unate") not in arcs
    arc = char.Arc("A", "S", "positive_unate", arcs[("A", "S", "positive_unate")])
    assert char.when(arc, char.side_states(cell, "A")) == "(!B&!CI) | (B&CI)"



def counter_cell():
    return char.Cell("c43_1", ["I0", "I1", "I2", "I3"], ["X3", "X2", "X1"], dict(c43.FUNCTIONS), 1.0, None)


def test_counter_functions_count_the_ones_in_python_and_liberty():
    cell = counter_cell()
    for values in itertools.product((0, 1), repeat=4):
        state, count = dict(zip(cell.inputs, values)), sum(values)
        expected = {"X3": count >> 2 & 1, "X2": count >> 1 & 1, "X1": count & 1}
        assert {output: cell.value(output, state) for output in cell.outputs} == expected
        assert {output: liberty.function_value(cell.functions[output], state) for output in cell.outputs} == expected
    char.check_functions(cell)


def test_function_that_reads_otherwise_in_liberty_fails():
    cell = counter_cell()
    cell.functions["X2"] = "I0 & I1 ^ I2 & I3 ^ (I0 ^ I1) & (I2 ^ I3)"
    with pytest.raises(char.CharError, match="X2 = .* reads otherwise in Liberty"):
        char.check_functions(cell)
    cell.functions["X2"] = "I0 & nokit"
    with pytest.raises(char.CharError, match="nokit is not a pin"):
        char.check_functions(cell)
    del cell.functions["X2"]
    with pytest.raises(char.CharError, match="functions for X1, X3, outputs X1, X2, X3"):
        char.check_functions(cell)


def test_liberty_function_binding_by_hand():
    levels = {"A": 0, "B": 0, "C": 1}
    # ^ before &: 0 & (0 ^ 1) in Liberty, (0 & 0) ^ 1 in Python
    assert liberty.function_value("A & B ^ C", levels) == 0
    assert liberty.function_value("A ^ B & C", levels) == 0
    assert liberty.function_value("A B + C", levels) == 1
    assert liberty.function_value("!A B' C", levels) == 1
    assert liberty.function_value("(A | C) * !(B + A)", levels) == 1


@pytest.mark.parametrize("text", ["A &", "(A | B", "A | nokit", "A % B", ")", ""])
def test_garbled_liberty_function_fails(text):
    with pytest.raises(liberty.LibertyError):
        liberty.function_value(text, {"A": 1, "B": 0})


def test_arcs_of_a_4_3_counter():
    cell = counter_cell()
    arcs = {(arc.pin, arc.output, arc.sense): arc for arc in char.arcs_of(cell)}
    assert len(arcs) == 20
    every = char.side_states(cell, "I2")
    assert len(every) == 8
    assert sum(len(char.side_states(cell, pin)) for pin in cell.inputs) == 32
    assert ("I2", "X3", "negative_unate") not in arcs
    assert char.when(arcs[("I2", "X3", "positive_unate")], every) == "I0&I1&I3"
    assert char.when(arcs[("I2", "X2", "negative_unate")], every) == "I0&I1&I3"
    assert char.when(arcs[("I2", "X2", "positive_unate")], every) == "(!I0&!I1&I3) | (!I0&I1&!I3) | (I0&!I1&!I3)"
    assert [len(arcs[("I2", "X1", sense)].states) for sense in ("positive_unate", "negative_unate")] == [4, 4]


@pytest.mark.parametrize("name, least", [("fa_1", 2), ("c43_1", 3)])
def test_fewest_states_that_cover_every_arc_of_an_input(name, least):
    # the plan counts two kept states an input; X1 rising wants an even count of other ones, X2 rising
    # exactly one and X3 all three, so a 4-3 input keeps three at the least
    module = build.LOGIC_CELLS[name]
    circuit = module.circuit()
    cell = char.Cell(name, list(circuit.inputs), list(circuit.outputs), dict(module.FUNCTIONS), 1.0, None)
    for pin in cell.inputs:
        arcs = [arc for arc in char.arcs_of(cell) if arc.pin == pin]
        states = char.side_states(cell, pin)

        def covers(chosen):
            return all(any(state in chosen for state in arc.states) for arc in arcs)

        assert not any(covers(chosen) for chosen in itertools.combinations(states, least - 1))
        assert any(covers(chosen) for chosen in itertools.combinations(states, least))


def level_at(wave, moment):
    times, levels = zip(*wave)
    return float(numpy.interp(moment, times, levels))


def test_search_of_a_counter_input_holds_each_side_state_through_its_edges():
    cell = counter_cell()
    states = char.side_states(cell, "I1")
    waves, windows, stop = char.search_waves(cell, "I1", states, char.SLEWS[2], char.LOADS[2])
    assert len(windows) == 8 and stop == windows[-1][1][1]
    full = char.ramp(char.SLEWS[2])
    for state, ((rise, fall), (_, end)) in zip(states, windows):
        for name, value in state.items():
            assert level_at(waves[name], rise) == level_at(waves[name], end) == value
        assert level_at(waves["I1"], rise) == 0 and level_at(waves["I1"], rise + full) == 1
        assert level_at(waves["I1"], fall) == 1 and level_at(waves["I1"], fall + full) == 0


def test_one_edge_that_switches_three_outputs():
    cell, vdd, load = counter_cell(), 1.2, 0.001
    side = {"I1": 1, "I2": 1, "I3": 1}
    waves, windows, stop = char.pulse_waves(cell, "I0", side, char.SLEWS[0], load)
    bounds = [moment for pair in windows for moment in pair]
    times = numpy.unique(numpy.concatenate([numpy.linspace(0, stop, 8001), bounds]))
    pin = numpy.interp(times, *zip(*waves["I0"]))
    vectors = {"time": times, "v(in_I0)": pin * vdd, "i(vdd)": numpy.full_like(times, -1e-6)}
    # X3 follows I0 up, X2 and X1 go the other way, each after a delay of its own
    delays = {"X3": 0.1e-9, "X2": 0.3e-9, "X1": 0.2e-9}
    for output, delay in delays.items():
        follower = numpy.interp(times - delay, times, pin)
        vectors[f"v(out_{output})"] = (follower if output == "X3" else 1 - follower) * vdd
    edges = char.measure_pulse(cell, vectors, "I0", side, windows, vdd, "case")
    assert sorted(edges) == [(output, rising) for output in ("X1", "X2", "X3") for rising in (False, True)]
    for (output, _), result in edges.items():
        assert result.delay == pytest.approx(delays[output], rel=1e-3)
    # 1 uA throughout and no leakage: the rising pin charges the load of X3, the falling pin those of X2 and X1
    rise, fall = char.energies(cell, vectors, "I0", side, windows, vdd, load, 0.0)
    charge = load * 1e-12 * vdd * vdd
    assert rise == pytest.approx(1e-6 * vdd * (windows[0][1] - windows[0][0]) - charge, rel=1e-6)
    assert fall == pytest.approx(1e-6 * vdd * (windows[1][1] - windows[1][0]) - 2 * charge, rel=1e-6)


def test_liberty_and_verilog_delays_of_a_4_3_counter():
    cell = counter_cell()
    arcs = char.arcs_of(cell)
    for number, arc in enumerate(arcs):
        for rising in (True, False):
            # unequal values, with the greater on the positive part for some paths and the negative for others
            base = (number * 7) % 20 + (0.5 if rising else 0.0)
            values = [[base + i + 0.1 * j for j in range(len(char.LOADS))] for i in range(len(char.SLEWS))]
            arc.tables[rising] = (values, values)
            arc.power[rising] = values
    states = list(itertools.product((0, 1), repeat=4))
    result = {"arcs": arcs, "leakage": {values: 1e-10 for values in states},
              "capacitance": {pin: {True: 0.002, False: 0.0021} for pin in cell.inputs}}
    text = "\n".join(char.header(char.CORNERS["typ_1p20V_25C"]) + char.logic_cell(cell, result) + ["}"])
    library = liberty.parse(text)

    group = library.child("cell", "c43_1")
    assert len(group.children("leakage_power")) == 16
    for output in cell.outputs:
        function = group.child("pin", output).attributes["function"]
        assert all(liberty.function_value(function, dict(zip(cell.inputs, values))) == cell.value(
            output, dict(zip(cell.inputs, values))) for values in states)
    assert len(group.child("pin", "X2").children("timing")) == 8

    delays = liberty.delays(library, "c43_1", build.DELAY_POINT)
    assert sorted(delays) == sorted((pin, output) for pin in cell.inputs for output in cell.outputs)
    greater = {True: set(), False: set()}
    for pin in cell.inputs:
        for output in cell.outputs:
            parts = [arc for arc in arcs if (arc.pin, arc.output) == (pin, output)]
            point = [max(arc.tables[rising][0][1][1] for arc in parts) for rising in (True, False)]
            assert delays[(pin, output)] == pytest.approx(tuple(point))
            if len(parts) == 2:
                greater[parts[0].tables[True][0][1][1] > parts[1].tables[True][0][1][1]].add((pin, output))
    assert greater[True] and greater[False]

    model = verilog.module("c43_1", cell.inputs, cell.outputs, assigns=cell.functions, delays=delays,
                           source="nokit.lib")
    assert model.count(" => ") == 12
    rise, fall = delays[("I3", "X1")]
    assert f"    (I3 => X1) = ({rise:.3f}, {fall:.3f});" in model.splitlines()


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


def test_tie_just_past_the_margin_and_in_both_orders():
    slow, twin, fast = (("A", 0),), (("A", 1),), (("A", 2),)
    top = 1e-9
    edge = top * (1 - char.TIE)
    assert char.tied({slow: top, twin: edge, fast: edge * 0.999}) == [slow, twin]
    assert char.tied({twin: edge, slow: top, fast: edge * 0.999}) == [slow, twin]
    assert char.tied({slow: edge * 0.999, twin: top}) == [twin]
    # a negative delay under a slow ramp ties downwards too
    assert char.tied({slow: -1e-11, twin: -1e-11 * (1 + char.TIE) * 1.001}) == [slow]


@pytest.mark.parametrize("measured, message", [({}, "no measured state"),
                                               ({(("A", 0),): float("nan"), (("A", 1),): 1e-9}, "not all finite")])
def test_tie_of_nothing_or_garbled_fails(measured, message):
    with pytest.raises(char.CharError, match=message):
        char.tied(measured)


def test_merge_of_an_unmet_need_fails():
    with pytest.raises(char.CharError, match="no state measured for fall"):
        char.merge({"rise": [(("A", 0),)], "fall": []})
    with pytest.raises(char.CharError, match="no arc"):
        char.merge({})


def counter_delays(cell, pin, slower):
    """Delays in s of every arc, edge and side state of a counter input: states differ by 5 % steps, except
    that a state with a high input that is its twin's low one lies 0.2 % away, as I2 and I3 of one half adder."""
    found = {}
    for number, arc in enumerate(char.arcs_of(cell)):
        if arc.pin != pin:
            continue
        for rising in (True, False):
            for rank, side in enumerate(arc.states):
                twin = side.get("I3", 0) and not side.get("I2", 1)
                step = rank if slower else len(arc.states) - rank
                value = 1e-10 * (1 + 0.05 * step + 0.01 * number) * (1.002 if twin else 1.0)
                if rising:
                    value *= 1.01
                found[(arc.output, arc.sense, rising, char.key_of(side))] = value
    return found


@pytest.mark.parametrize("slower", [True, False])
def test_merge_of_a_counter_input_keeps_a_slowest_state_of_every_arc(slower):
    cell = counter_cell()
    for pin in cell.inputs:
        delays = counter_delays(cell, pin, slower)
        needs, measured = {}, {}
        for arc in (arc for arc in char.arcs_of(cell) if arc.pin == pin):
            for rising in (True, False):
                name = (arc.output, arc.sense, rising)
                measured[name] = {char.key_of(side): delays[name + (char.key_of(side),)] for side in arc.states}
                needs[name] = char.tied(measured[name])
        chosen = char.merge(needs)
        assert 3 <= len(chosen) <= 4
        for name, values in measured.items():
            held = [key for key in chosen if key in values]
            # the slowest state or one within the tie margin, and never one more than the margin below
            assert max(values[key] for key in held) >= max(values.values()) * (1 - char.TIE)
            assert char.slowest(values) in held or any(
                values[key] >= values[char.slowest(values)] * (1 - char.TIE) for key in held)


def test_merge_picks_the_slowest_of_unequal_states_in_both_orders():
    cell = counter_cell()
    arcs = [arc for arc in char.arcs_of(cell) if arc.pin == "I0"]
    for reverse in (False, True):
        needs, measured = {}, {}
        for number, arc in enumerate(arcs):
            for rising in (True, False):
                order = list(reversed(arc.states)) if reverse else arc.states
                values = {char.key_of(side): 1e-10 * (1 + 0.1 * rank) for rank, side in enumerate(order)}
                measured[(arc.output, arc.sense, rising)] = values
                needs[(arc.output, arc.sense, rising)] = char.tied(values)
        chosen = char.merge(needs)
        for values in measured.values():
            assert char.slowest(values) in chosen


def test_corner_candidates_in_both_orders():
    first, twin, other = (("A", 0),), (("A", 1),), (("A", 2),)
    measured = {first: 1.000e-9, twin: 0.999e-9, other: 0.9e-9}
    assert char.corner_candidates(measured, [twin]) == [twin, other]
    assert char.corner_candidates(measured, [first, other]) == [first, other]
    measured = {first: 0.9e-9, twin: 0.999e-9, other: 1.000e-9}
    assert char.corner_candidates(measured, [twin]) == [twin, first]
    # every state tied: the chosen one alone
    assert char.corner_candidates({first: 1e-9, twin: 1e-9}, [twin]) == [twin]


def test_inner_tail_by_hand_and_just_past_the_full_tail():
    light, heavy = char.LOADS[0], char.LOADS[-1]
    settled = {0: 0.2e-9, len(char.LOADS) - 1: 4e-9}
    assert char.inner_tail(settled, light) == pytest.approx(0.4e-9)
    middle = (light + heavy) / 2
    assert char.inner_tail(settled, middle) == pytest.approx(char.TAIL_FACTOR * 2.1e-9)
    assert char.inner_tail(settled, heavy) == pytest.approx(8e-9)
    # twice the settling past the full tail keeps the full tail
    assert char.inner_tail({0: 0.2e-9, 4: 6e-9}, heavy) is None
    just = char.full_tail(light) / char.TAIL_FACTOR
    assert char.inner_tail({0: just * 0.999, 4: 6e-9}, light) is not None
    assert char.inner_tail({0: just, 4: 6e-9}, light) is None
    assert char.inner_tail({0: 0.0, 4: 0.0}, light) == char.LEAST_TAIL
    with pytest.raises(char.CharError, match="outside the grid"):
        char.inner_tail(settled, heavy * 1.01)
    with pytest.raises(KeyError):
        char.inner_tail({0: 0.2e-9}, light)


def settling_case(end_level):
    """xor2_1's A rises and falls with B low; X follows after 0.1 ns on a 0.2 ns ramp of its own and ends the
    falling window at end_level of the supply."""
    cell = char.Cell("xor2_1", ["A", "B"], ["X"], {"X": "A ^ B"}, 1.0, None)
    times = numpy.linspace(0, 2e-9, 2001)
    windows = ((0.0, 1e-9), (1e-9, 2e-9))
    pin = numpy.where(times < 1e-9, 1.0, 0.0)
    up = numpy.clip((times - 0.1e-9) / 0.2e-9, 0, 1)
    down = 1 - numpy.clip((times - 1.1e-9) / 0.2e-9, 0, 1)
    output = numpy.where(times < 1e-9, up, numpy.maximum(down, end_level))
    vectors = {"time": times, "v(in_A)": pin, "v(out_X)": output}
    return char.settling(cell, vectors, "A", {"B": 0}, windows, 1.0, 0.0)


def test_settling_by_hand_and_just_past_the_band():
    # 2 % of the swing is reached 0.1 + 0.98 x 0.2 ns into each window
    assert settling_case(0.0) == pytest.approx(0.296e-9, abs=2e-12)
    assert settling_case(char.SETTLED * 0.99) == pytest.approx(0.296e-9, abs=2e-12)
    assert settling_case(char.SETTLED * 1.01) is None


def test_cubic_crossing_of_a_coarse_smooth_edge():
    # v = (1 + tanh((t - 1 ns) / 0.1 ns)) / 2 sampled every 40 ps: 80 % is crossed at 1 ns + 0.1 ns x atanh(0.6)
    times = numpy.arange(0, 2e-9, 40e-12) + 7e-12
    values = (1 + numpy.tanh((times - 1e-9) / 0.1e-9)) / 2
    exact = 1e-9 + 0.1e-9 * numpy.arctanh(0.6)
    cubic = char.crossing(times, values, 0.8, True, 0)
    straight = char.crossing(times, values, 0.8, True, 0, smooth=False)
    assert abs(cubic - exact) < 0.3e-12
    assert abs(straight - exact) > 1e-12
    # falling the same way
    assert abs(char.crossing(times, 1 - values, 0.2, False, 0) - exact) < 0.3e-12


def test_crossing_of_a_straight_ramp_and_at_the_ends():
    times = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = numpy.array([0.0, 0.25, 0.5, 0.75, 1.0])
    assert char.crossing(times, values, 0.6, True, 0) == pytest.approx(2.4)
    # the first and last steps have no point on one side, so they take the straight line
    assert char.crossing(times, values, 0.1, True, 0) == pytest.approx(0.4)
    assert char.crossing(times, values, 0.9, True, 0) == pytest.approx(3.6)
    assert char.crossing(times, values, 0.6, False, 0) is None


def test_merge_just_past_the_cap_names_the_input():
    states = [(("A", value),) for value in range(char.KEPT + 1)]
    needs = {f"need {number}": [state] for number, state in enumerate(states)}
    with pytest.raises(char.CharError, match=f"nokit_1 input A needs more than {char.KEPT} side states"):
        char.merge(needs, char.KEPT, "nokit_1 input A")
    del needs[f"need {char.KEPT}"]
    assert char.merge(needs, char.KEPT, "nokit_1 input A") == sorted(states[:char.KEPT])


def test_merge_search_just_past_its_steps(monkeypatch):
    # four needs of two states each that only four states cover: the search tries the smaller sizes first
    needs = {number: [(("A", number),), (("B", number),)] for number in range(4)}
    steps = []
    original = char.merge

    def counted(limit):
        monkeypatch.setattr(char, "MERGE_STEPS", limit)
        return original(needs, char.KEPT, "nokit_1 input A")

    for limit in range(1, 200):
        try:
            counted(limit)
        except char.CharError as error:
            assert f"more than {limit} steps" in str(error)
            continue
        steps.append(limit)
        break
    least = steps[0]
    assert len(counted(least)) == 4
    with pytest.raises(char.CharError, match=f"more than {least - 1} steps"):
        counted(least - 1)


INVERTER = """.subckt inv_case Y A VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
"""


@pytest.fixture(scope="module")
def inverter_bench(tmp_path_factory):
    netlist = tmp_path_factory.mktemp("inverter") / "inv_case.spice"
    netlist.write_text(INVERTER)
    cell = char.Cell("inv_case", ["A"], ["Y"], {"Y": "1 ^ A"}, 1.0, netlist)
    bench = char.Bench(Session([char.OSDI]), char.CORNERS["typ_1p20V_25C"], char.Counter(1000))
    return cell, bench


def inverter_pulse(cell, bench, load_pf):
    waves, windows, stop = char.pulse_waves(cell, "A", {}, char.SLEWS[0], load_pf)
    return bench.transient(cell, waves, char.SLEWS[0], load_pf, stop), windows


def test_loaded_deck_takes_each_new_load_and_wave(inverter_bench):
    cell, bench = inverter_bench
    slews = {}
    for load in (char.LOADS[0], char.LOADS[-1], char.LOADS[0]):
        vectors, windows = inverter_pulse(cell, bench, load)
        found = char.measure_pulse(cell, vectors, "A", {}, windows, bench.corner.vdd, "inverter case")
        slews.setdefault(load, []).append(found[("Y", False)].slew)
    # the heavy load slows the edge, and the light load gives its first figure again
    assert slews[char.LOADS[-1]][0] > 10 * slews[char.LOADS[0]][0]
    assert slews[char.LOADS[0]][0] == pytest.approx(slews[char.LOADS[0]][1], rel=1e-9)


def dropping(session, words):
    command = session.command

    def dropped(text):
        if not text.startswith(words):
            command(text)
    return dropped


def test_load_that_keeps_its_old_value_fails(inverter_bench, monkeypatch):
    cell, bench = inverter_bench
    inverter_pulse(cell, bench, char.LOADS[0])
    monkeypatch.setattr(bench.session, "command", dropping(bench.session, "alter @cly"))
    with pytest.raises(char.CharError, match="the load of Y is 0.001 pF, not 0.3 pF"):
        inverter_pulse(cell, bench, char.LOADS[-1])


def test_source_that_keeps_its_old_wave_fails(inverter_bench, monkeypatch):
    cell, bench = inverter_bench
    inverter_pulse(cell, bench, char.LOADS[0])
    monkeypatch.setattr(bench.session, "command", dropping(bench.session, "alter @va"))
    with pytest.raises(char.CharError, match="input A is at .* where its source should be"):
        inverter_pulse(cell, bench, char.LOADS[2])


def test_operating_point_that_keeps_an_old_input_fails(inverter_bench, monkeypatch):
    cell, bench = inverter_bench
    low, high = bench.leakage(cell, {"A": 0}), bench.leakage(cell, {"A": 1})
    assert low > 0 and high > 0 and low != high
    monkeypatch.setattr(bench.session, "command", dropping(bench.session, "alter @va[dc]"))
    with pytest.raises(char.CharError, match="input A is at 1.2 V in the operating point of A=0"):
        bench.leakage(cell, {"A": 0})


def test_long_wave_goes_into_a_deck_of_its_own(inverter_bench):
    cell, bench = inverter_bench
    states = [{} for _ in range(40)]
    waves, windows, stop = char.search_waves(cell, "A", states, char.SLEWS[0], char.LOADS[0])
    assert len(char.pwl_text(waves["A"], bench.corner.vdd)) > 2000
    vectors = bench.transient(cell, waves, char.SLEWS[0], char.LOADS[0], stop)
    assert char.measure_pulse(cell, vectors, "A", {}, windows[-1], bench.corner.vdd, "last pulse")


def test_alter_of_a_wave_just_past_what_ngspice_reads_is_caught(inverter_bench, monkeypatch):
    # ngspice garbles the end of the wave or refuses it, and either way the run fails
    cell, bench = inverter_bench
    states = [{} for _ in range(20)]
    waves, windows, stop = char.search_waves(cell, "A", states, char.SLEWS[0], char.LOADS[0])
    assert 1050 < len(char.pwl_text(waves["A"], bench.corner.vdd)) < 1200
    monkeypatch.setattr(char, "ALTER_CHARACTERS", 2000)
    with pytest.raises((char.CharError, SpiceError)):
        bench.transient(cell, waves, char.SLEWS[0], char.LOADS[0], stop)


def test_analysis_with_no_deck_loaded_fails(inverter_bench):
    cell, bench = inverter_bench
    bench.session.drop()
    with pytest.raises(SpiceError, match="with no deck loaded"):
        bench.session.analyse("op", ["i(vdd)"])
    # the bench loads its deck again on its next run
    assert bench.leakage(cell, {"A": 0}) > 0
