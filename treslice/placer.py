import itertools
from dataclasses import dataclass

from . import primitives as prim
from . import template as frame

MAX_EXHAUSTIVE = 7
SWAP_ROUNDS = 3
DESCENT_ROUNDS = 2
KEEP = 24
RAILS = ("VDD", "VSS")


@dataclass(frozen=True)
class Passing:
    x: int
    nets: tuple
    tracks: int

    @property
    def over(self):
        return len(self.nets) - self.tracks


def passing(stack):
    """Nets that must pass each gate and contact column, with the Metal1 tracks left there.

    Every column loses the gate-pad track, and a contact column also one track
    for each source or drain that it holds.
    """
    spans, here = {}, {}
    for terminal in stack.terminals:
        if terminal.net in RAILS:
            continue
        spans.setdefault(terminal.net, []).append(terminal.x)
    for terminal in stack.terminals:
        if terminal.kind == "diffusion":
            here.setdefault(terminal.x, []).append(terminal.row)
        here.setdefault(terminal.x, [])
    result = []
    for x in sorted(here):
        nets = tuple(sorted(net for net, xs in spans.items() if min(xs) < x < max(xs) and x not in xs))
        tracks = len(frame.SLICE_TRACKS) - 1 - len(set(here[x]))
        result.append(Passing(x, nets, tracks))
    return result


def rank(stack, outputs=()):
    counts = passing(stack)
    over = sum(max(0, count.over) for count in counts)
    worst = max(count.over for count in counts)
    return (over, stack.sites, worst, sum(len(count.nets) for count in counts), misalignment(stack, outputs))


def misalignment(stack, outputs):
    """How far, in nm, the drains of consecutive outputs lie from SLICE_PITCH_TRACKS tracks apart."""
    centres = [prim.drain_centre(stack.terminals, net) for net in outputs]
    target = frame.SLICE_PITCH_TRACKS * frame.M2_PITCH
    return sum(abs(right - left - target) for left, right in zip(centres, centres[1:]))


def check_capacity(name, stack, spare=0):
    """Fail where more nets pass a column than its Metal1 tracks and `spare` Metal2 levels carry."""
    for count in passing(stack):
        if count.over > spare:
            raise prim.LayoutError(
                f"cell {name}: {len(count.nets)} nets pass the column at x = {count.x} nm "
                f"({', '.join(count.nets)}), which has {count.tracks} free Metal1 tracks"
                + (f" and {spare} Metal2 levels" if spare else ""))


def crossings(stack):
    """Drain nets with terminals in both rows, each with the least set of other nets that pass a column
    of its span. A net crossing there cuts every Metal1 track of the column, so those nets need Metal2."""
    counts = passing(stack)
    found = []
    for net in sorted({t.net for t in stack.terminals if t.kind == "diffusion"} - set(RAILS)):
        rows = {t.row for t in stack.terminals if t.net == net and t.kind == "diffusion"}
        if len(rows) < 2:
            continue
        xs = [t.x for t in stack.terminals if t.net == net]
        blocked = min((tuple(other for other in count.nets if other != net) for count in counts
                       if min(xs) <= count.x <= max(xs)), key=lambda nets: (len(nets), nets))
        found.append((net, blocked))
    return found


def metal2_levels_needed(stack):
    """Whether the count of passing nets shows that Metal1 cannot carry the cell."""
    return any(count.over > 0 for count in passing(stack)) or any(blocked for _, blocked in crossings(stack))


def breaks(columns):
    """Diffusion breaks of a row of columns in its best orientation."""
    sides = prim.orient(columns)
    count = 0
    for left, right in zip(sides, sides[1:]):
        for row in prim.ROWS:
            if left[row] and right[row] and left[row][1] != right[row][0]:
                count += 1
    return count


class Fixed(list):
    """A stage whose columns keep the given order."""


def euler_orders(stage):
    """Orders of a stage's columns with the fewest diffusion breaks: every order up to
    MAX_EXHAUSTIVE columns, else a greedy chain from each start. A Fixed stage has its own order only."""
    count = len(stage)
    if isinstance(stage, Fixed):
        return [tuple(range(count))]
    if count <= MAX_EXHAUSTIVE:
        orders = list(itertools.permutations(range(count)))
    else:
        orders = [chain(stage, start) for start in range(count)]
    scored = [(breaks([stage[i] for i in order]), order) for order in orders]
    fewest = min(score for score, _ in scored)
    return [order for score, order in scored if score == fewest]


def chain(stage, start):
    order = [start]
    left = [i for i in range(len(stage)) if i != start]
    while left:
        best = min(left, key=lambda i: (breaks([stage[j] for j in order] + [stage[i]]), i))
        order.append(best)
        left.remove(best)
    return tuple(order)


def placements(name, circuit, stages, min_sites=1, keep=KEEP, outputs=(), stage_gap=0):
    """Placements of a cell's stages, best first by the count of passing nets, then width.

    Stages keep the given left-to-right order. Each stage in turn takes its
    best order with the others fixed: every fewest-break order of a stage of
    up to MAX_EXHAUSTIVE columns, else a fixed number of pairwise swaps.
    stage_gap in nm is added between neighbouring stages.
    """
    seen = {}

    def evaluate(orders):
        key = tuple(orders)
        if key not in seen:
            stack = arrange(name, circuit, stages, key, min_sites, outputs, stage_gap)
            seen[key] = (rank(stack, outputs), key, stack)
        return seen[key]

    candidates = [euler_orders(stage) for stage in stages]
    current = [options[0] for options in candidates]
    for _ in range(DESCENT_ROUNDS):
        for index, stage in enumerate(stages):
            if len(stage) <= MAX_EXHAUSTIVE or isinstance(stage, Fixed):
                trials = candidates[index]
                best = min(evaluate(current[:index] + [order] + current[index + 1:]) for order in trials)
                current[index] = best[1][index]
            else:
                current[index] = swapped(evaluate, current, index)
    ranked = sorted(seen.values())
    return [stack for _, _, stack in ranked[:keep]]


def arrange(name, circuit, stages, orders, min_sites=1, outputs=(), stage_gap=0):
    """The stack of the stages with their columns in the given orders, one tuple of column indices a stage."""
    ends = list(itertools.accumulate(len(stage) for stage in stages))[:-1]
    widen = {end - 1: stage_gap for end in ends} if stage_gap else None
    columns = [stage[i] for stage, order in zip(stages, orders) for i in order]
    stack = prim.place(name, circuit, columns, min_sites, outputs, widen)
    stack.order = tuple(orders)
    return stack


def swapped(evaluate, current, index):
    order = list(current[index])
    best = evaluate(current)
    for _ in range(SWAP_ROUNDS):
        for i, j in itertools.combinations(range(len(order)), 2):
            trial = list(order)
            trial[i], trial[j] = trial[j], trial[i]
            result = evaluate(current[:index] + [tuple(trial)] + current[index + 1:])
            if result < best:
                best, order = result, trial
    return tuple(order)
