import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from treslice import tree
from treslice.block_report import (
    ADDER_PATTERN,
    ReportError,
    elapsed_seconds,
    flow_metrics,
    main,
    route_totals,
    route_violations,
    run_time,
    sta_figures,
    step_times,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block_report"
SCRIPT = ROOT / "block" / "report.tcl"
KIT_LIB = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lib"

STA_LINES = """\
corner typ_1p20V_25C
cells 3
cell_area_um2 16.330
cell_kind sg13g2_inv_1 2 10.886
cell_kind sg13g2_buf_1 1 5.443
worst_slack_ns 4.8304
critical_path_delay_ns 0.1696
clock_period_ns 5.0000
input_activity 0.5
internal_power_w 7.1126e-07
switching_power_w 4.3660e-06
leakage_power_w 2.5201e-10
total_power_w 5.0775e-06
path_cell u1 sg13g2_inv_1 0.0334
"""

TREE_LINES = STA_LINES + """\
tree_arrival_ns 0.0611
tree_inputs 3
tree_input u_add_1/A rise
tree_cell u1 sg13g2_inv_1 0.0312
tree_cell u2 sg13g2_inv_1 0.0251
"""


def route_log(*runs, complete=True):
    lines = ["[INFO DRT-0194] Start detail routing."]
    for run in runs:
        for iteration, count in enumerate(run):
            suffix = {0: "th", 1: "st", 2: "nd", 3: "rd"}.get(iteration, "th")
            lines.append(f"[INFO DRT-0195] Start {iteration}{suffix} optimization iteration.")
            lines.append(f"    Completing 10% with {count} violations.")
            lines.append(f"[INFO DRT-0199]   Number of violations = {count}.")
        if complete:
            lines.append("[INFO DRT-0198] Complete detail routing.")
            lines.append(f"Total wire length = {8000 + len(run)} um.")
            lines.append("Total wire length on LAYER Metal2 = 4442 um.")
            lines.append(f"Total number of vias = {3000 + len(run)}.")
    return "\n".join(lines) + "\n"


# elapsed time of a step log

@pytest.mark.parametrize(
    "line, seconds",
    [
        ("Elapsed time: 0:04.26[h:]min:sec. CPU time: user 4.08 sys 0.17 (99%). Peak memory: 671508KB.", 4.26),
        ("Elapsed time: 2:16.09[h:]min:sec. CPU time: user 219.63 sys 1.10 (162%). Peak memory: 202496KB.", 136.09),
        ("Elapsed time: 1:00:01[h:]min:sec. CPU time: user 1 sys 0 (99%). Peak memory: 1KB.", 3601.0),
    ],
)
def test_elapsed(line, seconds):
    assert elapsed_seconds(f"step\n{line}\n", "x.log") == pytest.approx(seconds)


@pytest.mark.parametrize(
    "text",
    [
        "no time here\n",
        "Elapsed time: soon[h:]min:sec.\n",
        "Elapsed time: 0:01.00[h:]min:sec.\nElapsed time: 0:02.00[h:]min:sec.\n",
    ],
)
def test_elapsed_fails(text):
    with pytest.raises(ReportError):
        elapsed_seconds(text, "x.log")


def test_step_times(tmp_path):
    for number, name in enumerate(["1_2_yosys", "2_1_floorplan", "3_3_place_gp", "4_1_cts", "5_2_route", "6_report"]):
        (tmp_path / f"{name}.log").write_text(f"Elapsed time: 0:0{number}.50[h:]min:sec.\n")
    (tmp_path / "5_3_fillcell.tmp.log").write_text("still running\n")
    steps = step_times(tmp_path)
    assert [step for step, _, _ in steps][0] == "1_2_yosys"
    assert steps[-1] == ("6_report", "finish", 5.5)


def test_step_times_missing_stage(tmp_path):
    for name in ["1_2_yosys", "2_1_floorplan", "3_3_place_gp", "4_1_cts", "5_2_route"]:
        (tmp_path / f"{name}.log").write_text("Elapsed time: 0:01.00[h:]min:sec.\n")
    with pytest.raises(ReportError, match="finish"):
        step_times(tmp_path)


def test_step_times_stray_log(tmp_path):
    (tmp_path / "7_extra.log").write_text("Elapsed time: 0:01.00[h:]min:sec.\n")
    with pytest.raises(ReportError, match="no stage"):
        step_times(tmp_path)


def test_step_times_empty(tmp_path):
    with pytest.raises(ReportError, match="no step logs"):
        step_times(tmp_path)


# detailed route violations

def test_violations_two_runs():
    assert route_violations(route_log([291, 40, 3, 0], [5, 0])) == [[291, 40, 3, 0], [5, 0]]


def test_violations_rising():
    assert route_violations(route_log([2, 7, 0])) == [[2, 7, 0]]


def test_violations_of_a_guides_tiles_iteration():
    text = route_log([20, 2, 7, 0]).replace("Start 3rd optimization iteration", "Start 3rd guides tiles iteration")
    assert "guides tiles" in text
    assert route_violations(text) == [[20, 2, 7, 0]]


@pytest.mark.parametrize(
    "text",
    [
        "",
        route_log([291, 40], complete=False),
        route_log([291]).replace("Number of violations = 291.", "Number of violations = many."),
        route_log([291, 40]).replace("Start 1st", "Start 2nd"),
        "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0198] Complete detail routing.\n",
    ],
    ids=["empty", "incomplete", "garbled", "skipped iteration", "count outside"],
)
def test_violations_fail(text):
    with pytest.raises(ReportError):
        route_violations(text)


def test_route_totals_last_run():
    assert route_totals(route_log([291, 40, 3, 0], [5, 0])) == (8002, 3002)


@pytest.mark.parametrize(
    "text",
    [
        "",
        route_log([291, 0], complete=False),
        route_log([291, 0]).replace("Total number of vias = 3002.", "Total number of vias = some."),
    ],
    ids=["empty", "incomplete", "garbled"],
)
def test_route_totals_fail(text):
    with pytest.raises(ReportError):
        route_totals(text)


# flow metrics

def metrics_file(tmp_path, **changes):
    metrics = {
        "finish__design__core__area": 6401.2,
        "finish__design__instance__area__stdcell": 5171.04,
        "finish__design__instance__utilization": 0.807823,
    }
    metrics.update(changes)
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({key: value for key, value in metrics.items() if value is not None}))
    return path


