import dataclasses
import importlib.util
import itertools
import os
import random
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from treslice import build, gatesim, liberty, tree

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "tree_cases.toml").read_text())
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"


def full_adder(a, b, c):
    return a ^ b ^ c, (a & b) | (c & (a | b))


# the reference's cases
def test_four_ones_need_a_completing_half_adder():
    case = CASES["four_ones"]
    x1, x2, x3, x4 = case["inputs"]
    sum_one, carry_out = full_adder(x1, x2, x3)
    sum_two, carry = full_adder(sum_one, x4, case["carry_in"])
    assert {"carry_out": carry_out, "carry": carry, "sum": sum_two} == case["chained"]
    # weights 2, 2 and 1 add to four, but only a half adder on the two carries gives it in binary
    assert 2 * carry_out + 2 * carry + sum_two == 4
    assert tree.counter("ha").count([carry_out, carry]) == [0, 1]
    assert tree.counter("c43").count(case["inputs"]) == case["counter_43"]


@pytest.mark.parametrize("name", ["column10", "column16"])
def test_reference_columns(name):
    case = CASES[name]
    bits = tree.heights(case["width"])[case["column"] - 1]
    assert bits == case["bits"]
    chosen = tree.cover(bits, tree.STRATEGIES["compressor"])
    assert [item.name for item in chosen] == case["counters"]
    used = sum(item.inputs for item in chosen)
    assert bits - used == case.get("passed", 0)
    assert sum(item.outputs for item in chosen) + bits - used == case["bits_out"]


@pytest.mark.parametrize("name", list(tree.COUNTERS))
def test_counter_tables(name):
    item = tree.counter(name)
    for bits in itertools.product((0, 1), repeat=item.inputs):
        outputs = item.count(list(bits))
        assert sum(bit << weight for weight, bit in enumerate(outputs)) == sum(bits)
    if name == "c53":
        assert item.count([1] * 5) == [1, 0, 1]


SETS = [tuple(extra) + ("fa", "ha") for size in range(4) for extra in itertools.combinations(("c73", "c53", "c43"), size)]


def test_stage_counts_reported():
    found = {(width, strategy): tree.plan(width, strategy).stages
             for width in (8, 16) for strategy in tree.STRATEGIES}
    # dadda's heights 16, 13, 9, 6, 4, 3, 2 and 8, 6, 4, 3, 2
    assert found[(16, "conventional")] == 6
    assert found[(8, "conventional")] == 4
    assert found[(8, "compressor")] == 3
    assert found[(16, "compressor")] == 4
    assert found[(16, "compressor")] < CASES["stage_counts"]["reference_16_compressor"]


# the height-target rule
def next_heights(column_heights, covers):
    following = [0] * (len(column_heights) + 2)
    for weight, (bits, chosen) in enumerate(zip(column_heights, covers)):
        following[weight] += bits - sum(item.inputs for item in chosen)
        for item in chosen:
            for k in range(item.outputs):
                following[weight + k] += 1
    return following


@pytest.mark.parametrize("counters", SETS, ids=",".join)
def test_compressor_never_more_stages_than_conventional(counters):
    for width in range(tree.MIN_WIDTH, tree.MAX_WIDTH + 1):
        compressor = tree.plan(width, "compressor", counters)
        conventional = tree.plan(width, "conventional")
        assert compressor.stages <= conventional.stages, width
        assert max(len(bits) for bits in compressor.final) <= 2


def test_a_column_that_meets_the_target_alone_takes_the_carries_into_account():
    # column 1 holds 3 bits, at the target, but the half adder of column 0 sends it a fourth
    covers = tree.stage_cover([4, 3], 3, ("fa", "ha"), top=3)
    assert [[item.name for item in chosen] for chosen in covers] == [["ha"], ["ha"]]
    assert max(next_heights([4, 3], covers)) <= 3
    assert next_heights([4, 3], [covers[0], []])[1] == 4


def test_a_column_that_cannot_meet_the_target_misses():
    # three full adders and a half adder clear column 0 to two bits and send four carries to an empty column
    assert tree.stage_cover([9, 0], 2, ("fa", "ha"), top=3) is None
    covers = tree.stage_cover([9, 0], 4, ("fa", "ha"), top=3)
    assert max(next_heights([9, 0], covers)) <= 4


