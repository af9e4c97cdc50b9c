import sys
from pathlib import Path

import pytest

from treslice import char, liberty

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import output_loads  # noqa: E402

# X2 of a three-input cell from A, one group for B and C both high, falling 0.2 ns and rising 0.3 ns at
# the bench's slew, each rising by 1 ns a pF
TEMPLATE = ('lu_table_template (t) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; '
            'index_1 ("0.0186, 0.3294"); index_2 ("0.001, 0.3"); }')
GROUP = ('timing () {{ related_pin : "A"; when : "{when}"; '
         'cell_rise (t) {{ values ("0.3, 0.599", "0.3, 0.599"); }} '
         'cell_fall (t) {{ values ("0.2, 0.499", "0.2, 0.499"); }} }}')


def library(*conditions):
    groups = " ".join(GROUP.format(when=when) for when in conditions)
    return liberty.parse(f"library (example) {{ {TEMPLATE} cell (nokit_1) {{ pin (X2) {{ {groups} }} }} }}")


def cell():
    return char.Cell("nokit_1", ["A", "B", "C"], ["X2", "X1"], {"X2": "A & B & C", "X1": "A"}, 1.0, None)


def row(name, excess_ratio):
    simulated = 1e-9
    return output_loads.Row("typ", name, "A", True, {"X3": 0.3, "X2": 0.0234}, "B=1",
                            simulated, simulated * (1 + output_loads.SHARE * excess_ratio))


def test_bar_just_past_each_limit():
    assert output_loads.excess(1.05e-9, 1e-9) == pytest.approx(1.0)
    assert output_loads.excess(1.0501e-9, 1e-9) > 1
    assert output_loads.excess(0.9499e-9, 1e-9) > 1
    # under 40 ps the 2 ps floor holds
    assert output_loads.excess(22e-12, 20e-12) == pytest.approx(1.0)
    assert output_loads.excess(22.01e-12, 20e-12) > 1
    assert output_loads.excess(17.99e-12, 20e-12) > 1


def test_slowest_state_of_each_edge_in_both_orders():
    found = library("B&C")
    group = output_loads.timing_group(found, "nokit_1", "A", [{"B": 1, "C": 1}])
    loads = {"X2": 0.0234, "X1": 0.0234}
    slow_rise = {"B=1 C=1 first": {True: 3e-10, False: 1e-10}, "B=1 C=1 second": {True: 2e-10, False: 2e-10}}
    for measured in (slow_rise, dict(reversed(slow_rise.items()))):
        rise, fall = output_loads.slowest_rows("typ", "nokit_1", "A", loads, measured, found, group)
        assert (rise.state, rise.simulated) == ("B=1 C=1 first", 3e-10)
        assert (fall.state, fall.simulated) == ("B=1 C=1 second", 2e-10)
        # read at X2's load between the index points: 0.3 and 0.2 ns plus 1 ns a pF over 22.4 fF
        assert rise.table == pytest.approx(0.3224e-9)
        assert fall.table == pytest.approx(0.2224e-9)


def test_table_read_at_the_load_of_x2_only():
    found = library("B&C")
    group = output_loads.timing_group(found, "nokit_1", "A", [{"B": 1, "C": 1}])
    measured = {"B=1 C=1": {True: 3e-10, False: 2e-10}}
    light, heavy = ({"X2": load, "X1": 0.3 - load + 0.001} for load in (0.001, 0.3))
    assert output_loads.slowest_rows("typ", "nokit_1", "A", light, measured, found, group)[0].table == \
        pytest.approx(0.3e-9)
    assert output_loads.slowest_rows("typ", "nokit_1", "A", heavy, measured, found, group)[0].table == \
        pytest.approx(0.599e-9)


def test_crossing_states_have_three_other_inputs_high():
    four = char.Cell("nokit_1", ["A", "B", "C", "D", "E"], ["X2"], {"X2": "A"}, 1.0, None)
    states = output_loads.crossing_states(four, "C")
    assert len(states) == 4 and all(sum(state.values()) == 3 and "C" not in state for state in states)
    with pytest.raises(output_loads.LoadsError, match="no state of A with 3 other inputs high"):
        output_loads.crossing_states(cell(), "A")


def test_timing_group_missing_split_or_twice_fails():
    states = [{"B": 1, "C": 1}, {"B": 1, "C": 0}]
    with pytest.raises(output_loads.LoadsError, match="0 timing groups"):
        output_loads.timing_group(library("!B&!C"), "nokit_1", "A", states)
    with pytest.raises(output_loads.LoadsError, match="holds in some of the crossing states only"):
        output_loads.timing_group(library("B&C"), "nokit_1", "A", states)
    with pytest.raises(output_loads.LoadsError, match="2 timing groups"):
        output_loads.timing_group(library("B", "B"), "nokit_1", "A", states)
    with pytest.raises(output_loads.LoadsError, match="nokit_2"):
        output_loads.timing_group(library("B"), "nokit_2", "A", states)
    with pytest.raises(output_loads.LoadsError, match="from A"):
        output_loads.timing_group(library("B&&"), "nokit_1", "A", states)


