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
CONT_PITCH = CONT + rule("cont_space")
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
VIA_M2_SIDE = rule("m2_via1_enclosure")
VIA_M2_END = rule("m2_via1_endcap")
M2_WIDTH = rule("m2_width")
STRIP = frame.STRIP_HALF_WIDTH
GATE_PAD = HALF_CONT + M1_ENDCAP


def box(layer, x0, y0, x1, y1):
    return (layer, (x0, y0, x1, y1))


def contact_ys(kind, width):
    count = frame.contact_rows(width)
    if count < 1:
        raise LayoutError(f"a {width} nm device has no room for a Cont")
    if kind == "nmos":
        return [frame.NMOS_BOTTOM + CONT_IN_ACTIV + k * CONT_PITCH for k in range(count)]
    return [frame.PMOS_TOP - CONT_IN_ACTIV - CONT - k * CONT_PITCH for k in range(count)]


def strip(x, kind, width, net):
    """Cont on a source or drain with its metal1, packed towards the rail."""
    ys = contact_ys(kind, width)
    shapes = [box("cont", x - HALF_CONT, y, x + HALF_CONT, y + CONT) for y in ys]
    low, high = min(ys), max(ys) + CONT
    # a strip alone must meet the metal1 area rule, so a short one grows away from its rail
    tall = -(-rule("m1_area") // (2 * STRIP) // 5) * 5
    if high - low < tall:
        if kind == "nmos":
            high = low + tall
        else:
            low = high - tall
    if net == "VSS" and kind == "nmos":
        low = frame.VSS_Y
    if net == "VDD" and kind == "pmos":
        high = frame.VDD_Y
    shapes.append(box("metal1", x - STRIP, low, x + STRIP, high))
    return shapes, (low, high)


def gate_contact(x, y):
    half = POLY_PAD // 2
    return [
        box("gatpoly", x - half, y - half, x + half, y + half),
        box("cont", x - HALF_CONT, y - HALF_CONT, x + HALF_CONT, y + HALF_CONT),
        box("metal1", x - GATE_PAD, y - frame.PAD_HEIGHT // 2, x + GATE_PAD, y + frame.PAD_HEIGHT // 2),
    ]


def via1(x, y):
    return [
        box("via1", x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA),
        box("metal1", x - HALF_VIA - VIA_M1_END, y - frame.PAD_HEIGHT // 2,
            x + HALF_VIA + VIA_M1_END, y + frame.PAD_HEIGHT // 2),
        box("metal2", x - HALF_VIA - VIA_M2_END, y - M2_WIDTH // 2, x + HALF_VIA + VIA_M2_END, y + M2_WIDTH // 2),
    ]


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


def _ends(column, flips):
    result = {}
    for row, flip in zip(ROWS, flips):
        device = column.device(row)
        if device is None:
            result[row] = None
        else:
            result[row] = (device.source, device.drain) if flip else (device.drain, device.source)
    return result


def orient(columns):
    """Flip each device so that neighbours share diffusion where they can.

    Dynamic programming over the columns, each row in two orientations; a
    break costs one, and the first optimum found is kept, so every run gives
    the same stack.
    """
    choices = [(flip_n, flip_p) for flip_n in (False, True) for flip_p in (False, True)]
    cost = [{choice: (0, None) for choice in choices}]
    for index in range(1, len(columns)):
        step = {}
        for choice in choices:
            here = _ends(columns[index], choice)
            best = None
            for previous, (total, _) in cost[index - 1].items():
                there = _ends(columns[index - 1], previous)
                breaks = sum(1 for row in ROWS if here[row] and there[row] and here[row][0] != there[row][1])
                if best is None or total + breaks < best[0]:
                    best = (total + breaks, previous)
            step[choice] = best
        cost.append(step)
    picked = [min(cost[-1], key=lambda choice: cost[-1][choice][0])]
    for index in range(len(columns) - 1, 0, -1):
        picked.append(cost[index][picked[-1]][1])
    picked.reverse()
    return [_ends(column, choice) for column, choice in zip(columns, picked)]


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


def place(name, circuit, columns, min_sites=1):
    """X of every gate and diffusion contact of a row of columns."""
    for column in columns:
        for device, limit in ((column.nmos, frame.NMOS_WIDTH_MAX), (column.pmos, frame.PMOS_WIDTH_MAX)):
            if device is not None and device.width > limit:
                raise LayoutError(f"cell {name}: {device.name} is {device.width} nm wide, over the "
                                  f"{limit} nm of its region; draw it as parallel fingers")
    internal = internal_nets(circuit)
    sides = orient(columns)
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

    first = frame.EDGE_ACTIV + GATE_TO_CONT + CONT_TO_ACTIV_END
    gates = [first]
    for gap in gaps:
        gates.append(gates[-1] + gap)
    used = gates[-1] + GATE_TO_CONT + CONT_TO_ACTIV_END + frame.EDGE_ACTIV
    sites = max(min_sites, frame.sites_for(used))
    width = frame.cell_width(sites)
    shift = (width - used) // 2 // 5 * 5
    gates = [x + shift for x in gates]

    terminals = []
    for row in ROWS:
        for index in range(len(columns)):
            side = sides[index][row]
            if side is None:
                continue
            if index == 0 or sides[index - 1][row] is None:
                terminals.append(Terminal(side[0], "diffusion", gates[index] - GATE_TO_CONT, row))
            if index == len(columns) - 1 or sides[index + 1][row] is None:
                terminals.append(Terminal(side[1], "diffusion", gates[index] + GATE_TO_CONT, row))
        for index, slot in enumerate(slots):
            entry = slot[row]
            if entry[0] == "shared":
                terminals.append(Terminal(entry[1], "diffusion", (gates[index] + gates[index + 1]) // 2, row))
            elif entry[0] == "break":
                terminals.append(Terminal(entry[1], "diffusion", gates[index] + GATE_TO_CONT, row))
                terminals.append(Terminal(entry[2], "diffusion", gates[index + 1] - GATE_TO_CONT, row))
    for terminal in terminals:
        if terminal.x % 5:
            raise LayoutError(f"cell {name}: contact at {terminal.x} nm is off the grid")
        left = max((i for i, x in enumerate(gates) if x < terminal.x), default=None)
        right = min((i for i, x in enumerate(gates) if x > terminal.x), default=None)
        widths = [columns[i].device(terminal.row).width for i in (left, right)
                  if i is not None and columns[i].device(terminal.row) is not None
                  and terminal.net in columns[i].device(terminal.row).diffusion()]
        terminal.width = min(widths)
    for index, column in enumerate(columns):
        terminals.append(Terminal(column.gate, "gate", gates[index]))
    return Stack(gates, width, sites, terminals, list(zip(columns, sides)))


def step(left_gate, right_gate, left_width, right_width):
    """Where two devices of shared diffusion meet: the wider one keeps Act.c beyond its gate."""
    if left_width == right_width:
        return (left_gate + right_gate) // 2
    reach = HALF_GATE + rule("act_extension")
    return left_gate + reach if left_width > right_width else right_gate - reach


def stack_shapes(stack):
    """Activ and poly of a placed stack; contacts come with the router's strips."""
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
    middle = frame.channel()[1]
    half_pad = POLY_PAD // 2
    for index, (column, _) in enumerate(stack.columns):
        x = stack.gates[index]
        low = frame.POLY_LOW if column.nmos else middle - half_pad
        high = frame.POLY_HIGH if column.pmos else middle + half_pad
        shapes.append(box("gatpoly", x - HALF_GATE, low, x + HALF_GATE, high))
    return shapes


def channel_density(stack):
    """Most open nets that cross any x of the channel."""
    spans = {}
    for terminal in stack.terminals:
        if terminal.net not in ("VDD", "VSS"):
            spans.setdefault(terminal.net, []).append(terminal.x)
    intervals = [(min(xs), max(xs)) for xs in spans.values() if len(xs) > 1]
    points = sorted({x for interval in intervals for x in interval})
    best = 0
    for left, right in zip(points, points[1:]):
        middle = (left + right) / 2
        best = max(best, sum(1 for low, high in intervals if low < middle < high))
    return best


def candidate_stacks(name, circuit, columns, min_sites=1):
    """Placements of the columns, narrowest and least dense first."""
    if len(columns) > 7:
        orders = [tuple(range(len(columns)))]
    else:
        orders = list(itertools.permutations(range(len(columns))))
    stacks = []
    for order in orders:
        stack = place(name, circuit, [columns[index] for index in order], min_sites)
        stack.order = order
        stacks.append((stack.sites, channel_density(stack), order, stack))
    stacks.sort(key=lambda item: item[:3])
    return [item[3] for item in stacks]