def test_outputs_never_reach_above_the_top_column():
    # a 5-3 clears four of six bits with one counter, but from column 3 its X3 would land above weight 4
    assert [item.name for item in tree.stage_cover([0, 0, 0, 6], 2, ("c53", "fa", "ha"), top=5)[3]] == ["c53"]
    assert [item.name for item in tree.stage_cover([0, 0, 0, 6], 2, ("c53", "fa", "ha"), top=4)[3]] == ["fa", "fa"]


def test_stage_falls_back_on_dadda_where_the_greedy_covers_miss():
    # design review B3: with c43, fa and ha the second stage of 9 x 9 misses Dadda's next height
    result = tree.plan(9, "compressor", ("c43", "fa", "ha"))
    assert result.rules[1] == "dadda"
    assert result.stages == tree.plan(9, "conventional").stages == 4
    assert all(rule == "dadda" for rule in tree.plan(9, "conventional").rules)


def test_a_cover_that_takes_more_bits_than_its_column_holds_fails(monkeypatch):
    fa = tree.COUNTERS["fa"]
    dadda = tree.dadda_stage

    def first_stage(cover):
        return lambda sizes, target: cover if sizes == [1, 2, 3, 2, 1] else dadda(sizes, target)

    # 3 x 3 columns hold 1, 2, 3, 2 and 1 bits: a full adder fits column 2 and not column 1
    monkeypatch.setattr(tree, "dadda_stage", first_stage([[], [], [fa], [], []]))
    assert tree.products(tree.plan(3, "conventional"), [(7, 7), (5, 6)]) == [49, 30]
    monkeypatch.setattr(tree, "dadda_stage", first_stage([[], [fa], [], [], []]))
    with pytest.raises(tree.PlanError, match="column 1 holds 2 bits, fewer than its counters take"):
        tree.plan(3, "conventional")


def test_fewer_bits_up_before_less_area():
    # ten bits, eight too many: a 7-3 and a full adder send three bits up, two 5-3 counters four and cost less
    assert [item.name for item in tree.stage_cover([10], 2, ("c73", "c53", "fa", "ha"), top=5)[0]] == ["c73", "fa"]


def test_rule_of_every_stage():
    assert tree.plan(8, "compressor").rules == ["target 4", "target 3", "target 2"]
    assert tree.plan(16, "compressor").rules == ["target 8", "target 4", "target 3", "target 2"]
    assert tree.plan(16, "compressor", ("fa", "ha")).rules == [f"target {goal}" for goal in (11, 8, 6, 4, 3, 2)]
    assert tree.plan(8, "conventional").rules == ["dadda"] * 4


def test_fewer_bits_up_before_fewer_counters():
    # four bits, two too many: a full adder sends one bit up, a 4-3 two
    assert [item.name for item in tree.stage_cover([4], 2, ("c43", "fa", "ha"), top=3)[0]] == ["fa"]
    # six bits, four too many: a 5-3 and two full adders both send two bits up, the 5-3 is one counter
    assert [item.name for item in tree.stage_cover([6], 2, ("c53", "fa", "ha"), top=3)[0]] == ["c53"]


def test_area_breaks_ties_in_both_orders(monkeypatch):
    # a 4-3 and a 5-3 both clear three bits of five with two bits up and one counter
    for names in (("c43", "c53"), ("c53", "c43")):
        assert [item.name for item in tree.stage_cover([5], 2, names, top=3)[0]] == ["c43"]
    swapped = dict(tree.COUNTERS)
    swapped["c43"] = dataclasses.replace(swapped["c43"], area=swapped["c53"].area + 1)
    monkeypatch.setattr(tree, "COUNTERS", swapped)
    tree._ranked.cache_clear()
    try:
        for names in (("c43", "c53"), ("c53", "c43")):
            assert [item.name for item in tree.stage_cover([5], 2, names, top=3)[0]] == ["c53"]
    finally:
        tree._ranked.cache_clear()


