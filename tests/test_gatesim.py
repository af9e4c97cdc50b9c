import os
import shutil
from pathlib import Path

import pytest

from treslice import gatesim, tree

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gatesim"


def planner(width, name=None):
    return tree.verilog(tree.plan(width, "conventional"), name or f"mult{width}")


def write(tmp_path, text, name="netlist.v"):
    path = tmp_path / name
    path.write_text(text)
    return path


def replaced(text, before, after):
    assert before in text
    return text.replace(before, after)


def slow_models(tmp_path, delay):
    folder = tmp_path / "slow"
    folder.mkdir()
    (folder / "slow_buf.v").write_text(
        f"`timescale 1ns/1ps\nmodule slow_buf (X, A);\n  output X;\n  input A;\n  assign #{delay} X = A;\nendmodule\n")
    return folder


def slowed(text, bit):
    # p[0] and p[3] of the 2 x 2 planner netlist are wired, and one of them goes through the slow buffer
    source = {0: "pp_0_0", 3: "carry_2"}[bit]
    return replaced(text, f"  assign p[{bit}] = {source};", f"  slow_buf u_late (.A({source}), .X(p[{bit}]));")


# right netlists
def test_planner_8x8_every_product(tmp_path, capsys):
    path = write(tmp_path, planner(8, "mult8"))
    assert gatesim.main([str(path), "--work", str(tmp_path / "work")]) == 0
    line, = capsys.readouterr().out.splitlines()
    assert line.startswith("gatesim: mult8: 65536 products, 0 wrong, p settled ")
    settle = float(line.split("settled ")[1].split()[0])
    # the Verilog delays are in force: the ripple adder alone is many cells deep
    assert 1 < settle < gatesim.STEP / 2
    assert (tmp_path / "work" / "bench.v").exists() and (tmp_path / "work" / "bench.vvp").exists()


@pytest.mark.parametrize("name, top, width", [
    ("mult2_orfs_style.v", "mult2", 2), ("mult4_openroad.v", "mult4", 4), ("mult4_openroad_final.v", "mult4", 4)])
def test_netlists_in_openroad_form(name, top, width):
    result = gatesim.run(CASES / name, top, width)
    assert (result.checked, result.wrong, result.passed) == (1 << 2 * width, 0, True)


def test_openroad_netlist_holds_what_the_flow_adds():
    text = (CASES / "mult4_openroad.v").read_text()
    for part in (" tap ", " fill_1 ", " sg13g2_decap_4 ", "sg13g2_tielo TIEOFF_zero_ (.L_LO(zero_));",
                 "sg13g2_buf_1 input1 (.A(a[0]),", "\\pp[0][0] "):
        assert part in text
    assert " tap " not in (CASES / "mult4_openroad_final.v").read_text()


def test_width_one_at_the_limit(tmp_path):
    path = write(tmp_path, "module mult1 (a, b, p);\n  input [0:0] a;\n  input [0:0] b;\n  output [1:0] p;\n"
                           "  sg13g2_and2_1 u_pp (.A(a[0]), .B(b[0]), .X(p[0]));\n  assign p[1] = 1'b0;\nendmodule\n")
    result = gatesim.run(path, "mult1", 1)
    assert (result.checked, result.wrong) == (4, 0)


# wrong products
def test_partial_product_tied_low(tmp_path, capsys):
    text = replaced(planner(4), "  sg13g2_and2_1 u_pp_1_2 (.A(a[1]), .B(b[2]), .X(pp_1_2));\n",
                    "  assign pp_1_2 = 1'b0;\n")
    path = write(tmp_path, text)
    assert gatesim.main([str(path), "--top", "mult4", "--width", "4"]) == 1
    lines = capsys.readouterr().out.splitlines()
    # a[1] and b[2] both high in 8 x 8 of the 256 pairs, each product short by 8
    assert lines[0].startswith("gatesim: mult4: 256 products, 64 wrong, ")
    assert lines[1] == "gatesim: mult4: wrong product a 2 b 4 expected 8 got 0"
    assert lines[2] == "gatesim: mult4: wrong product a 2 b 5 expected 10 got 2"
    assert len(lines) == 1 + gatesim.SHOWN


