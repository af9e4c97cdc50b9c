import copy
import types

import pytest

from treslice import build, placer, router
from treslice import primitives as prim

from cases import nand2_cell
from conftest import refuse_drawn_builds

SEARCH = "python -m treslice.build --search nand2_case"


def changed_case(**changes):
    """The nand2 case under another module name, with its kept placement or its stages changed."""
    module = types.ModuleType("nand2_changed")
    for name in ("NAME", "FUNCTIONS", "circuit", "stages"):
        setattr(module, name, getattr(nand2_cell, name))
    module.PLACEMENT = copy.deepcopy(nand2_cell.PLACEMENT)
    for name, value in changes.items():
        if name in ("sites", "stages_kept", "tracks", "rank"):
            module.PLACEMENT[name.removesuffix("_kept")] = value
        else:
            setattr(module, name, value)
    return module


def kept(module):
    circuit = module.circuit()
    return build.kept_placement(module, circuit, module.stages(circuit))


# kept placements of the drawn cells
@pytest.mark.parametrize("cell", build.LOGIC_CELLS)
def test_kept_placement_places_at_its_rank(cell):
    module = build.LOGIC_CELLS[cell]
    stack, tracks, _ = kept(module)
    assert stack.sites == module.PLACEMENT["sites"]
    assert placer.rank(stack, module.circuit().outputs) == module.PLACEMENT["rank"]
    assert tracks == module.PLACEMENT["tracks"]


# placement ranking only, because routing the tries of the fa_1 and c43_1 searches takes tens of seconds each
@pytest.mark.parametrize("cell", build.LOGIC_CELLS)
def test_search_tries_the_kept_placement_at_its_rank(cell):
    module = build.LOGIC_CELLS[cell]
    circuit = module.circuit()
    stages = module.stages(circuit)
    stack, tracks, _ = build.kept_placement(module, circuit, stages)
    tried = placer.placements(cell, circuit, stages, build.search_sites(module, circuit), outputs=circuit.outputs,
                              stage_gap=getattr(module, "STAGE_GAP", 0))[:build.PLACEMENT_TRIES]
    ranks = {candidate.order: placer.rank(candidate, circuit.outputs) for candidate in tried}
    assert ranks.get(stack.order) == module.PLACEMENT["rank"]
    assert tracks in build.output_tracks(stack, circuit.outputs)


@pytest.mark.parametrize("cell", build.LOGIC_CELLS)
def test_printed_placement_reads_back(cell):
    module = build.LOGIC_CELLS[cell]
    namespace = {}
    exec(build.placement_text(module.PLACEMENT), namespace)
    assert namespace["PLACEMENT"] == module.PLACEMENT


# the search, routed on the case
def test_search_finds_the_kept_placement_of_the_case():
    stack, tracks, attempts = build.search(nand2_cell)
    assert build.placement(nand2_cell, stack, tracks) == nand2_cell.PLACEMENT
    assert attempts == 2


@pytest.mark.parametrize("areas", [(300, 200), (200, 300)])
def test_search_takes_the_least_metal(monkeypatch, areas):
    found = {}

    def route(name, stack, nets, pins, tracks):
        found.setdefault(stack.order, areas[len(found)])
        return None, None, found[stack.order]

    monkeypatch.setattr(build, "route", route)
    monkeypatch.setattr(build, "metal_area", lambda shapes: shapes)
    stack, _, attempts = build.search(nand2_cell)
    assert attempts == 2
    assert found[stack.order] == 200


@pytest.mark.parametrize("needed, routes", [(4 + build.WIDER, True), (5 + build.WIDER, False)])
def test_search_widens_a_site_at_a_time(monkeypatch, needed, routes):
    def route(name, stack, nets, pins, tracks):
        if stack.sites < needed:
            raise router.RouteError(f"cell {name}: nets A and B still clash after 50 passes, near (0.480, 0.640) um")
        return None, None, 1

    monkeypatch.setattr(build, "route", route)
    monkeypatch.setattr(build, "metal_area", lambda shapes: shapes)
    if routes:
        stack, _, _ = build.search(nand2_cell)
        assert stack.sites == needed
    else:
        message = r"none of 18 placements and pin choices routes \(18 still clash\); the first said: cell nand2_case"
        with pytest.raises(router.RouteError, match=f"cell nand2_case: {message}"):
            build.search(nand2_cell)


# a kept placement that no longer fits
KEPT = "the kept placement"
RANK = r"rank \(0, 4, -5, 1, 0\)"
OTHER_RANK = r"rank \(0, 4, -5, 1, 1\)"