def test_equal_area_goes_to_the_fixed_order():
    # c53 + ha and c43 + fa clear five bits of seven, send three up and cost 145.152 um2 each
    assert tree.COUNTERS["c53"].area + tree.COUNTERS["ha"].area == tree.COUNTERS["c43"].area + tree.COUNTERS["fa"].area
    for names in (("c53", "c43", "fa", "ha"), ("ha", "fa", "c43", "c53"), ("fa", "c43", "ha", "c53")):
        assert [item.name for item in tree.stage_cover([7], 2, names, top=4)[0]] in (["c53", "ha"], ["ha", "c53"])


def test_tie_areas_are_the_kit_compositions():
    # design review B4: never the LEF of a drawn cell
    spec = importlib.util.spec_from_file_location("kit_compositions", ROOT / "benches" / "kit_compositions.py")
    compositions = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(compositions)
    for name, item in tree.COUNTERS.items():
        assert item.area == round(compositions.EXPECTED[name][1] * 1000)


def test_the_order_of_a_counter_set_never_changes_the_plan():
    first = tree.verilog(tree.plan(8, "compressor", ("c73", "c53", "c43", "fa", "ha")))
    assert tree.verilog(tree.plan(8, "compressor", ("ha", "fa", "c43", "c53", "c73"))) == first
    assert tree.verilog(tree.plan(8, "compressor", "ha,c53,fa,c43,c73")) == first


# counter sets
@pytest.mark.parametrize("names, message", [
    ((), "the counter set is empty"), ("", "the counter set is empty"),
    (("c63", "fa", "ha"), "no counter 'c63'"), ("c53,fa,nokit,ha", "no counter 'nokit'"),
    (("c53", "fa"), "no two-input counter \\(ha\\)"), (("c53", "c43", "ha"), "no three-input counter \\(fa\\)"),
    (("c73", "c53"), "no two-input counter"),
])
def test_bad_counter_set(names, message):
    with pytest.raises(tree.PlanError, match=message):
        tree.plan(8, "compressor", names)


def test_conventional_takes_only_fa_and_ha():
    assert tree.plan(6, "conventional", ("ha", "fa")).counters == ("fa", "ha")
    with pytest.raises(tree.PlanError, match="conventional strategy uses fa, ha only, not c53"):
        tree.plan(6, "conventional", ("c53", "fa", "ha"))


def test_counter_set_in_the_netlist_and_on_the_command_line(tmp_path, capsys):
    out = tmp_path / "mult6.v"
    assert tree.main(["--width", "6", "--counters", "c53,fa,ha", "--out", str(out)]) == 0
    first = out.read_text().splitlines()[0]
    assert "compressor plan, counters c53,fa,ha," in first
    assert "c73_1" not in out.read_text() and "c43_1" not in out.read_text()
    assert tree.main(["--width", "6", "--counters", "c53,fa"]) == 1
    assert "no two-input counter (ha)" in capsys.readouterr().err


def test_operand_buffers_and_spare_group(tmp_path):
    netlist = tree.verilog(tree.plan(4, "conventional"), "mult4", "sg13g2_buf_4", ["xor2_1", "fa_1"])
    assert netlist.splitlines()[0].endswith(", buffer sg13g2_buf_4, spares xor2_1,fa_1); do not edit")
    assert netlist.count("sg13g2_buf_4 u_buf_") == 8
    assert "sg13g2_and2_1 u_pp_2_3 (.A(a_buf_2), .B(b_buf_3), .X(pp_2_3));" in netlist
    assert "sg13g2_tielo u_spare_fa_1_tie (.L_LO(spare_fa_1_low));" in netlist
    assert ("fa_1 u_spare_fa_1 (.A(spare_fa_1_low), .B(spare_fa_1_low), .CI(spare_fa_1_low), "
            ".S(spare_fa_1_S), .CO(spare_fa_1_CO));") in netlist
    assert "xor2_1 u_spare_xor2_1 (.A(spare_xor2_1_low), .B(spare_xor2_1_low), .X(spare_xor2_1_X));" in netlist
    (tmp_path / "mult4.v").write_text(netlist)
    result = gatesim.run(tmp_path / "mult4.v", "mult4", 4, work=tmp_path / "work")
    assert (result.checked, result.wrong, result.passed) == (256, 0, True)