@pytest.mark.parametrize("before, after, got", [
    ("  assign p[7] = carry_6;\n", "", "z"),
    ("  assign p[7] = carry_6;\n", "  assign p[7] = 1'bx;\n", "x"),
])
def test_product_bit_undriven_or_unknown(tmp_path, before, after, got):
    result = gatesim.run(write(tmp_path, replaced(planner(4), before, after)), "mult4", 4)
    # p[7] is 0 in every 4 x 4 product, so a z or x there is wrong in all of them
    assert (result.checked, result.wrong, result.passed) == (256, 256, False)
    assert result.shown[0].got == got + "0000000"
    assert str(result.shown[0]) == f"a 0 b 0 expected 0 got {got}0000000 (binary, x or z)"


def test_latest_change_first_or_last_in_the_run(tmp_path):
    # p[3] of a 2 x 2 product is high only for 3 x 3, the last pair, behind two half-adder carries;
    # p[0] changes from the second pair on, behind an and2 of no delay
    for bit, low, high in ((3, 12.2, 12.5), (0, 12, 12)):
        folder = tmp_path / f"bit{bit}"
        folder.mkdir()
        result = gatesim.run(write(folder, slowed(planner(2), bit)), "mult2", 2, [slow_models(folder, 12)])
        assert (result.wrong, result.passed) == (0, False)
        assert low <= result.settle <= high
        assert result.lines()[-1].endswith(f"p changed {result.settle:.3f} ns after its operands, later than half the step")


def test_settle_at_and_just_past_half_the_step(tmp_path):
    half = gatesim.STEP / 2
    for delay, passed in ((half, True), (half + 0.001, False)):
        folder = tmp_path / f"delay{delay}"
        folder.mkdir()
        result = gatesim.run(write(folder, slowed(planner(2), 0)), "mult2", 2, [slow_models(folder, delay)])
        assert (result.wrong, result.settle, result.passed) == (0, delay, passed)


def test_path_longer_than_the_step(tmp_path):
    path = write(tmp_path, slowed(planner(2), 0))
    result = gatesim.run(path, "mult2", 2, [slow_models(tmp_path, gatesim.STEP + 5)])
    assert result.wrong > 0 and not result.passed


def test_short_count_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(gatesim, "BENCH", replaced(gatesim.BENCH, "for (j = 0;", "for (j = 1;"))
    result = gatesim.run(write(tmp_path, planner(2)), "mult2", 2)
    assert (result.checked, result.wrong, result.passed) == (12, 0, False)
    assert result.lines()[-1] == "gatesim: mult2: 12 products checked, 16 expected"


def test_missing_or_garbled_summary_fails(tmp_path, monkeypatch):
    path = write(tmp_path, planner(2))
    bench = gatesim.BENCH
    monkeypatch.setattr(gatesim, "BENCH", replaced(bench, '$display("gatesim checked', '$display("gatesim done'))
    with pytest.raises(gatesim.GatesimError, match="printed 0 summary lines, not one"):
        gatesim.run(path, "mult2", 2)
    monkeypatch.setattr(gatesim, "BENCH", replaced(bench, "settle %0.3f", "settle %0.3f later"))
    with pytest.raises(gatesim.GatesimError, match="cannot read the bench's summary line"):
        gatesim.run(path, "mult2", 2)