def test_metrics(tmp_path):
    figures = flow_metrics(metrics_file(tmp_path))
    assert figures == {"core_area_um2": 6401.2, "placed_area_um2": 5171.04, "utilisation": 0.807823}


@pytest.mark.parametrize(
    "changes",
    [
        {"finish__design__core__area": None},
        {"finish__design__core__area": 0},
        {"finish__design__instance__utilization": "high"},
        {"finish__design__instance__utilization": True},
    ],
)
def test_metrics_fail(tmp_path, changes):
    with pytest.raises(ReportError):
        flow_metrics(metrics_file(tmp_path, **changes))


def test_metrics_garbled(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text("{not json")
    with pytest.raises(ReportError):
        flow_metrics(path)
    with pytest.raises(ReportError):
        flow_metrics(tmp_path / "missing.json")


# figures printed by report.tcl

def test_sta_figures():
    figures = sta_figures(STA_LINES)
    assert figures["corner"] == "typ_1p20V_25C"
    assert figures["worst_slack_ns"] == 4.8304
    assert figures["cell_kind"]["sg13g2_inv_1"] == (2, 10.886)
    assert figures["path_cells"] == [("u1", "sg13g2_inv_1", 0.0334)]


def test_sta_figures_tree():
    figures = sta_figures(TREE_LINES, tree=True)
    assert figures["tree_arrival_ns"] == 0.0611
    assert figures["tree_inputs"] == 3
    assert figures["tree_input"] == ("u_add_1/A", "rise")
    assert figures["tree_cells"] == [("u1", "sg13g2_inv_1", 0.0312), ("u2", "sg13g2_inv_1", 0.0251)]


@pytest.mark.parametrize(
    "text",
    [
        STA_LINES,
        TREE_LINES.replace("tree_arrival_ns 0.0611\n", ""),
        TREE_LINES.replace("tree_input u_add_1/A rise\n", ""),
        TREE_LINES.replace("tree_arrival_ns 0.0611", "tree_arrival_ns -INF"),
        TREE_LINES.replace("tree_arrival_ns 0.0611", "tree_arrival_ns soon"),
        TREE_LINES.replace("tree_arrival_ns 0.0611", "tree_arrival_ns 0.0611 ns"),
        TREE_LINES.replace("u_add_1/A rise", "u_add_1/A sideways"),
        TREE_LINES.replace("tree_inputs 3", "tree_inputs 0"),
        TREE_LINES.replace("tree_cell u2 sg13g2_inv_1 0.0251", "tree_cell u2 sg13g2_inv_1"),
        TREE_LINES.replace("tree_cell u2 sg13g2_inv_1 0.0251", "tree_cell u2 sg13g2_inv_1 0.0451"),
        TREE_LINES + "tree_arrival_ns 0.0700\n",
        TREE_LINES + "tree_depth 4\n",
    ],
    ids=["no tree", "no arrival", "no input", "arrival -INF", "garbled arrival", "arrival with unit", "no edge",
         "no inputs", "garbled cell", "cells longer than arrival", "two arrivals", "unknown tree line"],
)
def test_sta_figures_tree_fails(text):
    with pytest.raises(ReportError):
        sta_figures(text, tree=True)


def test_sta_figures_tree_not_asked_for():
    with pytest.raises(ReportError, match="without a tree"):
        sta_figures(TREE_LINES)


# the planner's ripple adder is exactly what ADDER_PATTERN finds in its netlist

def test_adder_pattern():
    result = tree.plan(8, counters="c43,fa,ha")
    adder = {part.name for part in tree.final_adder(result) if isinstance(part, tree.Instance)}
    text = tree.verilog(result, buffer="sg13g2_buf_4", spares=["xor2_1", "ha_1", "fa_1"])
    names = re.findall(r"^  \S+ (\S+) \(", text, re.MULTILINE)
    assert len(names) > len(adder) > 1
    assert {name for name in names if re.match(ADDER_PATTERN, name)} == adder


@pytest.mark.parametrize(
    "text",
    [
        STA_LINES.replace("worst_slack_ns 4.8304\n", ""),
        STA_LINES.replace("cells 3", "cells 4"),
        STA_LINES.replace("total_power_w 5.0775e-06", "total_power_w nan-ish"),
        STA_LINES.replace("path_cell u1 sg13g2_inv_1 0.0334\n", ""),
        STA_LINES + "worst_slack_ns -1.0\n",
        "",
    ],
    ids=["no slack", "kinds miscounted", "garbled power", "no path", "two slacks", "empty"],
)
def test_sta_figures_fail(text):
    with pytest.raises(ReportError):
        sta_figures(text)


# whole-run time

def test_run_time(tmp_path):
    path = tmp_path / "run_time.txt"
    path.write_text("[time] kit-block: 612 s (exit 0)\n")
    assert run_time(path) == 612


@pytest.mark.parametrize("text", ["[time] kit-block: 612 s (exit 2)\n", "612\n", ""])
def test_run_time_fails(tmp_path, text):
    path = tmp_path / "run_time.txt"
    path.write_text(text)
    with pytest.raises(ReportError):
        run_time(path)
    with pytest.raises(ReportError):
        run_time(tmp_path / "missing.txt")


# block/report.tcl on a four-inverter netlist

# each net from its driver to its one load; SPEF files are not committed, so
# the parasitics are written here
NETS = {
    "adder_first": [("a", "a", "u1:A"), ("n1", "u1:Y", "u2:A"), ("n2", "u2:Y", "u_add_1:A"),
                    ("b", "b", "u_add_1:B"), ("carry", "u_add_1:X", "u_add_2:A"), ("c", "c", "u_add_2:B"),
                    ("p", "u_add_2:X", "p")],
    "adder_second": [("a", "a", "u_add_1:A"), ("b", "b", "u_add_1:B"), ("carry", "u_add_1:X", "u_add_2:A"),
                     ("c", "c", "u1:A"), ("n1", "u1:Y", "u2:A"), ("n2", "u2:Y", "u_add_2:B"),
                     ("p", "u_add_2:X", "p")],
    "adder_tied": [("a", "a", "u1:A"), ("n1", "u1:Y", "u_add_1:A"), ("low", "u_tie:L_LO", "u_add_1:B"),
                   ("carry", "u_add_1:X", "u_add_2:A"), ("c", "c", "u_add_2:B"), ("p", "u_add_2:X", "p")],
    "long_first": [("a", "a", "u1:A"), ("n1", "u1:Y", "u2:A"), ("n2", "u2:Y", "u3:A"),
                   ("p", "u3:Y", "p"), ("b", "b", "u4:A"), ("q", "u4:Y", "q")],
    "long_second": [("a", "a", "u1:A"), ("p", "u1:Y", "p"), ("b", "b", "u2:A"),
                    ("n1", "u2:Y", "u3:A"), ("n2", "u3:Y", "u4:A"), ("q", "u4:Y", "q")],
}


def spef_text(nets):
    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "chain"', '*DATE "none"', '*VENDOR "treslice"',
             '*PROGRAM "tests"', '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"', "*DIVIDER /",
             "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", "", "*PORTS"]
    lines += [f"{driver} I" for _, driver, _ in nets if ":" not in driver]
    lines += [f"{load} O" for _, _, load in nets if ":" not in load] + [""]
    for net, driver, load in nets:
        driver_line = f"*I {driver} O" if ":" in driver else f"*P {driver} I"
        load_line = f"*I {load} I" if ":" in load else f"*P {load} O"
        lines += [f"*D_NET {net} 0.002", "*CONN", driver_line, load_line, "*CAP", f"1 {driver} 0.001",
                  f"2 {load} 0.001", "*RES", f"1 {driver} {load} 10", "*END", ""]
    return "\n".join(lines)


