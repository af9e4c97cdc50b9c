import itertools
from dataclasses import dataclass, field

from . import template as frame
from .rules import value as rule


class LayoutError(ValueError):
    pass


@dataclass
class Shapes:
    name: str
    width: int
    rects: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)

    def add(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for coordinate in (x0, y0, x1, y1):
            if coordinate % 5:
                raise LayoutError(f"cell {self.name}: {layer} edge at {coordinate} nm is off the 5 nm grid")
        self.rects.setdefault(layer, []).append((x0, y0, x1, y1))

    def add_all(self, shapes):
        for layer, box in shapes:
            self.add(layer, *box)

    def pin(self, net, layer, x0, y0, x1, y1):
        self.add(layer, x0, y0, x1, y1)
        self.add(layer + "_pin", x0, y0, x1, y1)
        self.pins.setdefault(net, []).append((layer, (x0, y0, x1, y1)))
        self.labels.append((layer + "_text", net, (x0 + x1) // 2 // 5 * 5, (y0 + y1) // 2 // 5 * 5))


# derived pitches
CONT = rule("cont_size")
HALF_CONT = CONT // 2
GATE = rule("poly_width")
HALF_GATE = GATE // 2
CONT_IN_ACTIV = rule("cont_active_enclosure")
POLY_PAD = CONT + 2 * rule("cont_poly_enclosure")
GATE_TO_CONT = HALF_GATE + rule("diff_cont_gate_space") + HALF_CONT
CONTACTED_PITCH = 2 * GATE_TO_CONT
UNCONTACTED_PITCH = POLY_PAD + rule("poly_space")
CONT_TO_ACTIV_END = HALF_CONT + CONT_IN_ACTIV
BREAK_PITCH = 2 * (GATE_TO_CONT + CONT_TO_ACTIV_END) + rule("act_space")
M1_WIDTH = rule("m1_width")
M1_ENDCAP = rule("m1_cont_endcap")
VIA = rule("via1_size")
HALF_VIA = VIA // 2
VIA_M1_END = rule("via1_m1_endcap")
VIA_M2_END = rule("m2_via1_endcap")
M2_WIDTH = rule("m2_width")
PAD_SHIFT = frame.M1_PITCH - GATE_TO_CONT
# the room between the two horizontal Metal2 levels, at M2.b from each
LEVELS_LOW = frame.M2_LEVELS[0] + M2_WIDTH // 2 + rule("m2_space")
LEVELS_HIGH = frame.M2_LEVELS[1] - M2_WIDTH // 2 - rule("m2_space")
SPREAD_MAX = 2 * (HALF_CONT + M1_ENDCAP + rule("m1_space") + M1_WIDTH // 2 - GATE_TO_CONT)


def box(layer, x0, y0, x1, y1):
    return (layer, (x0, y0, x1, y1))


def site_ys(row, width):
    """Slice tracks where a Cont fits on a source or drain of this width, nearest the rail first."""
    if row == "nmos":
        low, high = frame.NMOS_BOTTOM, frame.NMOS_BOTTOM + width
    else:
        low, high = frame.PMOS_TOP - width, frame.PMOS_TOP
    ys = [y for y in frame.SLICE_TRACKS
          if y - HALF_CONT - CONT_IN_ACTIV >= low and y + HALF_CONT + CONT_IN_ACTIV <= high]
    if not ys:
        raise LayoutError(f"a {width} nm {row} has no slice track with room for a Cont")
    return ys if row == "nmos" else ys[::-1]


def contact(x, y):
    return box("cont", x - HALF_CONT, y - HALF_CONT, x + HALF_CONT, y + HALF_CONT)


def site_metal(x, y):
    """Metal1 over a Cont on a track, its endcaps to the sides."""
    return box("metal1", x - HALF_CONT - M1_ENDCAP, y - M1_WIDTH // 2, x + HALF_CONT + M1_ENDCAP, y + M1_WIDTH // 2)


def gate_pad(x, y, shifted):
    """Poly pad, Cont and Metal1 of a gate contact; a pad moved off its gate keeps its endcaps above and
    below, so that a wire can pass at M1.b beside it."""
    half = POLY_PAD // 2
    if shifted:
        metal = box("metal1", x - M1_WIDTH // 2, y - HALF_CONT - M1_ENDCAP, x + M1_WIDTH // 2, y + HALF_CONT + M1_ENDCAP)
    else:
        metal = site_metal(x, y)
    return [box("gatpoly", x - half, y - half, x + half, y + half), contact(x, y), metal]


def via_stack(x, y):
    """Via1 with its Metal1 endcaps to the sides and its Metal2 endcaps above and below."""
    half_m1 = HALF_VIA + rule("via1_m1_enclosure")
    half_m2 = HALF_VIA + VIA_M2_END
    return [
        box("via1", x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA),
        box("metal1", x - HALF_VIA - VIA_M1_END, y - half_m1, x + HALF_VIA + VIA_M1_END, y + half_m1),
        box("metal2", x - M2_WIDTH // 2, y - half_m2, x + M2_WIDTH // 2, y + half_m2),
    ]


def pin_stack(x, y):
    """Via1 of a pin under a Metal2 rectangle PIN_MIN_HEIGHT tall, centred on the Via1 where the Metal2 band
    allows it and moved into the band on the lowest and highest slice tracks. Where the Via1 allows, the
    rectangle lies between the two horizontal Metal2 levels, so that a level passes its track."""
    half = frame.PIN_MIN_HEIGHT // 2
    low = min(max(y - half, frame.METAL2_BAND_LOW), frame.METAL2_BAND_HIGH - frame.PIN_MIN_HEIGHT)
    reach = HALF_VIA + VIA_M2_END
    if LEVELS_LOW <= y - reach and y + reach <= LEVELS_HIGH:
        low = min(max(low, LEVELS_LOW), LEVELS_HIGH - frame.PIN_MIN_HEIGHT)
    via, metal1, _ = via_stack(x, y)
    return [via, metal1, box("metal2", x - frame.PIN_WIDTH // 2, low, x + frame.PIN_WIDTH // 2,
                             low + frame.PIN_MIN_HEIGHT)]


def outside_band(box):
    """True for a Metal2 box that leaves the Metal2 band."""
    return box[1] < frame.METAL2_BAND_LOW or box[3] > frame.METAL2_BAND_HIGH


def frame_layers(shapes, wells=True):
    width = shapes.width
    half_rail = frame.RAIL_WIDTH // 2
    shapes.pin("VSS", "metal1", 0, frame.VSS_Y - half_rail, width, frame.VSS_Y + half_rail)
    shapes.pin("VDD", "metal1", 0, frame.VDD_Y - half_rail, width, frame.VDD_Y + half_rail)
    if wells:
        shapes.add("nwell", -frame.NWELL_OVERHANG, frame.NWELL_BOTTOM, width + frame.NWELL_OVERHANG, frame.NWELL_TOP)
        shapes.add("psd", -frame.PSD_OVERHANG, frame.PSD_BOTTOM, width + frame.PSD_OVERHANG, frame.PSD_TOP)
        # pSD under VSS as in every kit cell, so a row holds one pSD strip there
        cover = frame.PSD_TIE_COVER
        shapes.add("psd", -frame.PSD_OVERHANG, frame.VSS_Y - cover, width + frame.PSD_OVERHANG, frame.VSS_Y + cover)
    shapes.add("boundary", 0, 0, width, frame.ROW_HEIGHT)


def ties(shapes, x0, x1):
    """Substrate tie under VSS and NWell tie under VDD, Cont on the kit's grid."""
    half = frame.TIE_HALF_HEIGHT
    shapes.add("activ", x0, frame.VSS_Y - half, x1, frame.VSS_Y + half)
    shapes.add("activ", x0, frame.VDD_Y - half, x1, frame.VDD_Y + half)
    cover = frame.PSD_TIE_COVER
    # a lone tap between slices with no pSD under VSS must still meet the pSD area rule
    need = -(-rule("psd_area") // (2 * cover))
    overhang = max(frame.PSD_OVERHANG, -(-(need - (x1 - x0)) // 2 // 5) * 5)
    shapes.add("psd", x0 - overhang, frame.VSS_Y - cover, x1 + overhang, frame.VSS_Y + cover)
    x = x0 + frame.TIE_CONT_OFFSET
    while x + CONT + frame.TIE_CONT_OFFSET <= x1 + CONT:
        for y in (frame.VSS_Y, frame.VDD_Y):
            shapes.add("cont", x, y - HALF_CONT, x + CONT, y + HALF_CONT)
        x += frame.TIE_CONT_PITCH


@dataclass
class Column:
    """One gate column: an NMOS and/or a PMOS on one poly line."""
    nmos: object = None
    pmos: object = None

    @property
    def gate(self):
        return (self.nmos or self.pmos).gate

    def device(self, row):
        return self.nmos if row == "nmos" else self.pmos


@dataclass
class Terminal:
    net: str
    kind: str
    x: int
    row: str = ""
    width: int = 0


ROWS = ("nmos", "pmos")
RAILS = ("VDD", "VSS")


def _ends(column, flips):
    result = {}
    for row, flip in zip(ROWS, flips):
        device = column.device(row)
        if device is None:
            result[row] = None
        else:
            result[row] = (device.source, device.drain) if flip else (device.drain, device.source)
    return result


def orient(columns, outputs=()):
    """Flip each device so that neighbours share diffusion where they can.

    Dynamic programming over the columns, each row in two orientations. The
    fewest breaks come first. Among orientations with as many breaks, the one
    that leaves the fewest output nets, and then the fewest other signal nets,
    on a widened diffusion is taken: the unshared ends of each break and of
    each row end, and a node that the other row shares across a break, which
    the break widens to the break pitch. Rails count nothing there. The first
    optimum found is kept, so every run gives the same stack.
    """
    if not columns:
        return []
    choices = [(flip_n, flip_p) for flip_n in (False, True) for flip_p in (False, True)]
    outputs = set(outputs)

    def widened(nets):
        nets = [net for net in nets if net is not None and net not in RAILS]
        return (0, sum(1 for net in nets if net in outputs), sum(1 for net in nets if net not in outputs))

    def row_end(column, choice, side):
        ends = _ends(column, choice)
        return widened([ends[row][side] for row in ROWS if ends[row]])

    def gap(there, here):
        breaks, loose, shared = 0, [], []
        for row in ROWS:
            left, right = there[row], here[row]
            if left and right and left[1] != right[0]:
                breaks += 1
                loose += [left[1], right[0]]
            elif left and right:
                shared.append(left[1])
            else:
                loose += [left[1] if left else None, right[0] if right else None]
        return _add((breaks, 0, 0), widened(loose + (shared if breaks else [])))

    cost = [{choice: (row_end(columns[0], choice, 0), None) for choice in choices}]
    for index in range(1, len(columns)):
        step = {}
        for choice in choices:
            here = _ends(columns[index], choice)
            best = None
            for previous, (total, _) in cost[index - 1].items():
                there = _ends(columns[index - 1], previous)
                trial = _add(total, gap(there, here))
                if best is None or trial < best[0]:
                    best = (trial, previous)
            step[choice] = best
        cost.append(step)
    last = columns[-1]
    picked = [min(choices, key=lambda choice: _add(cost[-1][choice][0], row_end(last, choice, 1)))]
    for index in range(len(columns) - 1, 0, -1):
        picked.append(cost[index][picked[-1]][1])
    picked.reverse()
    return [_ends(column, choice) for column, choice in zip(columns, picked)]


def _add(first, second):
    return tuple(a + b for a, b in zip(first, second))


def internal_nets(circuit):
    """Diffusion nets shared by exactly two devices of one kind and nothing else."""
    counts = {}
    gates = {device.gate for device in circuit.devices}
    for device in circuit.devices:
        for net in device.diffusion():
            counts.setdefault(net, []).append(device.kind)
    ports = set(circuit.ports)
    return {net for net, kinds in counts.items()
            if net not in ports and net not in gates and len(kinds) == 2 and kinds[0] == kinds[1]}


@dataclass
class Stack:
    gates: list
    width: int
    sites: int
    terminals: list
    columns: list
    order: tuple = ()


def place(name, circuit, columns, min_sites=1, outputs=(), widen=None):
    """X of every gate and diffusion contact of a row of columns.

    Outputs listed most significant first are spread to lie SLICE_PITCH_TRACKS
    Metal2 tracks apart where the row is short of that, and the slack of a
    wider cell spreads the other contacted gaps. widen maps the index of a gap
    (after that column) to extra room in nm, for wires between stages.
    """
    if not columns:
        raise LayoutError(f"cell {name}: no gate column to place")
    for column in columns:
        if column.nmos and column.pmos and column.nmos.gate != column.pmos.gate:
            raise LayoutError(f"cell {name}: {column.nmos.name} and {column.pmos.name} share a gate column but "
                              f"their gates are {column.nmos.gate} and {column.pmos.gate}")
        for device, limit in ((column.nmos, frame.NMOS_WIDTH_MAX), (column.pmos, frame.PMOS_WIDTH_MAX)):
            if device is not None and device.width > limit:
                raise LayoutError(f"cell {name}: {device.name} is {device.width} nm wide, over the "
                                  f"{limit} nm of its region; draw it as parallel fingers")
    internal = internal_nets(circuit)
    sides = orient(columns, circuit.outputs)
    gaps, slots = [], []
    for index in range(len(columns) - 1):
        need, slot = 0, {}
        for row in ROWS:
            left, right = sides[index][row], sides[index + 1][row]
            if left and right and left[1] == right[0]:
                kind = "none" if left[1] in internal else "shared"
                need = max(need, UNCONTACTED_PITCH if kind == "none" else CONTACTED_PITCH)
                slot[row] = (kind, left[1])
            elif left and right:
                need = max(need, BREAK_PITCH)
                slot[row] = ("break", left[1], right[0])
            else:
                need = max(need, CONTACTED_PITCH)
                slot[row] = ("ends", left[1] if left else None, right[0] if right else None)
        gaps.append(need)
        slots.append(slot)
    for index, extra in sorted((widen or {}).items()):
        if extra % 10 or extra < 0:
            raise LayoutError(f"cell {name}: extra room of {extra} nm after column {index} is not a "
                              "non-negative multiple of 10 nm")
        if not 0 <= index < len(gaps):
            raise LayoutError(f"cell {name}: no gap after column {index} in a row of {len(columns)} columns")
        if any(entry[0] == "none" for entry in slots[index].values()):
            raise LayoutError(f"cell {name}: the gap after column {index} holds uncontacted diffusion, "
                              "which cannot be widened")
        gaps[index] += extra
    contacted = [index for index, slot in enumerate(slots) if any(entry[0] != "none" for entry in slot.values())]

    # outputs P tracks apart
    first = frame.EDGE_ACTIV + GATE_TO_CONT + CONT_TO_ACTIV_END
    ends = GATE_TO_CONT + CONT_TO_ACTIV_END + frame.EDGE_ACTIV
    between = set()
    target = frame.SLICE_PITCH_TRACKS * frame.M2_PITCH
    for left_net, right_net in zip(outputs, outputs[1:]):
        gates = positions(first, gaps)
        left_x = output_x(left_net, gates, sides, slots)
        right_x = output_x(right_net, gates, sides, slots)
        inside = [index for index in contacted if left_x < (gates[index] + gates[index + 1]) / 2 < right_x]
        short = target - (right_x - left_x)
        if inside and short > 0:
            between.update(inside)
            extra = -(-short // len(inside) // 10) * 10
            for index in inside:
                gaps[index] += extra

    # slack of a wide cell spreads the other contacted gaps, so that a drain can cross between unmoved pads
    sites = max(min_sites, frame.sites_for(first + sum(gaps) + ends))
    width = frame.cell_width(sites)
    spread = [index for index in contacted if index not in between]
    if spread:
        spare = width - (first + sum(gaps) + ends)
        extra = min(SPREAD_MAX, spare // len(spread) // 10 * 10)
        for index in spread:
            gaps[index] += extra
    gates = positions(first, gaps)
    used = gates[-1] + ends
    shift = (width - used) // 2 // 5 * 5
    gates = [x + shift for x in gates]
    terminals = row_terminals(columns, sides, slots, gates)
    for terminal in terminals:
        if terminal.x % 5:
            raise LayoutError(f"cell {name}: contact at {terminal.x} nm is off the grid")
    for index, column in enumerate(columns):
        terminals.append(Terminal(column.gate, "gate", gates[index]))
    return Stack(gates, width, sites, terminals, list(zip(columns, sides)))


def positions(first, gaps):
    gates = [first]
    for gap in gaps:
        gates.append(gates[-1] + gap)
    return gates


def drain_centre(terminals, net):
    """Mean x of a net's sources and drains."""
    xs = [terminal.x for terminal in terminals if terminal.net == net and terminal.kind == "diffusion"]
    return sum(xs) // len(xs) if xs else 0


def output_x(net, gates, sides, slots):
    return drain_centre(row_terminals(None, sides, slots, gates), net)


def row_terminals(columns, sides, slots, gates):
    """Source and drain contacts of a placed row, with the width of the narrower device on each."""
    terminals = []
    for row in ROWS:
        for index in range(len(gates)):
            side = sides[index][row]
            if side is None:
                continue
            if index == 0 or sides[index - 1][row] is None:
                terminals.append(Terminal(side[0], "diffusion", gates[index] - GATE_TO_CONT, row))
            if index == len(gates) - 1 or sides[index + 1][row] is None:
                terminals.append(Terminal(side[1], "diffusion", gates[index] + GATE_TO_CONT, row))
        for index, slot in enumerate(slots):
            entry = slot[row]
            if entry[0] == "shared":
                terminals.append(Terminal(entry[1], "diffusion", (gates[index] + gates[index + 1]) // 2, row))
            elif entry[0] == "break":
                terminals.append(Terminal(entry[1], "diffusion", gates[index] + GATE_TO_CONT, row))
                terminals.append(Terminal(entry[2], "diffusion", gates[index + 1] - GATE_TO_CONT, row))
    if columns is None:
        return terminals
    for terminal in terminals:
        left = max((i for i, x in enumerate(gates) if x < terminal.x), default=None)
        right = min((i for i, x in enumerate(gates) if x > terminal.x), default=None)
        widths = [columns[i].device(terminal.row).width for i in (left, right)
                  if i is not None and columns[i].device(terminal.row) is not None
                  and terminal.net in columns[i].device(terminal.row).diffusion()]
        terminal.width = min(widths)
    return terminals


def step(left_gate, right_gate, left_width, right_width):
    """Where two devices of shared diffusion meet: the wider one keeps Act.c beyond its gate."""
    if left_width == right_width:
        return (left_gate + right_gate) // 2
    reach = HALF_GATE + rule("act_extension")
    return left_gate + reach if left_width > right_width else right_gate - reach


def active_shapes(stack):
    shapes = []
    for row in ROWS:
        for index, (column, sides) in enumerate(stack.columns):
            device = column.device(row)
            if device is None:
                continue
            x = stack.gates[index]
            left = x - GATE_TO_CONT - CONT_TO_ACTIV_END
            right = x + GATE_TO_CONT + CONT_TO_ACTIV_END
            before = stack.columns[index - 1][1][row] if index > 0 else None
            after = stack.columns[index + 1][1][row] if index + 1 < len(stack.columns) else None
            if before and before[1] == sides[row][0]:
                left = step(stack.gates[index - 1], x, stack.columns[index - 1][0].device(row).width, device.width)
            if after and after[0] == sides[row][1]:
                right = step(x, stack.gates[index + 1], device.width, stack.columns[index + 1][0].device(row).width)
            if row == "nmos":
                y0, y1 = frame.NMOS_BOTTOM, frame.NMOS_BOTTOM + device.width
            else:
                y0, y1 = frame.PMOS_TOP - device.width, frame.PMOS_TOP
            shapes.append(box("activ", left, y0, right, y1))
    return shapes


def gate_line(stack, index):
    """Gate poly of one column from the end cap below its NMOS to the one above its PMOS; a column with
    one device reaches the gate-pad track."""
    column = stack.columns[index][0]
    x = stack.gates[index]
    half_pad = POLY_PAD // 2
    low = frame.POLY_LOW if column.nmos else frame.PAD_Y - half_pad
    high = frame.POLY_HIGH if column.pmos else frame.PAD_Y + half_pad
    return box("gatpoly", x - HALF_GATE, low, x + HALF_GATE, high)
