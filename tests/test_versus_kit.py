import itertools
import os
import re
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "versus_kit"
sys.path.insert(0, str(ROOT / "benches"))

import kit_compositions as kit  # noqa: E402
import versus_kit as bench  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
VDD = 1.2


def wave_of(states, delays, function="xor2"):
    """A wrdata table whose outputs cross 50 % the given delay after each transition's input ramp."""
    _, outputs = kit.FUNCTIONS[function]
    times = [0.0]
    levels = {output: [kit.truth(function, states[0])[output] * VDD] for output in outputs}
    for index in range(1, len(states)):
        start = index * bench.STEP
        crossing = start + bench.RAMP / 2 + delays[index - 1]
        old, new = kit.truth(function, states[index - 1]), kit.truth(function, states[index])
        times += [crossing - 20e-12, crossing + 20e-12]
        for output in outputs:
            levels[output] += [old[output] * VDD, new[output] * VDD]
    times.append(len(states) * bench.STEP)
    for output in outputs:
        levels[output].append(levels[output][-1])
    return {"time": times} | {f"v({output.lower()})": levels[output] for output in outputs}


def arc(delay, pin="B"):
    return bench.Arc(pin, "rise", (0, 0), "X", "rise", delay)


# picking the slowest state
@pytest.mark.parametrize("order", [(390e-12, 420e-12), (420e-12, 390e-12)])
def test_slowest_side_state_either_order(order):
    states = bench.every_transition(2)
    delays = []
    for before, after in zip(states, states[1:]):
        # the two B rises, with A low and with A high, get the unequal delays
        rising_b = before[1] == 0 and after[1] == 1
        delays.append(order[before[0]] if rising_b else 100e-12)
    arcs = bench.arcs_of("case", "xor2", states, wave_of(states, delays), VDD)
    worst = bench.slowest(arcs)
    assert worst.delay == pytest.approx(420e-12, abs=0.5e-12)
    assert (worst.pin, worst.edge, worst.before[0]) == ("B", "rise", order.index(420e-12))


@pytest.mark.parametrize("ours", [[390e-12, 420e-12], [420e-12, 390e-12]])
def test_ratio_takes_the_slowest_state(ours):
    table = {"xor2_1": {"ours": bench.Figures([], [arc(delay) for delay in ours], (1.0, 1.0), 1.0),
                        "kit": bench.Figures([], [arc(400e-12), arc(380e-12)], (1.0, 1.0), 1.0)}}
    assert "xor2_1_delay_ratio = 1.0500" in bench.ratios(table)


def test_every_transition_once():
    for count in (2, 3, 4, 5):
        states = bench.every_transition(count)
        steps = list(zip(states, states[1:]))
        assert len(steps) == count * 2 ** count == len(set(steps))
        assert all(sum(old != new for old, new in zip(*step)) == 1 for step in steps)
    assert bench.arc_count("xor2") == 8 and bench.arc_count("fa") == 36
    # 4-3 counter: up from 0, 1, 2 and 3 ones over 4, 12, 12 and 4 transitions switch 1, 2, 1 and 3 outputs,
    # and each transition back the same
    assert bench.arc_count("c43") == 2 * (4 * 1 + 12 * 2 + 12 * 1 + 4 * 3)


@pytest.mark.parametrize("order", [(390e-12, 420e-12), (420e-12, 390e-12)])
def test_slowest_of_three_outputs_either_order(order):
    states = bench.every_transition(4)
    delays = []
    for before, after in zip(states, states[1:]):
        # I3 and I0 rising into four ones switch all three outputs, with the unequal delays
        into_four = sum(after) == 4
        delays.append(order[0] if into_four and before[3] == 0 else
                      order[1] if into_four and before[0] == 0 else 100e-12)
    arcs = bench.arcs_of("case", "c43", states, wave_of(states, delays, "c43"), VDD)
    assert len(arcs) == bench.arc_count("c43")
    worst = bench.slowest(arcs)
    assert worst.delay == pytest.approx(420e-12, abs=0.5e-12)
    assert worst.pin == ("I3" if order[0] > order[1] else "I0") and worst.edge == "rise"
    assert {arc.output for arc in arcs if arc.delay > 300e-12} == {"X3", "X2", "X1"}


