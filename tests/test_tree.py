import itertools
import os
import random
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from treslice import tree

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


def test_stage_counts_reported():
    found = {(width, strategy): tree.plan(width, strategy).stages
             for width in (8, 16) for strategy in tree.STRATEGIES}
    # dadda's heights 16, 13, 9, 6, 4, 3, 2 and 8, 6, 4, 3, 2
    assert found[(16, "conventional")] == 6
    assert found[(8, "conventional")] == 4
    assert all(stages > 0 for stages in found.values())


# every product right
@pytest.mark.parametrize("strategy", list(tree.STRATEGIES))
@pytest.mark.parametrize("width", [2, 3, 5])
def test_small_plans_give_every_product(width, strategy):
    result = tree.plan(width, strategy)
    assert max(len(bits) for bits in result.final) <= 2
    for a, b in itertools.product(range(1 << width), repeat=2):
        assert tree.evaluate(result, a, b) == a * b


@pytest.mark.parametrize("strategy", list(tree.STRATEGIES))
def test_wide_plans_on_fixed_vectors(strategy):
    generator = random.Random(1)
    for width in (16, 32):
        result = tree.plan(width, strategy)
        top = (1 << width) - 1
        pairs = [(top, top), (0, 0), (top, 0)] + [(1 << k, top) for k in range(width)]
        pairs += [(generator.getrandbits(width), generator.getrandbits(width)) for _ in range(50)]
        for a, b in pairs:
            assert tree.evaluate(result, a, b) == a * b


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


# the block netlist
def simulate(tmp_path, netlist, width, pairs):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    models = []
    for name in ("c43", "c53", "c73"):
        path = tmp_path / f"{name}_model.v"
        if not (ROOT / "verilog" / f"{tree.counter(name).cell}.v").exists():
            path.write_text(tree.model(name))
            models.append(path)
    cells = [ROOT / "verilog" / f"{cell}.v" for cell in ("fa_1", "ha_1", "xor2_1")]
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


def test_mult8_every_product_in_icarus(tmp_path):
    netlist = (ROOT / "block" / "mult8" / "mult8.v").read_text()
    assert netlist == tree.verilog(tree.plan(8, "compressor"), "mult8")
    pairs = list(itertools.product(range(256), repeat=2))
    assert simulate(tmp_path, netlist, 8, pairs) == "checked 65536 errors 0"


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