@pytest.mark.parametrize("changes, message", [
    ({"stages_kept": (("MN1", "MN7"),)}, f"stage 1 holds the columns MN1, MN2, and {KEPT} orders MN1, MN7"),
    ({"stages_kept": (("MN1", "MN1"),)}, f"stage 1 holds the columns MN1, MN2, and {KEPT} orders MN1, MN1"),
    ({"stages_kept": (("MN1",), ("MN2",))}, f"{KEPT} orders 2 stages, and the circuit has 1"),
    ({"rank": (0, 4, -5, 1, 1)}, f"{KEPT} now takes 4 sites with {RANK}, where it kept 4 sites and {OTHER_RANK}"),
    ({"sites": 3}, f"{KEPT} now takes 4 sites with {RANK}, where it kept 3 sites and {RANK}"),
    ({"sites": 5}, rf"{KEPT} now takes 5 sites with rank \(0, 5, -5, 1, 0\), where it kept 5 sites and {RANK}"),
    ({"tracks": {"Y": 480}}, f"{KEPT} puts pins on tracks for Y, and the circuit's outputs want none"),
    ({"stages": lambda cell: [placer.Fixed(nand2_cell.stages(cell)[0][::-1])]},
     f"stage 1 keeps its given order, and {KEPT} orders it MN1, MN2"),
])
def test_kept_placement_that_no_longer_fits(changes, message):
    again = rf"; search again with `{SEARCH}` and keep what it prints as nand2_changed\.PLACEMENT"
    with pytest.raises(prim.LayoutError, match=f"cell nand2_case: {message}{again}"):
        kept(changed_case(**changes))


@pytest.mark.parametrize("placement", [
    None,
    {"sites": 4, "stages": (("MN1", "MN2"),), "tracks": {}},
    {"sites": "4", "stages": (("MN1", "MN2"),), "tracks": {}, "rank": (0, 4, -5, 1, 0)},
    {"sites": 4, "stages": ((1, 2),), "tracks": {}, "rank": (0, 4, -5, 1, 0)},
    {"sites": 4, "stages": "MN1 MN2", "tracks": {}, "rank": (0, 4, -5, 1, 0)},
    {"sites": 4, "stages": (("MN1", "MN2"),), "tracks": ["Y"], "rank": (0, 4, -5, 1, 0)},
    {"sites": 4, "stages": (("MN1", "MN2"),), "tracks": {"Y": 480.0}, "rank": (0, 4, -5, 1, 0)},
    {"sites": 4, "stages": (("MN1", "MN2"),), "tracks": {}, "rank": 0},
])
def test_garbled_or_missing_placement(placement):
    module = changed_case(PLACEMENT=placement)
    message = f"nand2_changed keeps no placement in the form that the search prints; search again with `{SEARCH}`"
    with pytest.raises(prim.LayoutError, match=message):
        kept(module)


def test_kept_placement_that_no_longer_routes(monkeypatch):
    monkeypatch.setattr(router, "MAX_PASSES", 1)
    message = f"still clash after 1 passes, near .*; {KEPT} no longer routes, so search again with `{SEARCH}`"
    with pytest.raises(router.RouteError, match=f"cell nand2_case: nets .* {message}"):
        build.logic_cell(nand2_cell)