def report(tmp_path, name, spef="whole", **environment):
    path = tmp_path / f"{name}.spef"
    if spef == "whole":
        path.write_text(spef_text(NETS[name]))
    elif spef == "net left out":
        path.write_text(spef_text([net for net in NETS[name] if net[0] != "n2"]))
    elif spef == "garbled":
        path.write_text(spef_text(NETS[name]).rpartition("*RES")[0])
    variables = dict(
        os.environ,
        CORNER="typ",
        NETLIST=str(CASES / f"{name}.v"),
        SPEF=str(path),
        SDC=str(CASES / "chain.sdc"),
        DESIGN="chain",
        EXTRA_LIBERTY="",
        ADDER="",
    )
    variables.update(environment)
    return subprocess.run(
        ["sta", "-no_splash", "-exit", str(SCRIPT)],
        env=variables,
        capture_output=True,
        text=True,
        stdin=subprocess.DEVNULL,
    )


@pytest.mark.parametrize(
    "name, cells",
    [("long_first", ["u1", "u2", "u3"]), ("long_second", ["u2", "u3", "u4"])],
)
def test_report_worst_path(tmp_path, name, cells):
    result = report(tmp_path, name)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = sta_figures(result.stdout)
    assert [cell for cell, _, _ in figures["path_cells"]] == cells
    assert figures["cells"] == 4
    assert figures["cell_area_um2"] == pytest.approx(4 * 5.4432, abs=1e-3)
    assert figures["critical_path_delay_ns"] == pytest.approx(5.0 - figures["worst_slack_ns"], abs=1e-4)
    assert figures["critical_path_delay_ns"] > sum(delay for _, _, delay in figures["path_cells"])