@pytest.mark.parametrize("buffer, spares, message", [
    ("sg13g2_inv_1", [], "operand buffer sg13g2_inv_1 is not one of"),
    ("buf_4", [], "operand buffer buf_4 is not one of"),
    (None, ["nokit_fa_1"], "spare cell nokit_fa_1 is not one of"),
    (None, ["fa_1", "ha_1", "fa_1"], "name a cell twice"),
])
def test_bad_buffer_and_spares(buffer, spares, message):
    with pytest.raises(tree.PlanError, match=message):
        tree.verilog(tree.plan(4, "conventional"), "mult4", buffer, spares)


def test_buffer_and_spares_on_the_command_line(tmp_path, capsys):
    out = tmp_path / "mult4.v"
    assert tree.main(["--width", "4", "--counters", "fa,ha", "--buffer", "sg13g2_buf_4", "--spares", "xor2_1, ha_1",
                      "--out", str(out)]) == 0
    assert out.read_text() == tree.verilog(tree.plan(4, "compressor", ("fa", "ha")), None, "sg13g2_buf_4",
                                           ["xor2_1", "ha_1"])
    assert tree.main(["--width", "4", "--spares", "xor2_1,c99_1", "--out", str(out)]) == 1
    assert "spare cell c99_1 is not one of" in capsys.readouterr().err


# every product right
@pytest.mark.parametrize("counters", SETS, ids=",".join)
def test_small_plans_give_every_product(counters):
    for width in (2, 3, 4, 5):
        pairs = list(itertools.product(range(1 << width), repeat=2))
        for result in (tree.plan(width, "compressor", counters), tree.plan(width, "conventional")):
            assert max(len(bits) for bits in result.final) <= 2
            assert tree.products(result, pairs) == [a * b for a, b in pairs]


@pytest.mark.parametrize("counters", SETS, ids=",".join)
def test_wide_plans_on_fixed_vectors(counters):
    generator = random.Random(1)
    for width in (16, 32):
        top = (1 << width) - 1
        pairs = [(top, top), (0, 0), (top, 0)] + [(1 << k, top) for k in range(width)]
        pairs += [(generator.getrandbits(width), generator.getrandbits(width)) for _ in range(50)]
        for result in (tree.plan(width, "compressor", counters), tree.plan(width, "conventional")):
            assert tree.products(result, pairs) == [a * b for a, b in pairs]


def test_one_product_alone_and_among_many():
    result = tree.plan(5, "compressor")
    assert tree.evaluate(result, 31, 29) == 899
    assert tree.products(result, [(3, 7), (31, 29), (0, 31)]) == [21, 899, 0]


def test_same_plan_every_run():
    first = tree.verilog(tree.plan(8, "compressor"))
    assert tree.verilog(tree.plan(8, "compressor")) == first


# bad input
@pytest.mark.parametrize("width, message", [(1, "outside 2 to 32"), (33, "outside 2 to 32"), (-4, "outside"),
                                            (8.0, "not a whole number"), ("8", "not a whole number"),
                                            (True, "not a whole number")])
def test_bad_width(width, message):
    with pytest.raises(tree.PlanError, match=message):
        tree.plan(width)


def test_width_limits_hold():
    assert tree.plan(2).width == 2
    assert tree.plan(32, "conventional").width == 32


def test_unknown_counter_and_strategy():
    with pytest.raises(tree.PlanError, match="no counter 'c63'"):
        tree.counter("c63")
    with pytest.raises(tree.PlanError, match="no strategy 'wallace'"):
        tree.plan(8, "wallace")


def test_tie_between_covers_in_both_orders():
    # four bits: a 4-3 or a full adder and a passed bit both leave three; the full adder's outputs weigh less
    one = tree.cover(4, ("c43", "fa"))
    other = tree.cover(4, ("fa", "c43"))
    assert [item.name for item in one] == [item.name for item in other] == ["fa"]
    # six bits: a 5-3 and a passed bit, or two full adders, both leave four; one counter is fewer
    assert [item.name for item in tree.cover(6, ("c53", "fa"))] == ["c53"]
    assert [item.name for item in tree.cover(6, ("fa", "c53"))] == ["c53"]