# search and fine timing
def searched(function, delay):
    """Arcs of every single-input transition of the function, each given delay(pin, before, output)."""
    inputs, _ = kit.FUNCTIONS[function]
    found = []
    for before in itertools.product((0, 1), repeat=len(inputs)):
        for index, pin in enumerate(inputs):
            after = bench.flipped(before, index)
            old, new = kit.truth(function, before), kit.truth(function, after)
            found += [bench.Arc(pin, "rise" if after[index] else "fall", before, output,
                                "rise" if new[output] else "fall", delay(pin, before, output))
                      for output in old if old[output] != new[output]]
    return found


def transition(function, pin, before):
    inputs, _ = kit.FUNCTIONS[function]
    return before, bench.flipped(before, inputs.index(pin))


def timed_transitions(runs):
    return sorted((run.states[index - 1], run.states[index]) for run in runs for index in run.transitions)


@pytest.mark.parametrize("order", [(390e-12, 420e-12), (420e-12, 390e-12)])
def test_choice_takes_the_slowest_of_the_search_either_order(order):
    # B rising with A low and A rising with B low both make X rise, 30 ps apart in either order
    delays = {("B", (0, 0)): order[0], ("A", (0, 0)): order[1]}
    arcs = searched("xor2", lambda pin, before, output: delays.get((pin, before), 100e-12))
    chosen = bench.choose("case", ("A", "B"), arcs, few=1)
    slower = "B" if order[0] > order[1] else "A"
    faster = "A" if slower == "B" else "B"
    assert transition("xor2", slower, (0, 0)) in chosen
    assert transition("xor2", faster, (0, 0)) not in chosen
    # the four transitions that make X fall tie at 100 ps, so all of them are kept
    assert len(chosen) == 5


def test_transition_just_outside_the_error_is_not_timed_finely():
    # X1 of the 4-3 rises on 32 transitions; after the FEW slowest, one lies at exactly twice the search's
    # error below the slowest and one just past it
    error = bench.SEARCH_ERROR
    inside, outside = transition("c43", "I0", (0, 0, 0, 0)), transition("c43", "I1", (0, 0, 0, 0))
    top = [transition("c43", pin, (0, 0, 1, 1)) for pin in ("I0", "I1")][:bench.FEW]

    pairs = bench.every_pair(4)

    def delay(pin, before, output):
        one = transition("c43", pin, before)
        if output == "X1" and one in top:
            return 300e-12
        if output == "X1" and one in (inside, outside):
            return 300e-12 - 2 * error - (0.01e-12 if one == outside else 0)
        # every other transition 3 ps from the next, so none ties
        return 10e-12 + 3e-12 * pairs.index(one)

    arcs = searched("c43", delay)
    chosen = bench.choose("case", kit.FUNCTIONS["c43"][0], arcs)
    assert inside in chosen and outside not in chosen
    assert all(one in chosen for one in top)
    runs = bench.delay_runs("c43_1", "ours", chosen)
    assert timed_transitions(runs) == sorted(chosen)
    assert outside not in timed_transitions(runs)


def test_more_tied_transitions_than_the_bench_times_fail():
    # every X1 edge of the 4-3 at one delay: 32 rising transitions tie
    arcs = searched("c43", lambda pin, before, output: 200e-12)
    within = f"{2 * bench.SEARCH_ERROR * 1e12:g}"
    with pytest.raises(bench.BenchError, match=f"case: 32 transitions to X1 fall lie within {within} ps"):
        bench.choose("case", kit.FUNCTIONS["c43"][0], arcs)
    assert bench.choose("case", kit.FUNCTIONS["c43"][0], arcs, most=32)


def tied_in_c53(ties):
    """Arcs of every transition of the 5-3 where, for each (output, edge) of ties, that many transitions tie
    for the slowest, no transition in two ties, and every other arc lies 3 ps from the next."""
    pairs = bench.every_pair(5)
    slowest = set()
    for (output, edge), count in ties.items():
        for before, after in pairs:
            old, new = kit.truth("c53", before)[output], kit.truth("c53", after)[output]
            if count and old != new and new == (edge == "rise") and (before, after) not in {one for one, _ in slowest}:
                slowest.add(((before, after), output))
                count -= 1
        assert count == 0

    def delay(pin, before, output):
        one = transition("c53", pin, before)
        return 600e-12 if (one, output) in slowest else 10e-12 + 3e-12 * pairs.index(one)

    return searched("c53", delay)