# the search command
def test_search_command_prints_the_placement(monkeypatch, capsys):
    monkeypatch.setitem(build.LOGIC_CELLS, "nand2_case", nand2_cell)
    assert build.main(["--search", "nand2_case"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "# python -m treslice.build --search nand2_case: 2 placements and pin choices tried, " \
                       "this one routes in 4 sites"
    assert "\n".join(lines[1:-1]) + "\n" == build.placement_text(nand2_cell.PLACEMENT)
    assert lines[-1] == "# the same as cases.nand2_cell.PLACEMENT"

    monkeypatch.setitem(build.LOGIC_CELLS, "nand2_case", changed_case(rank=(0, 4, -5, 1, 1)))
    assert build.main(["--search", "nand2_case"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "# not the same as nand2_changed.PLACEMENT"


@pytest.mark.parametrize("cell", ["nokit", "tap"])
def test_search_command_refuses_a_cell_without_placement(cell, capsys):
    assert build.main(["--search", cell]) == 1
    assert f"build: --search {cell}: not a logic cell; the logic cells are xor2_1, ha_1" in capsys.readouterr().err


def test_search_command_builds_nothing(tmp_path):
    with pytest.raises(SystemExit):
        build.main(["--out", str(tmp_path), "--search", "xor2_1", "ha_1"])
    assert not (tmp_path / "gds").exists()


# the views step's workers
@pytest.mark.parametrize("jobs, cells, count", [
    (None, 6, 3), (None, 3, 3), (None, 2, 2), (None, 1, 1),
    (4, 6, 3), (3, 6, 3), (2, 6, 2), (1, 6, 1), (2, 1, 1),
])
def test_workers_from_the_cores(monkeypatch, jobs, cells, count):
    monkeypatch.setattr(build.os, "sched_getaffinity", lambda pid: {0, 1, 2})
    assert build.workers(jobs, cells) == count


@pytest.mark.parametrize("jobs", ["0", "-1", "two"])
def test_jobs_must_be_a_positive_count(tmp_path, jobs, capsys):
    with pytest.raises(SystemExit):
        build.main(["--out", str(tmp_path), "--jobs", jobs, "tap"])
    assert "--jobs" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


def crashing_case():
    module = changed_case()
    module.NAME = "crash_case"

    def circuit():
        raise RuntimeError("crash_case: a deliberate crash in the circuit")

    module.circuit = circuit
    return module


def written(root):
    return {str(path.relative_to(root)): path.read_bytes() for path in sorted(root.rglob("*")) if path.is_file()}


def run_views(monkeypatch, capsys, out, jobs, cells):
    monkeypatch.setattr(build.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setitem(build.LOGIC_CELLS, "nand2_case", nand2_cell)
    monkeypatch.setitem(build.LOGIC_CELLS, "crash_case", crashing_case())
    status = build.main(["--out", str(out), "--jobs", str(jobs), *cells])
    printed = capsys.readouterr()
    return status, printed.out, printed.err, written(out)


def test_one_and_two_workers_write_the_same(monkeypatch, capsys, tmp_path):
    cells = ["tap", "nand2_case", "fill_1"]
    one = run_views(monkeypatch, capsys, tmp_path / "one", 1, cells)
    two = run_views(monkeypatch, capsys, tmp_path / "two", 2, cells)
    assert one == two
    status, out, err, files = one
    assert status == 0
    assert [line.split(":")[1].strip() for line in out.splitlines()] == cells
    assert err == "build: nand2_case: not in treslice_typ_1p20V_25C.lib, so its Verilog has no delays\n"
    assert len(files) == 4 * len(cells) + 1


@pytest.mark.parametrize("jobs", [1, 2])
def test_a_failing_cell_fails_the_run_and_the_others_build(monkeypatch, capsys, tmp_path, jobs):
    status, out, err, files = run_views(monkeypatch, capsys, tmp_path, jobs, ["tap", "nokit", "crash_case", "fill_1"])
    assert status == 1
    assert out.splitlines() == ["build: tap: 1 sites, 0.48 x 3.78 um, 0 transistors",
                                "build: fill_1: 1 sites, 0.48 x 3.78 um, 0 transistors"]
    lines = err.splitlines()
    assert lines[0].startswith("build: nokit: \"no cell 'nokit'; the drawn cells are xor2_1, ha_1")
    assert lines[1] == "build: crash_case: crashed"
    assert lines[-1] == "RuntimeError: crash_case: a deliberate crash in the circuit"
    views = [f"{folder}/{cell}.{suffix}" for cell in ("tap", "fill_1")
             for folder, suffix in (("gds", "gds"), ("cdl", "cdl"), ("lef", "lef"), ("verilog", "v"))]
    assert sorted(files) == sorted(views + ["lef/treslice_site.lef"])


# the guard that keeps tests from building a drawn cell under TRESLICE_BUILT
def test_the_guard_refuses_a_drawn_cell(monkeypatch):
    refuse_drawn_builds(monkeypatch)
    message = "this test builds {}, which the views step has built already \\(TRESLICE_BUILT\\)"
    with pytest.raises(pytest.fail.Exception, match=message.format("c43_1")):
        build.build("c43_1")
    with pytest.raises(pytest.fail.Exception, match=message.format("fa_1")):
        build.logic_cell(build.LOGIC_CELLS["fa_1"])
    assert build.build("tap")["shapes"].width == 480
    assert build.logic_cell(nand2_cell)["shapes"].width == 4 * 480


@pytest.mark.parametrize("jobs", [1, 2])
def test_the_guard_reaches_the_workers(monkeypatch, tmp_path, jobs):
    refuse_drawn_builds(monkeypatch)
    monkeypatch.setattr(build.os, "sched_getaffinity", lambda pid: {0, 1})
    with pytest.raises(pytest.fail.Exception, match="this test builds xor2_1"):
        build.main(["--out", str(tmp_path), "--jobs", str(jobs), "tap", "xor2_1"])