# critical-path estimate
ARCS = {
    # pin pair: rise and fall delay in ns at slew 0.0966 ns and load 0.0234 pF
    "ha_1": {("A", "S"): (0.210, 0.190), ("B", "S"): (0.200, 0.230),
             ("A", "CO"): (0.120, 0.140), ("B", "CO"): (0.130, 0.110)},
    "fa_1": {("A", "S"): (0.300, 0.280), ("B", "S"): (0.290, 0.310), ("CI", "S"): (0.260, 0.250),
             ("A", "CO"): (0.180, 0.170), ("B", "CO"): (0.160, 0.190), ("CI", "CO"): (0.150, 0.140)},
}


def table(kind, middle):
    # the middle entry is the bench point; the others differ, so a wrong index reads another number
    rows = [", ".join(f"{middle * (1 + 0.5 * i + 0.25 * j) if (i, j) != (1, 1) else middle:.4f}"
                      for j in range(3)) for i in range(3)]
    return f"        {kind} (delay_3x3) {{ values (\"{rows[0]}\", \"{rows[1]}\", \"{rows[2]}\"); }}\n"


def library(arcs=ARCS):
    text = ["library (cases) {", "  lu_table_template (delay_3x3) {", "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;", '    index_1 ("0.0186, 0.0966, 0.3294");',
            '    index_2 ("0.001, 0.0234, 0.0648");', "  }"]
    for cell, pairs in arcs.items():
        text.append(f"  cell ({cell}) {{")
        for output in sorted({pin for _, pin in pairs}):
            text.append(f"    pin ({output}) {{")
            for (related, pin), (rise, fall) in pairs.items():
                if pin == output:
                    text.append(f'      timing () {{ related_pin : "{related}";')
                    text.append(table("cell_rise", rise) + table("cell_fall", fall) + "      }")
            text.append("    }")
        text.append("  }")
    return "\n".join(text + ["}", ""])


def test_critical_path_by_hand(tmp_path):
    path = tmp_path / "cases.lib"
    path.write_text(library())
    result = tree.plan(3, "conventional")
    estimate = tree.critical_path(result, path)
    # stage 1: a half adder on pp_0_2 and pp_1_1 in column 2 (S from B 0.230) and one on pp_1_2 and pp_2_1
    # in column 3. Ripple: ha in column 1, fa in columns 2 to 4. The slowest way is B to S of the first half
    # adder 0.230, A to CO in column 2 0.180, CI to CO in column 3 0.150, CI to S in column 4 0.260
    assert estimate.delay == pytest.approx(0.230 + 0.180 + 0.150 + 0.260, abs=1e-9)
    assert estimate.output == "p[4]"
    assert [(cell, pin, output) for _, cell, pin, output, _ in estimate.path] == [
        ("ha_1", "B", "S"), ("fa_1", "A", "CO"), ("fa_1", "CI", "CO"), ("fa_1", "CI", "S")]
    assert "820.0 ps to p[4] through 4 cells" in str(estimate)


def test_critical_path_can_end_on_a_wired_product_bit(tmp_path):
    path = tmp_path / "cases.lib"
    slow_carry = {("A", "S"): (0.100, 0.090), ("B", "S"): (0.080, 0.100),
                  ("A", "CO"): (0.400, 0.350), ("B", "CO"): (0.300, 0.400)}
    path.write_text(library({"ha_1": slow_carry}))
    # 2 x 2: half adders in columns 1 and 2, and p[3] is the second carry: 0.400 + 0.400
    estimate = tree.critical_path(tree.plan(2, "conventional"), path)
    assert (estimate.output, estimate.delay) == ("p[3]", pytest.approx(0.800, abs=1e-9))


def test_critical_path_takes_the_slower_edge_in_both_orders(tmp_path):
    path = tmp_path / "cases.lib"
    swapped = {cell: {pair: (fall, rise) for pair, (rise, fall) in pairs.items()} for cell, pairs in ARCS.items()}
    for arcs in (ARCS, swapped):
        path.write_text(library(arcs))
        assert tree.critical_path(tree.plan(3, "conventional"), path).delay == pytest.approx(0.820, abs=1e-9)