def test_transitions_just_past_one_side():
    # 64 transitions over six outputs and edges, none more than 24, then one more
    ties = {("X1", "rise"): 24, ("X1", "fall"): 24, ("X2", "rise"): 8, ("X2", "fall"): 4, ("X3", "rise"): 2,
            ("X3", "fall"): 2}
    inputs, _ = kit.FUNCTIONS["c53"]
    assert bench.TIMED_PER_SIDE == 64
    assert len(bench.choose("case", inputs, tied_in_c53(ties))) == 64
    ties["X2", "fall"] += 1
    with pytest.raises(bench.BenchError, match="case: the search chose 65 transitions to time finely, more than "
                                               "the 64 that the bench times on one side"):
        bench.choose("case", inputs, tied_in_c53(ties))
    assert len(bench.choose("case", inputs, tied_in_c53(ties), per_side=65)) == 65


def test_fine_runs_enter_each_transition_as_the_search_did():
    walk = bench.every_transition(4)
    lead = bench.leads(4, depth=2)
    # two transitions that follow each other on the walk, the walk's first, whose lead-in closes the walk,
    # and one elsewhere
    chosen = sorted([(walk[5], walk[6]), (walk[6], walk[7]), (walk[0], walk[1]), (walk[30], walk[31])])
    assert lead[walk[0], walk[1]] == (0, (walk[-3], walk[-2])) and lead[walk[6], walk[7]] == (6, (walk[4], walk[5]))
    (run,) = bench.delay_runs("c43_1", "ours", chosen, depth=2)
    states, timed = run.states, run.transitions
    assert sorted((states[index - 1], states[index]) for index in timed) == chosen
    for index in timed:
        assert states[index - 3:index - 1] == lead[states[index - 1], states[index]][1]
        assert all(sum(old != new for old, new in zip(*pair)) == 1
                   for pair in zip(states[index - 3:index], states[index - 2:index]))
    # the two neighbours on the walk share their states, so four transitions take 13 states, not 16
    assert len(states) == 13


def test_fine_transitions_just_past_one_run():
    pairs = bench.every_pair(4)
    assert [len(run.transitions) for run in bench.delay_runs("c43_1", "kit", pairs[:bench.TIMED_PER_RUN])] == \
        [bench.TIMED_PER_RUN]
    runs = bench.delay_runs("c43_1", "kit", pairs[:bench.TIMED_PER_RUN + 1])
    assert [len(run.transitions) for run in runs] == [bench.TIMED_PER_RUN, 1]
    assert [run.label for run in runs] == ["c43_1.kit.delay", "c43_1.kit.delay1"]
    assert timed_transitions(runs) == pairs[:bench.TIMED_PER_RUN + 1]


def test_moves_between_timed_transitions_are_not_timed():
    states = ((0, 0), (0, 1), (1, 0), (1, 1))
    delays = [100e-12, 120e-12, 140e-12]
    # the move from 01 to 10 changes both inputs, so only the first and last entries can be timed
    wave = wave_of(states, delays)
    arcs = bench.arcs_of("case", "xor2", states, wave, VDD, timed=(1, 3))
    assert [(arc.pin, arc.before) for arc in arcs] == [("B", (0, 0)), ("B", (1, 0))]
    assert [arc.delay for arc in arcs] == pytest.approx([100e-12, 140e-12], abs=0.5e-12)
    with pytest.raises(bench.BenchError, match="state 2 changes 2 inputs"):
        bench.arcs_of("case", "xor2", states, wave, VDD, timed=(2,))
    with pytest.raises(bench.BenchError, match="no transition into state 4 of 4"):
        bench.arcs_of("case", "xor2", states, wave, VDD, timed=(4,))