def test_verdict_against_the_pending_list():
    outside, inside = [row("c43_1", 1.01), row("c53_1", 0.5)], [row("c43_1", 0.99), row("c53_1", 0.5)]
    lines, good = output_loads.verdict(outside, "loads:c43_1  open\n")
    assert good and lines[0].startswith("c43_1: 1 of 1 rows outside the bar, open as loads:c43_1")
    lines, good = output_loads.verdict(outside, "# nothing\n")
    assert not good and "has no row loads:c43_1" in lines[0]
    lines, good = output_loads.verdict(inside, "loads:c43_1  open\n")
    assert not good and "still holds loads:c43_1" in lines[0]
    lines, good = output_loads.verdict(inside, "treslice:arcs:c43_1/*  other\n\n")
    assert good and all("every row within the bar" in line for line in lines)
    with pytest.raises(output_loads.LoadsError, match="names no cell"):
        output_loads.verdict(inside, "loads:nokit_1  open\n")
    with pytest.raises(output_loads.LoadsError, match="no row for c53_1"):
        output_loads.verdict(inside[:1], "")


def test_worst_row_of_unequal_rows_in_both_orders():
    rows = [row("c43_1", 2.0), row("c43_1", 3.0), row("c53_1", 0.1)]
    rows[1].pin = "B"
    for order in (rows, rows[::-1]):
        lines, _ = output_loads.verdict(order, "loads:c43_1\n")
        assert "the worst is typ B to X2 rise" in lines[0] and "3.00 of the bar" in lines[0]


def test_missing_or_garbled_liberty_fails(tmp_path):
    corner = char.CORNERS["typ_1p20V_25C"]
    with pytest.raises(output_loads.LoadsError, match="cannot read"):
        output_loads.corner_rows(corner, [], tmp_path, None)
    (tmp_path / f"treslice_{corner.name}.lib").write_text("library (treslice) { cell (c43_1) {")
    with pytest.raises(output_loads.LoadsError, match="cannot read"):
        output_loads.corner_rows(corner, [], tmp_path, None)


def test_missing_netlists_or_pending_list_fail(tmp_path, capsys):
    assert output_loads.main(["--extracted", str(tmp_path), "--work", str(tmp_path / "work")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert output_loads.main(["--pending", str(tmp_path / "pending"), "--work", str(tmp_path / "work")]) == 1
    assert "pending" in capsys.readouterr().err


def test_one_load_for_each_output():
    two = cell()
    assert char.loads_of(two, 0.01) == {"X2": 0.01, "X1": 0.01}
    assert char.loads_of(two, {"X1": 0.3, "X2": 0.001}) == {"X2": 0.001, "X1": 0.3}
    with pytest.raises(char.CharError, match="loads for X2, outputs X1, X2"):
        char.loads_of(two, {"X2": 0.01})
    with pytest.raises(char.CharError, match="not all positive"):
        char.loads_of(two, {"X2": 0.01, "X1": 0.0})


TWO_INVERTERS = """* two inverters on one input, for the load of each output
.subckt two_case Y Z A VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 Z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
"""


def test_each_output_takes_its_own_load(tmp_path, monkeypatch):
    from treslice.spice import Session
    netlist = tmp_path / "two_case.spice"
    netlist.write_text(TWO_INVERTERS)
    two = char.Cell("two_case", ["A"], ["Y", "Z"], {"Y": "1 ^ A", "Z": "1 ^ A"}, 1.0, netlist)
    bench = char.Bench(Session([char.OSDI]), char.CORNERS["typ_1p20V_25C"], char.Counter(10))
    slews = []
    for loads in ({"Y": 0.3, "Z": 0.001}, {"Y": 0.001, "Z": 0.3}):
        waves, windows, stop = char.pulse_waves(two, "A", {}, char.SLEWS[0], 0.3)
        vectors = bench.transient(two, waves, char.SLEWS[0], loads, stop)
        found = char.measure_pulse(two, vectors, "A", {}, windows, bench.corner.vdd, "two inverters")
        slews.append((found[("Y", False)].slew, found[("Z", False)].slew))
    assert slews[0][0] > 10 * slews[0][1] and slews[1][1] > 10 * slews[1][0]
    assert slews[0][0] == pytest.approx(slews[1][1], rel=1e-3)

    # an alter of Z's load that does not reach ngspice fails the run
    command = bench.session.command
    monkeypatch.setattr(bench.session, "command", lambda text: None if text.startswith("alter @clz") else command(text))
    with pytest.raises(char.CharError, match="the load of Z is 0.3 pF, not 0.001 pF"):
        bench.transient(two, waves, char.SLEWS[0], {"Y": 0.3, "Z": 0.001}, stop)
