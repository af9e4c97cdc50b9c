import itertools

import pytest

from treslice import build, placer
from treslice import primitives as prim
from treslice import template as frame
from treslice.circuit import Circuit, Device


def fanout_cell(count):
    """Inverters on the left whose outputs all drive NMOS gates on the right, so every output passes the middle."""
    devices = []
    for k in range(count):
        devices += [Device(f"MN{k}", "nmos", f"Y{k}", f"I{k}", "VSS", 740),
                    Device(f"MP{k}", "pmos", f"Y{k}", f"I{k}", "VDD", 1120)]
    devices += [Device(f"MS{k}", "nmos", "Z", f"Y{k}", "VSS", 740) for k in range(count)]
    return Circuit("fan", inputs=[f"I{k}" for k in range(count)], outputs=["Z"], devices=devices).check()


def fanout_stack(count):
    cell = fanout_cell(count)
    columns = [prim.Column(cell.device(f"MN{k}"), cell.device(f"MP{k}")) for k in range(count)]
    columns += [prim.Column(cell.device(f"MS{k}"), None) for k in range(count)]
    return prim.place("fan", cell, columns)


def worst(stack):
    return max(placer.passing(stack), key=lambda count: (count.over, count.x))


# capacity
def test_passing_nets_one_past_the_tracks():
    over = {count: worst(fanout_stack(count)).over for count in range(2, 12)}
    first = min(count for count, value in over.items() if value > 0)
    assert over[first] == 1 and over[first - 1] == 0

    placer.check_capacity("fan", fanout_stack(first - 1))
    stack = fanout_stack(first)
    column = min((count for count in placer.passing(stack) if count.over > 0), key=lambda count: count.x)
    with pytest.raises(prim.LayoutError) as error:
        placer.check_capacity("fan", stack)
    message = str(error.value)
    assert message.startswith(f"cell fan: {len(column.nets)} nets pass the column at x = {column.x} nm (")
    assert all(net in message for net in column.nets)
    assert f"which has {column.tracks} free Metal1 tracks" in message


def test_metal2_levels_carry_two_more():
    count = min(count for count in range(2, 14) if worst(fanout_stack(count)).over > 0)
    spare = len(frame.M2_LEVELS)
    placer.check_capacity("fan", fanout_stack(count + spare - 1), spare=spare)
    with pytest.raises(prim.LayoutError, match=r"free Metal1 tracks and 2 Metal2 levels"):
        placer.check_capacity("fan", fanout_stack(count + spare), spare=spare)


def test_tracks_at_a_contact_column():
    stack = fanout_stack(2)
    counts = {count.x: count for count in placer.passing(stack)}
    gate = counts[stack.gates[0]]
    [drain] = [t.x for t in stack.terminals if t.net == "Y0" and t.row == "nmos"]
    assert gate.tracks == len(frame.SLICE_TRACKS) - 1
    assert counts[drain].tracks == len(frame.SLICE_TRACKS) - 3


# crossings
def test_crossing_blocked_by_a_passing_net():
    stack = fanout_stack(3)
    crossing = dict(placer.crossings(stack))
    assert set(crossing) == {"Y0", "Y1", "Y2"}
    assert crossing["Y0"] == ()
    # at the gate of its own sink Y0 has ended, and Y1 still passes
    assert crossing["Y2"] == ("Y1",)
    assert placer.metal2_levels_needed(stack)


# orders
def stage_of(count):
    cell = fanout_cell(count)
    return cell, [prim.Column(cell.device(f"MN{k}"), cell.device(f"MP{k}")) for k in range(count)]


def test_every_order_up_to_the_limit():
    _, stage = stage_of(placer.MAX_EXHAUSTIVE)
    orders = placer.euler_orders(stage)
    assert len(orders) == len(list(itertools.permutations(range(placer.MAX_EXHAUSTIVE))))


def test_chains_one_past_the_limit():
    _, stage = stage_of(placer.MAX_EXHAUSTIVE + 1)
    orders = placer.euler_orders(stage)
    assert 0 < len(orders) <= placer.MAX_EXHAUSTIVE + 1
    assert all(sorted(order) == list(range(placer.MAX_EXHAUSTIVE + 1)) for order in orders)