def test_report_accepts_only_an_unloaded_driver_without_parasitics(tmp_path):
    path = tmp_path / "unloaded.spef"
    nets = NETS["long_first"] + [("c", "c", "u5:A")]
    path.write_text(spef_text(nets))
    result = report(tmp_path, "long_first", NETLIST=str(CASES / "unloaded.v"), SPEF=str(path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "unloaded_drivers 1" in result.stdout
    path.write_text(spef_text([net for net in nets if net[0] != "n2"]))
    result = report(tmp_path, "long_first", NETLIST=str(CASES / "unloaded.v"), SPEF=str(path))
    assert result.returncode != 0
    assert "2 drivers without and 0 with partial parasitics" in result.stdout + result.stderr


def test_report_slow_is_slower(tmp_path):
    typical = sta_figures(report(tmp_path, "long_first").stdout)
    slow = sta_figures(report(tmp_path, "long_first", CORNER="slow").stdout)
    assert slow["corner"] == "slow_1p08V_125C"
    assert slow["critical_path_delay_ns"] > typical["critical_path_delay_ns"]


@pytest.mark.parametrize(
    "spef, environment, message",
    [
        ("net left out", {}, "1 drivers without"),
        ("missing", {}, "cannot be read"),
        ("garbled", {}, "syntax error"),
        ("whole", {"CORNER": "nokit"}, "neither typ nor slow"),
        ("whole", {"CORNER": ""}, "CORNER is not set"),
        ("whole", {"EXTRA_LIBERTY": str(KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib")}, "not of the corner"),
        ("whole", {"NETLIST": str(CASES / "unknown_cell.v")}, "no Liberty view"),
        ("whole", {"SDC": str(CASES / "missing.sdc")}, "cannot be read"),
    ],
    ids=["net left out", "no spef", "garbled spef", "wrong corner", "no corner", "mixed corners", "unknown cell", "no sdc"],
)
def test_report_fails(tmp_path, spef, environment, message):
    result = report(tmp_path, "long_first", spef, **environment)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


@pytest.mark.parametrize("corner, tag", [("typ", "typ_1p20V_25C"), ("slow", "slow_1p08V_125C")])
def test_report_extra_liberty(tmp_path, corner, tag):
    extra = ROOT / "lib" / f"treslice_{tag}.lib"
    result = report(tmp_path, "long_first", CORNER=corner, EXTRA_LIBERTY=str(extra))
    assert result.returncode == 0, result.stdout + result.stderr
    liberty = [line for line in result.stdout.splitlines() if line.startswith("liberty ")]
    assert liberty == [f"liberty {KIT_LIB / f'sg13g2_stdcell_{tag}.lib'} {extra}"]


# the latest arrival at the adder's inputs, u_add_2/A on the carry left out

@pytest.mark.parametrize(
    "name, pin, critical",
    [
        ("adder_first", "u_add_1/A", ["u1", "u2", "u_add_1", "u_add_2"]),
        ("adder_second", "u_add_2/B", ["u_add_1", "u_add_2"]),
    ],
)
def test_report_tree_arrival(tmp_path, name, pin, critical):
    result = report(tmp_path, name, ADDER=ADDER_PATTERN)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = sta_figures(result.stdout, tree=True)
    assert figures["tree_input"][0] == pin
    assert figures["tree_inputs"] == 3
    assert [cell for cell, _, _ in figures["tree_cells"]] == ["u1", "u2"]
    assert [cell for cell, _, _ in figures["path_cells"]] == critical
    assert 0 < figures["tree_arrival_ns"] < figures["critical_path_delay_ns"]
    assert figures["tree_arrival_ns"] >= sum(delay for _, _, delay in figures["tree_cells"])


def test_report_tree_slow_is_slower(tmp_path):
    typical = sta_figures(report(tmp_path, "adder_first", ADDER=ADDER_PATTERN).stdout, tree=True)
    slow = sta_figures(report(tmp_path, "adder_first", CORNER="slow", ADDER=ADDER_PATTERN).stdout, tree=True)
    assert slow["tree_arrival_ns"] > typical["tree_arrival_ns"]


@pytest.mark.parametrize(
    "name, message",
    [("long_first", "no ripple-adder instance"), ("adder_tied", "u_add_1/B has no rise arrival")],
    ids=["no adder", "tied input"],
)
def test_report_tree_fails(tmp_path, name, message):
    result = report(tmp_path, name, ADDER=ADDER_PATTERN)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_report_needs_flow_home(tmp_path):
    result = report(tmp_path, "long_first", FLOW_HOME="")
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stdout + result.stderr


# the whole report on a work area made of the four-inverter case

def work_area(tmp_path, name="long_second"):
    results = tmp_path / "results" / "ihp-sg13g2" / "chain" / "base"
    logs = tmp_path / "logs" / "ihp-sg13g2" / "chain" / "base"
    results.mkdir(parents=True)
    logs.mkdir(parents=True)
    (results / "6_final.v").write_text((CASES / f"{name}.v").read_text())
    (results / "6_final.spef").write_text(spef_text(NETS[name]))
    for name in ["1_2_yosys", "2_1_floorplan", "3_3_place_gp", "4_1_cts", "5_1_grt", "6_report"]:
        (logs / f"{name}.log").write_text("Elapsed time: 0:02.00[h:]min:sec.\n")
    (logs / "5_2_route.log").write_text(route_log([12, 0]) + "Elapsed time: 1:00.00[h:]min:sec.\n")
    metrics_file(logs)
    (tmp_path / "run_time.txt").write_text("[time] kit-block: 75 s (exit 0)\n")
    return tmp_path


def write_report(work, out, tree=False):
    return main(["--work", str(work), "--design", "chain", "--sdc", str(CASES / "chain.sdc"),
                 "--title", "four inverters", "--command", "pytest", "--out", str(out)]
                + ([] if tree else ["--no-tree"]))


def test_main_writes_report(tmp_path):
    out = tmp_path / "report.txt"
    assert write_report(work_area(tmp_path), out) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("written by pytest on ")
    assert "four inverters" in lines
    assert "routed wire length 8002 um, 3002 vias" in lines
    assert any(line.split() == ["whole", "run", "75"] for line in lines)
    assert any(line.split() == ["route", "62.0"] for line in lines)
    assert [line.split()[0] for line in lines if re.match(r"u\d ", line)] == ["u2", "u3", "u4"]


@pytest.mark.parametrize(
    "missing",
    ["logs/ihp-sg13g2/chain/base/5_2_route.log", "results/ihp-sg13g2/chain/base/6_final.spef", "run_time.txt"],
)
def test_main_missing_input(tmp_path, missing, capsys):
    work = work_area(tmp_path)
    (work / missing).unlink()
    out = tmp_path / "report.txt"
    assert write_report(work, out) == 1
    assert not out.exists()
    assert "block_report:" in capsys.readouterr().err


def test_main_writes_tree_arrival(tmp_path):
    out = tmp_path / "report.txt"
    assert write_report(work_area(tmp_path, "adder_second"), out, tree=True) == 0
    lines = out.read_text().splitlines()
    rows = [line.split() for line in lines if line.endswith(("u_add_2/B rise", "u_add_2/B fall"))]
    assert [row[0] for row in rows] == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert float(rows[1][1]) > float(rows[0][1]) > 0


def test_main_without_adder(tmp_path, capsys):
    out = tmp_path / "report.txt"
    assert write_report(work_area(tmp_path), out, tree=True) == 1
    assert not out.exists()
    assert "no ripple-adder instance" in capsys.readouterr().err