def results_of(function, cell, search_delay, fine_delay, chosen):
    """Run results of one cell as the bench collects them, with the fine timing of the chosen transitions."""
    inputs, _ = kit.FUNCTIONS[function]
    results = []
    for side in bench.SIDES:
        states = bench.every_transition(len(inputs))
        results.append((bench.Run(cell, side, "search", tuple(states)), searched(function, search_delay)))
        for run in bench.delay_runs(cell, side, chosen):
            found = []
            for index in run.transitions:
                before, after = run.states[index - 1], run.states[index]
                pin = inputs[[old != new for old, new in zip(before, after)].index(True)]
                found += [arc for arc in searched(function, fine_delay) if (arc.pin, arc.before) == (pin, before)]
            results.append((run, found))
        results += [(bench.Run(cell, side, "energy", ()), (1e-15, 1e-15)),
                    (bench.Run(cell, side, "leakage", ()), 1e-10)]
    return results


@pytest.mark.parametrize("order", [(400e-12, 380e-12), (380e-12, 400e-12)])
def test_worst_arc_comes_from_the_fine_timing(order):
    # the search puts B rising with A low first; the fine timing puts whichever is slower there
    search = {("B", (0, 0)): 401e-12, ("A", (0, 0)): 400e-12}
    fine = {("B", (0, 0)): order[0], ("A", (0, 0)): order[1]}
    arcs = searched("xor2", lambda pin, before, output: search.get((pin, before), 100e-12))
    chosen = bench.choose("case", ("A", "B"), arcs)
    results = results_of("xor2", "xor2_1", lambda pin, before, output: search.get((pin, before), 100e-12),
                         lambda pin, before, output: fine.get((pin, before), 100e-12), chosen)
    table = bench.figures(["xor2_1"], results)
    worst = bench.slowest(table["xor2_1"]["ours"].timed)
    assert worst.delay == max(order) and worst.pin == ("B" if order[0] > order[1] else "A")
    assert "xor2_1_delay_ratio = 1.0000" in bench.ratios(table)
    assert bench.figures(["xor2_1"], results[::-1]) == table


def test_fine_timing_that_misses_an_arc_fails():
    arcs = searched("xor2", lambda pin, before, output: 100e-12)
    chosen = bench.choose("case", ("A", "B"), arcs)
    results = results_of("xor2", "xor2_1", lambda *_: 100e-12, lambda *_: 100e-12, chosen)
    run, found = next((run, found) for run, found in results if run.kind == "delay")
    results[results.index((run, found))] = (run, found[1:])
    with pytest.raises(bench.BenchError, match="xor2_1 ours: 7 arcs timed finely, expected 8"):
        bench.figures(["xor2_1"], results)
    with pytest.raises(bench.BenchError, match="xor2_1 ours: 0 arcs timed finely, expected some"):
        bench.figures(["xor2_1"], [(run, found) for run, found in results if run.kind != "delay"])


def test_search_past_its_error_fails():
    error = bench.SEARCH_ERROR
    for difference, fails in ((error - 0.01e-12, False), (error + 0.01e-12, True), (-error - 0.01e-12, True)):
        arcs = searched("xor2", lambda *_: 100e-12)
        chosen = bench.choose("case", ("A", "B"), arcs)
        results = results_of("xor2", "xor2_1", lambda *_: 100e-12, lambda *_: 100e-12 + difference, chosen)
        table = bench.figures(["xor2_1"], results)
        if fails:
            with pytest.raises(bench.BenchError, match="between the search and the fine timing"):
                bench.check_search(table)
        else:
            bench.check_search(table)


# counted limits
def test_transitions_just_past_one_run():
    walk = bench.every_transition(3)
    assert [len(piece) - 2 for piece in bench.parts(walk, size=24, depth=1)] == [24]
    pieces = bench.parts(walk, size=23, depth=1)
    assert [len(piece) - 2 for piece in pieces] == [23, 1]
    # each piece is led in by the states that the walk passes before its first
    assert pieces[0][:2] == (walk[-2], walk[0]) and pieces[1][:2] == (walk[22], walk[23])
    assert sorted(pair for piece in pieces for pair in zip(piece[1:], piece[2:])) == bench.every_pair(3)
    assert bench.parts(walk, size=23, depth=3)[1][:4] == tuple(walk[20:24])
    lead_in = bench.HISTORY + 1
    assert [len(piece) - lead_in for piece in bench.parts(bench.every_transition(7))] == [bench.ARCS_PER_RUN] * 14