def test_critical_path_open_without_a_counter(tmp_path):
    path = tmp_path / "cases.lib"
    path.write_text(library())
    estimate = tree.critical_path(tree.plan(8, "compressor", ("c53", "fa", "ha")), path)
    assert estimate.delay is None
    # the 8 x 8 ripple adder ends on an xor2_1, which the case library lacks too
    assert estimate.reason == "c53_1, xor2_1 are not in cases.lib"
    assert str(estimate) == "open: c53_1, xor2_1 are not in cases.lib"
    path.write_text(library({"fa_1": ARCS["fa_1"]}))
    assert tree.critical_path(tree.plan(3, "conventional"), path).reason == "ha_1 is not in cases.lib"


def test_critical_path_missing_arc_garbled_table_and_missing_file(tmp_path):
    path = tmp_path / "cases.lib"
    arcs = {"ha_1": dict(ARCS["ha_1"]), "fa_1": ARCS["fa_1"]}
    del arcs["ha_1"][("B", "CO")]
    path.write_text(library(arcs))
    with pytest.raises(liberty.LibertyError, match="ha_1 has no arc from B to CO"):
        tree.critical_path(tree.plan(3, "conventional"), path)
    text = library()
    path.write_text(text.replace("0.2100", "0.2l00", 1))
    with pytest.raises(liberty.LibertyError, match="cannot read the numbers"):
        tree.critical_path(tree.plan(3, "conventional"), path)
    path.write_text(text.replace('values ("', 'values ("0.5, ', 1))
    with pytest.raises(liberty.LibertyError, match="rows of"):
        tree.critical_path(tree.plan(3, "conventional"), path)
    with pytest.raises(liberty.LibertyError, match="nokit.lib"):
        tree.critical_path(tree.plan(3, "conventional"), tmp_path / "nokit.lib")
    path.write_bytes(b"\xff\xfelibrary")
    with pytest.raises(liberty.LibertyError, match="not a text file"):
        tree.critical_path(tree.plan(3, "conventional"), path)


def test_command_line_names_a_bad_liberty_or_output(tmp_path, capsys):
    assert tree.main(["--width", "4", "--liberty", str(tmp_path / "nokit.lib")]) == 1
    assert "nokit.lib: No such file or directory" in capsys.readouterr().err
    assert tree.main(["--width", "4", "--out", str(tmp_path)]) == 1
    assert f"cannot write {tmp_path}" in capsys.readouterr().err


def test_point_is_that_of_the_verilog_delays():
    from treslice import build, char
    assert tree.POINT == (char.SLEWS[build.DELAY_POINT[0]], char.LOADS[build.DELAY_POINT[1]])
    library = liberty.read(tree.TYPICAL)
    for cell in ("xor2_1", "ha_1", "fa_1"):
        assert liberty.delays_at(library, cell, *tree.POINT) == liberty.delays(library, cell, build.DELAY_POINT)


def test_committed_liberty_estimates_the_conventional_plan():
    estimate = tree.critical_path(tree.plan(8, "conventional"))
    assert estimate.delay is not None and estimate.output == "p[14]"
    assert estimate.delay == pytest.approx(sum(step[4] for step in estimate.path))
    assert tree.critical_path(tree.plan(8, "compressor")).reason.startswith("c73_1 is not in")
    assert tree.critical_path(tree.plan(8, "compressor", ("c53", "c43", "fa", "ha"))).delay is not None


# counter area from the LEF
def test_placement_area(tmp_path):
    result = tree.plan(5, "compressor", ("c43", "fa", "ha"))
    assert result.counts == {"c43": 1, "fa": 7, "ha": 2}
    (tmp_path / "fa_1.lef").write_text("MACRO fa_1\n  CLASS CORE ;\n  SIZE 11.52 BY 3.78 ;\nEND fa_1\n")
    (tmp_path / "ha_1.lef").write_text("MACRO ha_1\n  SIZE 5.76 BY 3.78 ;\nEND ha_1\n")
    area, missing = tree.placement_area(result, tmp_path)
    assert area == pytest.approx(7 * 43.5456 + 2 * 21.7728)
    assert missing == ["c43_1"]
    (tmp_path / "ha_1.lef").write_text("MACRO ha_1\n  SIZE 5.76 3.78 ;\nEND ha_1\n")
    with pytest.raises(tree.PlanError, match="gives no SIZE for ha_1"):
        tree.placement_area(result, tmp_path)