@pytest.mark.parametrize("flip", [False, True])
def test_best_placement_in_either_order(flip):
    # the same two stages given in both orders: the ranking, not the input order, picks
    cell = fanout_cell(3)
    inverters = [prim.Column(cell.device(f"MN{k}"), cell.device(f"MP{k}")) for k in range(3)]
    sinks = [prim.Column(cell.device(f"MS{k}"), None) for k in range(3)]
    stages = [sinks, inverters] if flip else [inverters, sinks]
    best = placer.placements("fan", cell, stages)[0]
    ranks = [placer.rank(stack) for stack in placer.placements("fan", cell, stages, keep=100)]
    assert placer.rank(best) == min(ranks)


def test_a_fixed_stage_keeps_its_order():
    cell, stage = stage_of(4)
    order = [stage[2], stage[0], stage[3], stage[1]]
    stack = placer.placements("chain", cell, [placer.Fixed(order)])[0]
    assert [column for column, _ in stack.columns] == order
    assert placer.euler_orders(placer.Fixed(order)) == [(0, 1, 2, 3)]


def test_room_between_stages():
    cell = fanout_cell(3)
    inverters = [prim.Column(cell.device(f"MN{k}"), cell.device(f"MP{k}")) for k in range(3)]
    sinks = [prim.Column(cell.device(f"MS{k}"), None) for k in range(3)]
    stages = [placer.Fixed(inverters), placer.Fixed(sinks)]
    tight = placer.placements("fan", cell, stages)[0]
    roomy = placer.placements("fan", cell, stages, stage_gap=480)[0]
    gaps = [right - left for left, right in zip(tight.gates, tight.gates[1:])]
    wider = [right - left for left, right in zip(roomy.gates, roomy.gates[1:])]
    assert [b - a for a, b in zip(gaps, wider)] == [0, 0, 480, 0, 0]


@pytest.mark.parametrize("widen, message", [
    ({0: 485}, "485 nm after column 0 is not a non-negative multiple of 10 nm"),
    ({0: -10}, "-10 nm after column 0 is not a non-negative multiple of 10 nm"),
    ({5: 10}, "no gap after column 5 in a row of 6 columns")])
def test_room_that_cannot_be_given(widen, message):
    cell = fanout_cell(3)
    columns = [prim.Column(cell.device(f"MN{k}"), cell.device(f"MP{k}")) for k in range(3)]
    columns += [prim.Column(cell.device(f"MS{k}"), None) for k in range(3)]
    with pytest.raises(prim.LayoutError, match=message):
        prim.place("fan", cell, columns, widen=widen)


def test_no_room_inside_unshared_diffusion():
    # a series pair shares a node that nothing else touches, so it has no contact to widen
    cell = Circuit("nand", inputs=["A", "B"], outputs=["Y"], devices=[
        Device("MN1", "nmos", "Y", "A", "n1", 640), Device("MN2", "nmos", "n1", "B", "VSS", 640),
        Device("MP1", "pmos", "Y", "A", "VDD", 840), Device("MP2", "pmos", "Y", "B", "VDD", 840)]).check()
    columns = [prim.Column(cell.device("MN1"), cell.device("MP1")), prim.Column(cell.device("MN2"), cell.device("MP2"))]
    with pytest.raises(prim.LayoutError, match="gap after column 0 holds uncontacted diffusion"):
        prim.place("nand", cell, columns, widen={0: 100})


def test_device_wider_than_its_region():
    cell = Circuit("wide", inputs=["A"], outputs=["Y"], devices=[
        Device("MN1", "nmos", "Y", "A", "VSS", frame.NMOS_WIDTH_MAX + 5),
        Device("MP1", "pmos", "Y", "A", "VDD", 1120)]).check()
    with pytest.raises(prim.LayoutError, match=r"cell wide: MN1 is 965 nm wide, over the 960 nm of its region"):
        placer.placements("wide", cell, [[prim.Column(cell.device("MN1"), cell.device("MP1"))]])


# output spacing
def test_outputs_spread_a_pitch_apart():
    module = build.LOGIC_CELLS["ha_1"]
    cell = module.circuit()
    stack = placer.placements("ha_1", cell, module.stages(cell), build.min_sites(cell), outputs=cell.outputs)[0]
    assert placer.misalignment(stack, cell.outputs) < prim.CONTACTED_PITCH