def kit_devices():
    return bench.read_devices((KIT / "spice" / "sg13g2_stdcell.spice").read_text())


def test_transistors_of_each_side():
    from treslice.cells import c43, xor2
    devices = kit_devices() | bench.read_devices(xor2.circuit().schematic() + c43.circuit().schematic())
    compositions = {function: bench.composition(function) for function in ("xor2", "c43")}
    assert bench.transistors("sg13g2_xor2_1", devices) == 10
    # the cell or composition, a buffer of four on each input, four inverters of two on each output
    assert bench.side_transistors("xor2_1", "ours", devices, compositions) == 10 + 2 * 4 + 4 * 2
    assert bench.side_transistors("xor2_1", "kit", devices, compositions) == 10 + 2 * 4 + 4 * 2
    assert bench.side_transistors("c43_1", "ours", devices, compositions) == 48 + 4 * 4 + 3 * 4 * 2
    assert bench.side_transistors("c43_1", "kit", devices, compositions) == 62 + 4 * 4 + 3 * 4 * 2


def test_transistors_through_subcircuits():
    text = (".subckt inner A Y VDD VSS\nXN Y A VSS VSS sg13_lv_nmos w=1u\nMP Y A VDD VDD sg13_lv_pmos w=1u\n"
            "C1 Y VSS 1f\n.ends\n.subckt outer A Y VDD VSS\nX1 A m VDD VSS inner\nX2 m Y\n+ VDD VSS inner\n.ends\n")
    assert bench.transistors("OUTER", bench.read_devices(text)) == 4


def test_transistors_of_a_missing_or_looping_subcircuit_fail():
    with pytest.raises(bench.BenchError, match="the netlists hold no nokit"):
        bench.transistors("nokit", kit_devices())
    looping = ".subckt one A\nX1 A two\n.ends\n.subckt two A\nX1 A one\n.ends\n"
    with pytest.raises(bench.BenchError, match="one holds itself through one two"):
        bench.transistors("one", bench.read_devices(looping))


def test_transitions_counted():
    # searched, each timed finely with its lead-in and first state at the most allowed, energy vectors
    fine = bench.HISTORY + 2
    assert bench.transitions_counted("xor2") == 8 + fine * 8 + bench.VECTORS
    assert bench.transitions_counted("c43") == 64 + fine * 64 + bench.VECTORS
    assert bench.transitions_counted("c53") == 160 + fine * bench.TIMED_PER_SIDE + bench.VECTORS
    assert bench.transitions_counted("c73") == 896 + fine * bench.TIMED_PER_SIDE + bench.VECTORS
    assert bench.transitions_counted("c73", every=True) == (1 + fine) * 896 + bench.VECTORS


@pytest.mark.parametrize("most, per_side, least", [(8, 64, 48), (24, 40, 40), (30, 170, 160), (24, 200, 144)])
def test_transitions_counted_takes_the_least_bound(monkeypatch, most, per_side, least):
    # the 5-3's search (160), its outputs and edges (6 times most) and the side's cap, each the least in turn
    monkeypatch.setattr(bench, "MOST", most)
    monkeypatch.setattr(bench, "TIMED_PER_SIDE", per_side)
    assert bench.transitions_counted("c53") == 160 + (bench.HISTORY + 2) * least + bench.VECTORS


def test_work_just_past_the_limit(monkeypatch):
    sides = {("fa_1", "ours"): 56, ("fa_1", "kit"): 62, ("c43_1", "ours"): 84, ("c43_1", "kit"): 102}
    counts = bench.work(["fa_1", "c43_1"], sides)
    assert counts == {"fa_1": bench.transitions_counted("fa") * 118, "c43_1": bench.transitions_counted("c43") * 186}
    total = sum(counts.values())
    monkeypatch.setattr(bench, "WORK_PER_CORNER", total)
    assert bench.check_work(counts) == total
    monkeypatch.setattr(bench, "WORK_PER_CORNER", total - 1)
    with pytest.raises(bench.BenchError, match=f"{total:,} transitions times transistors for fa_1 "
                                               f"{counts['fa_1']:,}, c43_1 {counts['c43_1']:,}, over the limit"):
        bench.check_work(counts)