# the block netlist
def models(tmp_path):
    """Folders of functional models of the counters that are not drawn yet, none once every one is."""
    folder = tmp_path / "models"
    folder.mkdir(exist_ok=True)
    for name in ("c43", "c53", "c73"):
        if not (ROOT / "verilog" / f"{tree.counter(name).cell}.v").exists():
            (folder / f"{name}_model.v").write_text(tree.model(name))
    return [folder] if any(folder.iterdir()) else []


# pairs picked by the test, for widths past the gate-level bench's every-pair run
def simulate(tmp_path, netlist, width, pairs):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    models = []
    for name in ("c43", "c53", "c73"):
        path = tmp_path / f"{name}_model.v"
        if not (ROOT / "verilog" / f"{tree.counter(name).cell}.v").exists():
            path.write_text(tree.model(name))
            models.append(path)
    cells = [ROOT / "verilog" / f"{cell}.v" for cell in build.LOGIC_CELLS]
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("".join(f"{a:x} {b:x} {a * b:x}\n" for a, b in pairs))
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH.format(width=width, top=2 * width - 1, count=len(pairs), vectors=vectors))
    design = tmp_path / "design.v"
    design.write_text(netlist)
    binary = tmp_path / "sim"
    compiled = subprocess.run(["iverilog", "-o", str(binary), str(bench), str(design), *map(str, models),
                               *map(str, cells), str(KIT_VERILOG / "sg13g2_stdcell.v"),
                               str(KIT_VERILOG / "sg13g2_udp.v")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr[-2000:]
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    found = [line for line in run.stdout.splitlines() if line.startswith("checked ")]
    assert len(found) == 1, run.stdout[-2000:]
    return found[0]


BENCH = """`timescale 1ns/1ps
module bench;
  reg [{top}:0] stimulus [0:{count} * 3 - 1];
  reg [{top}:0] a, b, want;
  wire [{top}:0] p;
  integer index, errors;
  mult{width} dut (.a(a[{width} - 1:0]), .b(b[{width} - 1:0]), .p(p));
  initial begin
    $readmemh("{vectors}", stimulus);
    errors = 0;
    for (index = 0; index < {count}; index = index + 1) begin
      a = stimulus[3 * index]; b = stimulus[3 * index + 1]; want = stimulus[3 * index + 2];
      #5;
      if (p !== want) errors = errors + 1;
    end
    $display("checked %0d errors %0d", {count}, errors);
    $finish;
  end
endmodule
"""


def block_options(first_line):
    match = re.fullmatch(r"// generated by treslice.tree \(compressor plan, counters ([\w,]+), \d+ stages, "
                         r"buffer (\w+), spares ([\w,]+)\); do not edit", first_line)
    assert match, first_line
    return match[1].split(","), match[2], match[3].split(",")


def test_mult8_every_product_in_icarus(tmp_path):
    netlist = (ROOT / "block" / "mult8" / "mult8.v").read_text()
    counters, buffer, spares = block_options(netlist.splitlines()[0])
    assert netlist == tree.verilog(tree.plan(8, "compressor", counters), "mult8", buffer, spares)
    result = gatesim.run(ROOT / "block" / "mult8" / "mult8.v", "mult8", 8, models(tmp_path), tmp_path / "work")
    assert (result.checked, result.wrong, result.passed) == (65536, 0, True)


def test_mult16_fixed_vectors_in_icarus(tmp_path):
    generator = random.Random(1)
    top = (1 << 16) - 1
    pairs = [(top, top), (0, 0), (top, 0), (0, top)] + [(1 << k, top) for k in range(16)]
    pairs += [(top, 1 << k) for k in range(16)]
    pairs += [(generator.getrandbits(16), generator.getrandbits(16)) for _ in range(2000)]
    netlist = tree.verilog(tree.plan(16, "compressor"), "mult16")
    assert simulate(tmp_path, netlist, 16, pairs) == f"checked {len(pairs)} errors 0"


def test_icarus_bench_catches_a_wrong_product(tmp_path):
    netlist = tree.verilog(tree.plan(8, "compressor"), "mult8")
    broken = netlist.replace("assign p[0] = pp_0_0;", "assign p[0] = 1'b0;")
    assert broken != netlist
    pairs = [(1, 1), (3, 5), (2, 2)]
    assert simulate(tmp_path, broken, 8, pairs) == "checked 3 errors 2"