def test_a_column_of_two_gates_fails():
    cell = Circuit("nokit", inputs=["A", "B"], outputs=["Y"], devices=[
        Device("MN1", "nmos", "Y", "A", "VSS", 740),
        Device("MP1", "pmos", "Y", "B", "VDD", 1120),
    ])
    column = prim.Column(cell.device("MN1"), cell.device("MP1"))
    with pytest.raises(prim.LayoutError, match="MN1 and MP1 share a gate column but their gates are A and B"):
        prim.place("nokit", cell, [column])


# orientation
def xor2_row(order):
    module = build.LOGIC_CELLS["xor2_1"]
    cell = module.circuit()
    [stage] = module.stages(cell)
    return cell, [stage[i] for i in order]


def widened_nets(sides):
    """Unshared ends of breaks and row ends, and nodes that the other row shares across a break."""
    found = []
    for row in prim.ROWS:
        for index, side in enumerate(sides):
            if side[row] and (index == 0 or not sides[index - 1][row]):
                found.append(side[row][0])
            if side[row] and (index == len(sides) - 1 or not sides[index + 1][row]):
                found.append(side[row][1])
    for left, right in zip(sides, sides[1:]):
        broken = [row for row in prim.ROWS if left[row] and right[row] and left[row][1] != right[row][0]]
        for row in prim.ROWS:
            if row in broken:
                found += [left[row][1], right[row][0]]
            elif broken and left[row] and right[row]:
                found.append(left[row][1])
    return found


def score(sides, outputs):
    nets = [net for net in widened_nets(sides) if net not in prim.RAILS]
    breaks = sum(1 for left, right in zip(sides, sides[1:]) for row in prim.ROWS
                 if left[row] and right[row] and left[row][1] != right[row][0])
    return breaks, sum(net in outputs for net in nets), sum(net not in outputs for net in nets)


def every_orientation(columns):
    for flips in itertools.product([(n, p) for n in (False, True) for p in (False, True)], repeat=len(columns)):
        yield [{row: (None if column.device(row) is None else
                      (column.device(row).source, column.device(row).drain) if flip
                      else (column.device(row).drain, column.device(row).source))
                for row, flip in zip(prim.ROWS, pair)} for column, pair in zip(columns, flips)]


@pytest.mark.parametrize("reverse", [False, True])
def test_break_kept_off_the_shared_output_drain(reverse):
    # the first optimum put the PMOS break between the AOI21's B and nor gates, across the NMOS drain
    # that they share on X, and widened it to the break pitch
    cell, columns = xor2_row((1, 0, 2, 3, 4))
    columns = columns[::-1] if reverse else columns
    sides = prim.orient(columns, cell.outputs)
    assert "X" not in widened_nets(sides)[4:]
    assert score(sides, cell.outputs)[:2] == (1, 1)
    [(left, right)] = [(left, right) for left, right in zip(sides, sides[1:])
                       if left["pmos"][1] != right["pmos"][0]]
    assert left["nmos"][1] == right["nmos"][0] == "VSS"


@pytest.mark.parametrize("order", list(itertools.permutations(range(5)))[::7])
def test_orientation_is_the_least_of_every_flip(order):
    cell, columns = xor2_row(order)
    best = min(score(sides, cell.outputs) for sides in every_orientation(columns))
    assert score(prim.orient(columns, cell.outputs), cell.outputs) == best


def test_fewest_breaks_before_the_output():
    # two breaks would leave X unshared twice, one break leaves it three times
    devices = [Device("MN1", "nmos", "X", "G1", "n1", 740), Device("MP1", "pmos", "p1", "G1", "VDD", 1120),
               Device("MN2", "nmos", "VSS", "G2", "X", 740), Device("MP2", "pmos", "X", "G2", "p2", 1120),
               Device("MN3", "nmos", "VSS", "G3", "X", 740)]
    columns = [prim.Column(devices[0], devices[1]), prim.Column(devices[2], devices[3]), prim.Column(devices[4])]
    every = [score(sides, ("X",)) for sides in every_orientation(columns)]
    assert min(every) == (1, 3, 3) and min(outputs for _, outputs, _ in every) == 2
    assert score(prim.orient(columns, ("X",)), ("X",)) == (1, 3, 3)
    assert placer.breaks(columns) == 1


def test_orientation_without_columns():
    assert prim.orient([], ("X",)) == []
    cell, _ = xor2_row(range(5))
    with pytest.raises(prim.LayoutError, match="cell xor2_1: no gate column to place"):
        prim.place("xor2_1", cell, [])