def test_work_past_the_limit_fails_before_any_run(tmp_path, capsys, monkeypatch):
    from treslice.cells import xor2
    netlist = tmp_path / "cells.spice"
    netlist.write_text((KIT / "spice" / "sg13g2_stdcell.spice").read_text() + xor2.circuit().schematic())
    monkeypatch.setattr(bench, "WORK_PER_CORNER", 1)
    code = bench.main(["--corner", "typ_1p20V_25C", "--cells", "xor2_1", "--netlist", str(netlist),
                       "--out", str(tmp_path / "runs")], environment={})
    assert code == 1
    assert f"for xor2_1 {bench.transitions_counted('xor2') * 52:,}, over the limit of 1 for one corner" in \
        capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def library_sides(cells):
    """Transistors of each side, with c53_1 and c73_1 as their stand-ins, fa_2 as fa_1 and the kit's compositions
    from its own netlists."""
    from cases import counter_standins
    from treslice.cells import c43, fa, ha, xor2
    circuits = {"xor2_1": xor2.circuit(), "ha_1": ha.circuit(), "fa_1": fa.circuit(), "c43_1": c43.circuit(),
                "c53_1": counter_standins.c53()[0], "c73_1": counter_standins.c73()[0]}
    text = "".join(circuit.schematic().replace(f".subckt {circuit.name} ", f".subckt {cell} ")
                   for cell, circuit in circuits.items())
    devices = kit_devices() | bench.read_devices(text)
    devices["fa_2"] = devices["fa_1"]
    compositions = {function: bench.composition(function) for function in kit.FUNCTIONS}
    return {(cell, side): bench.side_transistors(cell, side, devices, compositions)
            for cell in cells for side in bench.SIDES}


def test_drawn_cells_within_the_work_limit():
    cells = ["xor2_1", "ha_1", "fa_1", "c43_1"]
    assert bench.check_work(bench.work(cells, library_sides(cells))) == 224_976


def test_drawn_cells_and_c53_within_the_work_limit():
    cells = ["xor2_1", "ha_1", "fa_1", "c43_1", "c53_1"]
    counts = bench.work(cells, library_sides(cells))
    assert counts["c53_1"] == (160 + 6 * 64 + 256) * (132 + 122)
    assert bench.check_work(counts) == 428_176


@pytest.mark.xfail(strict=True, raises=bench.BenchError,
                   reason="c73_1 takes the library's work to 1,052,672 against the 480,000 that the bench's share of "
                          "CI allows (Comparison with the kit, Work and slots)")
def test_whole_library_within_the_work_limit():
    cells = ["xor2_1", "ha_1", "fa_1", "fa_2", "c43_1", "c53_1", "c73_1"]
    sides = library_sides(cells)
    assert (sides["c53_1", "ours"], sides["c73_1", "ours"]) == (88 + 20 + 24, 130 + 28 + 24)
    bench.check_work(bench.work(cells, sides))


def test_a_counter_takes_one_search_run_a_side():
    runs = bench.plan_runs(["c43_1"])
    assert [(run.side, run.kind) for run in runs] == [(side, kind) for side in ("ours", "kit")
                                                      for kind in ("search", "energy", "leakage")]
    lead_in = bench.HISTORY + 1
    assert len(runs[0].states) == bench.ARCS_PER_RUN + lead_in and len(runs[2].states) == 16
    assert runs[0].transitions == tuple(range(lead_in, bench.ARCS_PER_RUN + lead_in))


def test_bench_lists_every_netlist_it_needs(tmp_path):
    assert bench.unlisted(bench.arithmetic_cells()) == []
    text = bench.CONFIG.read_text()
    short = tmp_path / "short.toml"
    short.write_text(text.replace('"c43_1",', "").replace('"sg13g2_nor3_1",', ""))
    assert bench.unlisted(["fa_1", "c43_1"], short) == ["c43_1", "sg13g2_nor3_1"]
    assert bench.unlisted(["fa_1"], short) == []


