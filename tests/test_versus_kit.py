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
    table = {"xor2_1": {"ours": ([arc(delay) for delay in ours], (1.0, 1.0), 1.0),
                        "kit": ([arc(400e-12), arc(380e-12)], (1.0, 1.0), 1.0)}}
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


# counted limits
def test_transitions_just_past_one_run():
    states = bench.every_transition(7)
    pieces = bench.parts(states[:bench.ARCS_PER_RUN + 1])
    assert len(pieces) == 1
    pieces = bench.parts(states[:bench.ARCS_PER_RUN + 2])
    assert [len(piece) - 1 for piece in pieces] == [bench.ARCS_PER_RUN, 1]
    assert pieces[1][0] == pieces[0][-1]
    assert sum(len(piece) - 1 for piece in bench.parts(states)) == len(states) - 1


def test_runs_just_past_the_limit(monkeypatch):
    cells = ["xor2_1", "ha_1", "fa_1"]
    monkeypatch.setattr(bench, "RUNS_PER_CORNER", 18)
    assert len(bench.plan_runs(cells)) == 18
    monkeypatch.setattr(bench, "RUNS_PER_CORNER", 17)
    with pytest.raises(bench.BenchError, match="18 ngspice runs .* over the limit of 17"):
        bench.plan_runs(cells)


def test_a_counter_takes_one_delay_run_a_side():
    runs = bench.plan_runs(["c43_1"])
    assert [(run.side, run.kind) for run in runs] == [(side, kind) for side in ("ours", "kit")
                                                      for kind in ("delay", "energy", "leakage")]
    assert len(runs[0].states) == bench.ARCS_PER_RUN + 1 and len(runs[2].states) == 16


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


def test_whole_library_within_the_run_limit():
    assert len(bench.plan_runs(["xor2_1", "ha_1", "fa_1", "fa_2", "c43_1", "c53_1", "c73_1"])) <= bench.RUNS_PER_CORNER


def test_vectors_are_counted_and_fixed():
    first, second = bench.vectors(3), bench.vectors(3)
    assert first == second and len(first) == bench.VECTORS + 1
    assert first[0] == (0, 0, 0) and first != bench.vectors(3, seed=2)
    assert len(bench.vectors(3, total=bench.VECTORS + 1)) == bench.VECTORS + 2


def test_third_ngspice_run_waits(tmp_path):
    slots = bench.Slots(tmp_path, count=bench.JOBS)
    held = [slots.take() for _ in range(bench.JOBS)]
    assert None not in held
    assert slots.take() is None
    held[0].close()
    assert slots.take() is not None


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