# netlists that cannot run
@pytest.mark.parametrize("before, after, messages", [
    ("  ha_1 u_add_1 (.A(pp_0_1), .B(pp_1_0),", "  ha_1 u_add_1 (.A(pp_0_1) .B(pp_1_0),",
     ["iverilog failed", "netlist.v:", "syntax error"]),
    ("  ha_1 u_add_1", "  ha_9 u_add_1", ["iverilog failed", "Unknown module type: ha_9"]),
    ("endmodule", "endmodul", ["iverilog failed", "netlist.v:", "syntax error"]),
    # an escaped name is its own net and not a bit of the bus a
    (".A(a[3])", ".A(\\a[3] )", ["iverilog failed", "Unable to bind wire/reg/memory `a[3]'"]),
    ("input [3:0] a;", "input [4:0] a;", ["iverilog warns", "expects 5 bit(s), given 4"]),
])
def test_garbled_netlist_fails(tmp_path, capsys, before, after, messages):
    path = write(tmp_path, replaced(planner(4), before, after))
    assert gatesim.main([str(path), "--top", "mult4", "--width", "4"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    for message in messages:
        assert message in captured.err
    # the kit's own warnings are left out, so the netlist's error is seen
    assert "Timing checks are not supported" not in captured.err


def test_missing_or_unreadable_netlist(tmp_path, capsys):
    assert gatesim.main([str(tmp_path / "nokit.v")]) == 1
    assert f"{tmp_path / 'nokit.v'}: missing" in capsys.readouterr().err
    (tmp_path / "binary.v").write_bytes(b"\xff\xfemodule mult8")
    assert gatesim.main([str(tmp_path / "binary.v")]) == 1
    assert "not a text file" in capsys.readouterr().err
    assert gatesim.main([str(tmp_path)]) == 1
    assert "Is a directory" in capsys.readouterr().err


def test_top_of_another_name(tmp_path, capsys):
    path = write(tmp_path, planner(4, "other"))
    assert gatesim.main([str(path), "--top", "mult4", "--width", "4"]) == 1
    assert "no module mult4 (modules found: other)" in capsys.readouterr().err
    with pytest.raises(gatesim.GatesimError, match="no module mult8 \\(modules found: none\\)"):
        gatesim.run(write(tmp_path, "// no module here\n", "empty.v"))


@pytest.mark.parametrize("width, message", [(0, "outside 1 to 10"), (11, "outside 1 to 10"),
                                            (8.0, "not a whole number"), (True, "not a whole number")])
def test_bad_width(tmp_path, width, message):
    with pytest.raises(gatesim.GatesimError, match=message):
        gatesim.run(write(tmp_path, planner(8, "mult8")), "mult8", width)


def test_bad_top_name(tmp_path):
    with pytest.raises(gatesim.GatesimError, match="not a plain Verilog name"):
        gatesim.run(write(tmp_path, planner(2)), "mult2 (", 2)


def test_missing_tools(tmp_path, monkeypatch, capsys):
    path = write(tmp_path, planner(2))
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    monkeypatch.setenv("PATH", str(tmp_path / "nobin"))
    assert gatesim.main([str(path), "--top", "mult2", "--width", "2"]) == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    os.symlink(iverilog, bin_folder / "iverilog")
    monkeypatch.setenv("PATH", str(bin_folder))
    assert gatesim.main([str(path), "--top", "mult2", "--width", "2"]) == 1
    assert "vvp is not on PATH" in capsys.readouterr().err


def test_missing_models(tmp_path, monkeypatch, capsys):
    path = write(tmp_path, planner(2))
    assert gatesim.main([str(path), "--top", "mult2", "--width", "2", "--models", str(tmp_path / "nokit")]) == 1
    assert "model folder" in capsys.readouterr().err
    (tmp_path / "empty").mkdir()
    with pytest.raises(gatesim.GatesimError, match="holds no Verilog"):
        gatesim.run(path, "mult2", 2, [tmp_path / "empty"])
    monkeypatch.setattr(gatesim, "KIT_MODELS", tmp_path / "nokit")
    with pytest.raises(gatesim.GatesimError, match="nokit is missing"):
        gatesim.run(path, "mult2", 2)


def test_undrawn_counters_through_further_models(tmp_path):
    folder = tmp_path / "counters"
    folder.mkdir()
    # c73_1 is not drawn, so its model comes from the planner; c43_1 is drawn and comes from verilog/
    (folder / "c73_1.v").write_text(tree.model("c73"))
    path = write(tmp_path, tree.verilog(tree.plan(8, "compressor", ("c73", "c43", "fa", "ha"))))
    assert "c73_1 " in path.read_text() and "c43_1 " in path.read_text()
    with pytest.raises(gatesim.GatesimError, match="iverilog failed"):
        gatesim.run(path, "mult8", 8)
    result = gatesim.run(path, "mult8", 8, [folder])
    assert (result.checked, result.wrong, result.passed) == (65536, 0, True)