def test_bench_list_that_cannot_be_read_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read the benches"):
        bench.unlisted(["xor2_1"], tmp_path / "nokit.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[bench]\nname = ")
    with pytest.raises(bench.BenchError, match="cannot read the benches"):
        bench.unlisted(["xor2_1"], garbled)
    other = tmp_path / "other.toml"
    other.write_text('[[bench]]\nname = "nokit"\ncell = ["xor2_1"]\n')
    with pytest.raises(bench.BenchError, match="holds 0 versus_kit benches"):
        bench.unlisted(["xor2_1"], other)


def test_vectors_are_counted_and_fixed():
    first, second = bench.vectors(3), bench.vectors(3)
    assert first == second and len(first) == bench.VECTORS + 1
    assert first[0] == (0, 0, 0) and first != bench.vectors(3, seed=2)
    assert len(bench.vectors(3, total=bench.VECTORS + 1)) == bench.VECTORS + 2


def test_run_past_the_slots_waits(tmp_path):
    slots = bench.Slots(tmp_path)
    held = [slots.take() for _ in range(bench.JOBS)]
    assert None not in held
    assert slots.take() is None
    held[0].close()
    assert slots.take() is not None


def test_slots_are_the_cores_this_process_may_use(tmp_path):
    assert bench.JOBS == len(os.sched_getaffinity(0))
    assert len(bench.Slots(tmp_path).paths) == bench.JOBS


# runs that can't give a figure
def test_missing_netlist(tmp_path, capsys):
    code = bench.main(["--corner", "typ_1p20V_25C", "--cells", "xor2_1", "--netlist", str(tmp_path / "none.spice"),
                       "--out", str(tmp_path)], environment={})
    assert code == 1
    assert "missing netlist" in capsys.readouterr().err


def test_netlist_without_the_cell(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    code = bench.main(["--corner", "typ_1p20V_25C", "--cells", "xor2_1", "--netlist", str(netlist),
                       "--out", str(tmp_path)], environment={})
    assert code == 1
    assert "hold no sg13g2_inv_1, xor2_1, sg13g2_xor2_1" in capsys.readouterr().err


def test_ngspice_error(tmp_path):
    deck = "* broken\nVDD vdd 0 1.2\nX1 a vdd 0 no_such_cell\n.control\nop\n.endc\n.end\n"
    simulate = bench.Simulator(tmp_path, bench.Slots(tmp_path / "slots"))
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        simulate("broken", deck)


def test_truncated_wave():
    with pytest.raises(bench.BenchError, match="can't read"):
        bench.read_wave(CASES / "truncated_wave.txt", ["v(x)"])


def test_wave_with_other_columns():
    with pytest.raises(bench.BenchError, match="columns"):
        bench.read_wave(CASES / "truncated_wave.txt", ["v(s)"])


def test_unparsed_leakage_line():
    with pytest.raises(bench.BenchError, match="can't read 'leak_1 = nan'"):
        log = (CASES / "leakage_nan.txt").read_text()
        bench.leakage_of("case", list(itertools.product((0, 1), repeat=2)), log, VDD)


def test_missing_leakage_state():
    log = "leak_0 = -1e-10\nleak_1 = -1e-10\nleak_3 = -1e-10\n"
    with pytest.raises(bench.BenchError, match="3 of 4 leakage states"):
        bench.leakage_of("case", list(itertools.product((0, 1), repeat=2)), log, VDD)


def test_output_that_never_switches():
    states = bench.every_transition(2)
    wave = wave_of(states, [100e-12] * (len(states) - 1))
    wave["v(x)"] = [0.0] * len(wave["time"])
    with pytest.raises(bench.BenchError, match="X is at 0.000 V at the end of state 01, not 1"):
        bench.arcs_of("case", "xor2", states, wave, VDD)


def test_output_later_than_its_state():
    states = bench.every_transition(2)
    delays = [100e-12] * (len(states) - 1)
    delays[3] = bench.STEP
    with pytest.raises(bench.BenchError, match="not settled in 2 ns"):
        bench.arcs_of("case", "xor2", states, wave_of(states, delays), VDD)


def test_energy_counts_both_supplies_per_vector():
    states = bench.vectors(2, total=4)
    stop = len(states) * bench.STEP
    wave = wave_of(states, [100e-12] * (len(states) - 1))
    times = wave["time"]
    # 1 uA from each supply over the whole run, so 2 ns x 1 uA x 1.2 V per vector and supply
    wave |= {"i(vdd)": [-1e-6] * len(times), "i(vbuf)": [-1e-6] * len(times)}
    assert times[-1] == stop
    cell, buffers = bench.energy_of("case", "xor2", states, wave, VDD)
    assert cell == pytest.approx(bench.STEP * 1e-6 * VDD, rel=1e-9)
    assert buffers == pytest.approx(cell)


# the kit compositions
def kit_functions(names):
    text = (KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib").read_text()
    found = {}
    for name in names:
        body = re.search(rf"\n  cell \({name}\) \{{(.*?)(\n  cell \(|\Z)", text, re.S)[1]
        area = float(re.search(r"area : ([0-9.]+);", body)[1])
        outputs = dict(re.findall(r'pin \((\w+)\) \{\s*direction : "output";\s*function : "([^"]+)";', body))
        found[name] = (area, outputs)
    return found


def evaluate(function, levels):
    text = function.replace("!", "~").replace("*", "&").replace("+", "|")
    return eval(re.sub(r"[A-Za-z_]\w*", lambda word: str(levels[word[0]]), text)) & 1


@pytest.mark.parametrize("function", list(kit.FUNCTIONS))
def test_composition_reads_and_computes(function):
    path = kit.FOLDER / f"{function}.v"
    text = path.read_text()
    assert text.startswith("// generated by benches/kit_compositions.py with Yosys ")
    netlist = kit.read_netlist(text)
    inputs, outputs = kit.FUNCTIONS[function]
    assert netlist["inputs"] == list(inputs) and sorted(netlist["outputs"]) == sorted(outputs)
    kinds = Counter(cell for cell, _, _ in netlist["instances"])
    spice = bench.read_subcircuits((KIT / "spice" / "sg13g2_stdcell.spice").read_text())
    assert all(cell.startswith("sg13g2_") and cell in spice for cell in kinds)
    cells = kit_functions(kinds)
    assert kit.check(function, netlist, sum(cells[cell][0] * count for cell, count in kinds.items())) == []

    for state in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, state))
        pending = list(netlist["instances"])
        while pending:
            ready = [one for one in pending
                     if all(net in levels for pin, net in one[2].items() if pin not in cells[one[0]][1])]
            assert ready, f"{function}: a loop or an undriven net"
            for one in ready:
                cell, _, pins = one
                for pin, expression in cells[cell][1].items():
                    levels[pins[pin]] = evaluate(expression, {name: levels[pins[name]] for name in pins if name != pin})
                pending.remove(one)
        assert {output: levels[output] for output in outputs} == kit.truth(function, state)


