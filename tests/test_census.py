import pytest

from treslice import census

PLAN = """// planner
module mult8 (a, b, p);
  input [1:0] a;
  input [1:0] b;
  output [3:0] p;
  wire x;
  sg13g2_and2_1 u_pp_0_0 (.A(a[0]), .B(b[0]), .X(p[0]));
  fa_1 u_s0 (.A(a[1]), .B(b[1]), .CI(x), .S(p[1]), .CO(p[2]));
  ha_1 u_s1 (.A(a[1]), .B(b[0]), .S(x), .CO(p[3]));
  xor2_1 u_spare_xor2_1 (.A(x), .B(x), .X());
  c43_1 u_spare_c43_1 (.I0(x), .I1(x), .I2(x), .I3(x), .X1(), .X2(), .X3());
  c53_1 u_spare_c53_1 (.I0(x), .I1(x), .I2(x), .I3(x), .I4(x), .X1(), .X2(), .X3());
  assign p[3] = x;
endmodule
"""

FINAL = """module mult8 (a,
    b,
    p);
 input [1:0] a;
 wire \\net[1] ;
 sg13g2_buf_1 input1 (.A(a[0]),
    .X(\\net[1] ));
 sg13g2_and2_1 u_pp_0_0 (.A(\\net[1] ), .B(b[0]), .X(p[0]));
 fa_1 u_s0 (.A(a[1]), .B(b[1]), .CI(x), .S(p[1]), .CO(p[2]));
 ha_1 u_s1 (.A(a[1]), .B(b[0]), .S(x), .CO(p[3]));
 xor2_1 u_spare_xor2_1 (.A(x), .B(x), .X());
 c43_1 u_spare_c43_1 (.I0(x), .I1(x), .I2(x), .I3(x), .X1(), .X2(), .X3());
 c53_1 u_spare_c53_1 (.I0(x), .I1(x), .I2(x), .I3(x), .I4(x), .X1(), .X2(), .X3());
 assign p[3] = x;
endmodule
"""

PLACED = {"input1": "sg13g2_buf_1", "u_pp_0_0": "sg13g2_and2_1", "u_s0": "fa_1", "u_s1": "ha_1",
          "u_spare_xor2_1": "xor2_1", "u_spare_c43_1": "c43_1",
          "u_spare_c53_1": "c53_1", "TAP_1": "tap", "FILLER_0_1": "fill_1"}


def def_text(placed):
    lines = [f"    - {name} {cell} + PLACED ( 0 0 ) N ;" for name, cell in placed.items()]
    return "DESIGN mult8 ;\nCOMPONENTS {} ;\n{}\nEND COMPONENTS\nEND DESIGN\n".format(len(lines), "\n".join(lines))


def findings(final=FINAL, placed=PLACED):
    return census.compare(census.instances(PLAN), census.instances(final), census.components(def_text(placed)))


def test_the_flow_may_add_kit_buffers():
    assert findings() == []


def test_removed_renamed_and_resized_slices():
    assert findings(FINAL.replace(" ha_1 u_s1", " ha_1 u_s1_renamed"),
                    {**PLACED, "u_s1_renamed": "ha_1"}) == [
        "u_s1 (ha_1) was removed or renamed", "u_s1_renamed (ha_1) is not in the plan"]
    assert findings(FINAL.replace(" fa_1 u_s0", " sg13g2_fa_2 u_s0"), {**PLACED, "u_s0": "sg13g2_fa_2"}) == [
        "u_s0 was fa_1 in the plan and is sg13g2_fa_2 in the final netlist", "drawn row cell fa_1 is not in the block"]


def test_a_drawn_row_cell_missing_from_the_block():
    placed = {name: cell for name, cell in PLACED.items() if cell != "fill_1"}
    assert findings(placed=placed) == ["drawn row cell fill_1 is not in the block"]


def test_an_instance_not_placed_as_in_the_netlist():
    assert findings(placed={**PLACED, "u_s0": "ha_1"}) == [
        "u_s0 (fa_1) of the final netlist is not placed as fa_1 in the DEF", "drawn row cell fa_1 is not in the block"]


@pytest.mark.parametrize("text, message", [
    (FINAL.replace("fa_1 u_s0 (", "fa_1 u_s0 .("), "cannot read the statement"),
    (FINAL.replace("endmodule", ""), "text outside a module"),
    (FINAL.replace(".X3());", ".X3())"), "cannot read the statement"),
    (FINAL + FINAL, "2 modules"),
    (FINAL.replace(" ha_1 u_s1", " ha_1 u_s0"), "instance u_s0 appears twice"),
    ("module mult8 (a);\n input a;\nendmodule\n", "no instances"),
    ("`define X 1\n" + FINAL, "compiler directives"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(census.CensusError, match=message):
        census.instances(text)


def test_garbled_def_fails():
    with pytest.raises(census.CensusError, match="no COMPONENTS"):
        census.components("DESIGN mult8 ;\nEND DESIGN\n")
    with pytest.raises(census.CensusError, match="declares 10 and lists 9"):
        census.components(def_text(PLACED).replace("COMPONENTS 9", "COMPONENTS 10"))
    with pytest.raises(census.CensusError, match="cannot read the component"):
        census.components(def_text(PLACED).replace("- u_s0 fa_1", "u_s0 fa_1"))


def test_command_line(tmp_path, capsys):
    (tmp_path / "plan.v").write_text(PLAN)
    (tmp_path / "final.v").write_text(FINAL)
    (tmp_path / "final.def").write_text(def_text(PLACED))
    arguments = ["--plan", str(tmp_path / "plan.v"), "--netlist", str(tmp_path / "final.v"),
                 "--def", str(tmp_path / "final.def")]
    assert census.main(arguments) == 0
    assert "0 findings" in capsys.readouterr().out
    (tmp_path / "final.def").write_text(def_text({**PLACED, "u_s1": "fa_1"}))
    assert census.main(arguments) == 1
    assert "u_s1 (ha_1) of the final netlist is not placed as ha_1" in capsys.readouterr().err
    (tmp_path / "final.v").unlink()
    assert census.main(arguments) == 1
    assert "cannot read the final netlist" in capsys.readouterr().err
    (tmp_path / "final.v").write_bytes(b"\xff\xfe\x00")
    assert census.main(arguments) == 1
    assert "is not text" in capsys.readouterr().err
