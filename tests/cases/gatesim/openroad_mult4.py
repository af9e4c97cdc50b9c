import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from treslice import tree  # noqa: E402

HERE = Path(__file__).resolve().parent
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
HEADER = "// written by OpenROAD write_verilog through tests/cases/gatesim/openroad_mult4.py{}; do not edit\n"

SCRIPT = """read_lef {platform}/lef/sg13g2_tech.lef
read_lef {platform}/lef/sg13g2_stdcell.lef
foreach cell {{fa_1 ha_1 xor2_1 tap fill_1}} {{ read_lef {root}/lef/$cell.lef }}
read_liberty {platform}/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty {root}/lib/treslice_typ_1p20V_25C.lib
read_verilog {netlist}
link_design mult4
initialize_floorplan -die_area {{0 0 60 60}} -core_area {{9.6 9.45 50.4 50.4}} -site CoreSite
source {platform}/make_tracks.tcl
place_pins -hor_layers Metal3 -ver_layers Metal2
tapcell -distance 20 -tapcell_master tap -endcap_master tap
buffer_ports
insert_tiecells sg13g2_tielo/L_LO
global_placement -skip_initial_place -density 0.6
detailed_placement
filler_placement {{fill_1 sg13g2_fill_1 sg13g2_decap_4}}
write_verilog {every}
set physical {{}}
foreach library [[::ord::get_db] getLibs] {{
  foreach master [$library getMasters] {{
    if {{[regexp {{^(CORE_SPACER|CORE_WELLTAP|CORE_ANTENNACELL|ENDCAP)}} [$master getType]]}} {{
      lappend physical [$master getName]
    }}
  }}
}}
write_verilog -remove_cells $physical {final}
"""


def netlist():
    # partial products under escaped bus-like names, and the first ripple half adder as a full adder with its
    # carry in tied low, so OpenROAD writes escaped identifiers and a tie cell
    text = tree.verilog(tree.plan(4, "conventional"), "mult4")
    text = re.sub(r"\bpp_(\d)_(\d)\b", r"\\pp[\1][\2] ", text)
    text = re.sub(r"\bu_pp_(\d)_(\d)\b", r"\\u_pp[\1][\2] ", text)
    before = "ha_1 u_add_1 (.A(\\pp[0][1] ), .B(\\pp[1][0] ), .S(p[1]), .CO(carry_1));"
    after = "fa_1 u_add_1 (.A(\\pp[0][1] ), .B(\\pp[1][0] ), .CI(1'b0), .S(p[1]), .CO(carry_1));"
    if before not in text:
        raise SystemExit("the planner's 4 x 4 netlist no longer starts its ripple adder with ha_1 u_add_1")
    return text.replace(before, after)


# run from the project's root with openroad on PATH: python tests/cases/gatesim/openroad_mult4.py
def main():
    with tempfile.TemporaryDirectory(prefix="openroad_mult4_") as folder:
        folder = Path(folder)
        source = folder / "mult4.v"
        source.write_text(netlist())
        every = folder / "every.v"
        final = folder / "final.v"
        script = folder / "run.tcl"
        script.write_text(SCRIPT.format(platform=PLATFORM, root=ROOT, netlist=source, every=every, final=final))
        run = subprocess.run(["openroad", "-threads", "1", "-no_init", "-no_splash", "-exit", str(script)],
                             capture_output=True, text=True)
        if run.returncode != 0 or not final.exists():
            sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
            return 1
        (HERE / "mult4_openroad.v").write_text(HEADER.format("") + every.read_text())
        (HERE / "mult4_openroad_final.v").write_text(
            HEADER.format(" with the physical-only cells removed as in ORFS's 6_final.v") + final.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