def test_composition_netlist_in_spice():
    spice = bench.read_subcircuits((KIT / "spice" / "sg13g2_stdcell.spice").read_text())
    text = bench.composition_spice("fa", kit.read_netlist((kit.FOLDER / "fa.v").read_text()), spice)
    assert text.split("\n")[0] == ".subckt kit_fa A B CI CO S VDD VSS"
    assert "X_4_ CO B _1_ _0_ VDD VSS sg13g2_a21o_1" in text.split("\n")


@pytest.mark.parametrize("statement", ["assign X = 1'h0;", "sg13g2_inv_1 _1_ (.A(A[0]), .Y(X));", "always @* X = A;"])
def test_netlist_reader_refuses_other_forms(statement):
    with pytest.raises(kit.NetlistError):
        kit.read_netlist(f"module m(A, X);\n  input A;\n  output X;\n  {statement}\nendmodule\n")


def test_netlist_without_a_cell_that_the_bench_does_not_list(tmp_path, capsys, monkeypatch):
    # under signoff the netlist holds only what the bench lists, so the message names what it leaves out
    config = tmp_path / "short.toml"
    config.write_text('[[bench]]\nname = "versus_kit"\ncell = ["xor2_1", "sg13g2_buf_1", "sg13g2_inv_1"]\n')
    monkeypatch.setattr(bench, "CONFIG", config)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = {"SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_PROCESS": "tt", "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25", "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(tmp_path / "out")}
    assert bench.main(["--cells", "xor2_1"], environment=environment) == 1
    assert "short.toml does not list sg13g2_xor2_1 in its versus_kit bench" in capsys.readouterr().err
