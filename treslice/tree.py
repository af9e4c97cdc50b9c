import argparse
import functools
import itertools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import networkx as nx

from . import liberty

GENERATOR = "treslice.tree"
ROOT = Path(__file__).resolve().parents[1]
MIN_WIDTH = 2
MAX_WIDTH = 32
DADDA = (2, 3, 4, 6, 9, 13, 19, 28, 42)

TYPICAL = liberty.TYPICAL
# the Verilog delays' table point: input slew in ns, output load in pF
POINT = (0.0966, 0.0234)
LEF = ROOT / "lef"


@dataclass(frozen=True)
class Counter:
    name: str
    cell: str
    inputs: int
    outputs: int
    area: int

    def count(self, bits):
        """Output bits, least significant first, of the count of ones."""
        total = sum(bits)
        return [(total >> k) & 1 for k in range(self.outputs)]


# area is the kit composition's in 0.001 um2, a fixed table so that a plan never changes when a
# counter is drawn; whole numbers keep sums of equal area equal (c53 + ha against c43 + fa)
COUNTERS = {
    "c73": Counter("c73", "c73_1", 7, 3, 221357),
    "c53": Counter("c53", "c53_1", 5, 3, 121565),
    "c43": Counter("c43", "c43_1", 4, 3, 94349),
    "fa": Counter("fa", "fa_1", 3, 2, 50803),
    "ha": Counter("ha", "ha_1", 2, 2, 23587),
}
STRATEGIES = {"conventional": ("fa", "ha"), "compressor": ("c73", "c53", "c43", "fa", "ha")}


class PlanError(ValueError):
    pass


def check_width(width):
    if isinstance(width, bool) or not isinstance(width, int):
        raise PlanError(f"operand width {width!r} is not a whole number")
    if not MIN_WIDTH <= width <= MAX_WIDTH:
        raise PlanError(f"operand width {width} is outside {MIN_WIDTH} to {MAX_WIDTH}")
    return width


def check_strategy(strategy):
    if strategy not in STRATEGIES:
        raise PlanError(f"no strategy {strategy!r}; the strategies are {', '.join(STRATEGIES)}")
    return strategy


def counter(name):
    if name not in COUNTERS:
        raise PlanError(f"no counter {name!r}; the counters are {', '.join(COUNTERS)}")
    return COUNTERS[name]


def counter_set(names, strategy="compressor"):
    """The counters a plan may use, in the fixed order of COUNTERS whatever order they are given in."""
    check_strategy(strategy)
    if names is None:
        return STRATEGIES[strategy]
    if isinstance(names, str):
        names = [name.strip() for name in names.split(",")]
    names = list(names)
    if not names or names == [""]:
        raise PlanError("the counter set is empty; name counters from " + ", ".join(COUNTERS))
    for name in names:
        counter(name)
    chosen = tuple(name for name in COUNTERS if name in names)
    # dadda's rule, which every stage falls back on, and the last stages need both
    for name, kind in (("ha", "two-input"), ("fa", "three-input")):
        if name not in chosen:
            raise PlanError(f"the counter set {','.join(names)} has no {kind} counter ({name}), "
                            f"which Dadda's rule needs")
    others = [name for name in chosen if name not in STRATEGIES[strategy]]
    if others:
        raise PlanError(f"the {strategy} strategy uses {', '.join(STRATEGIES[strategy])} only, "
                        f"not {', '.join(others)}")
    return chosen


def heights(width):
    """Partial-product bits in each column of an unsigned width x width product."""
    check_width(width)
    return [min(j + 1, 2 * width - 1 - j) for j in range(2 * width - 1)]


def cover(bits, names):
    """The counters that cover one column of `bits` bits, the rest passed, with the fewest bits into the
    next stage. Ties go to fewer counters, then to outputs of lower weight, then to the order of `names`."""
    options = [counter(name) for name in names]
    best = None
    for choice in _choices(bits, options):
        used = sum(item.inputs for item in choice)
        out = sum(item.outputs for item in choice) + bits - used
        weight = sum(sum(range(item.outputs)) for item in choice)
        rank = (out, len(choice), weight, [names.index(item.name) for item in choice])
        if best is None or rank < best[0]:
            best = (rank, choice)
    return list(best[1])


def _choices(bits, options, start=0, reducing=True):
    yield ()
    for index in range(start, len(options)):
        item = options[index]
        if item.inputs <= bits and (item.outputs < item.inputs or not reducing):
            for rest in _choices(bits - item.inputs, options, index, reducing):
                yield (item,) + rest


@functools.lru_cache(maxsize=None)
def _ranked(bits, names, reach):
    """The best cover of a column of `bits` bits for each number of bits it removes, by counters of `names`
    whose outputs reach at most `reach` columns up. Best is fewest bits sent to higher columns, then fewest
    counters, then least area, then the order of COUNTERS; each entry is (rank, bits removed, counters)."""
    options = [COUNTERS[name] for name in names if COUNTERS[name].outputs - 1 <= reach]
    best = {}
    for choice in _choices(bits, options, reducing=False):
        if not choice:
            continue
        removed = sum(item.inputs - 1 for item in choice)
        higher = sum(item.outputs - 1 for item in choice)
        order = tuple(sorted(list(COUNTERS).index(item.name) for item in choice))
        rank = (higher, len(choice), sum(item.area for item in choice), order)
        if removed not in best or rank < best[removed][0]:
            best[removed] = (rank, removed, choice)
    return tuple(sorted(best.values()))


def stage_cover(column_heights, target, names, top):
    """One stage of the height-target rule: covers of each column, least significant first, so that every
    column of the next stage, with the outputs arriving from the two columns below, holds at most
    `target` bits. None where a column cannot meet it. `top` is the highest weight a bit may have."""
    arriving = [0] * (max(len(column_heights), top + 1) + 2)
    covers = []
    for weight in range(len(arriving)):
        bits = column_heights[weight] if weight < len(column_heights) else 0
        excess = bits + arriving[weight] - target
        chosen = ()
        if excess > 0:
            reach = top - weight
            if reach < 0:
                return None
            chosen = next((choice for _, removed, choice in _ranked(bits, names, min(reach, 2))
                           if removed >= excess), None)
            if chosen is None:
                return None
        for item in chosen:
            for k in range(1, item.outputs):
                arriving[weight + k] += 1
        if weight < len(column_heights):
            covers.append(list(chosen))
    return covers


def dadda_stage(column_heights, target):
    """Dadda's rule for one stage: full adders, and a half adder where one bit too many is left, until each
    column with the carries from the column below holds at most `target` bits."""
    carries = [0] * (len(column_heights) + 1)
    covers = []
    for weight, bits in enumerate(column_heights):
        chosen = []
        total = bits + carries[weight]
        while total > target:
            if total - target == 1:
                chosen.append(COUNTERS["ha"])
                total -= 1
            else:
                chosen.append(COUNTERS["fa"])
                total -= 2
        carries[weight + 1] += len(chosen)
        covers.append(chosen)
    return covers


def dadda_target(height):
    return max(value for value in DADDA if value < height)


@dataclass
class Plan:
    width: int
    strategy: str
    counters: tuple
    graph: nx.DiGraph
    stages: int
    counts: dict
    depth: int
    final: list
    rules: list = field(default_factory=list)


def plan(width, strategy="compressor", counters=None):
    """Reduction of an unsigned width x width product down to two bits in every column."""
    check_width(width)
    names = counter_set(counters, check_strategy(strategy))
    top = 2 * width - 1
    graph = nx.DiGraph()
    columns = [[] for _ in range(2 * width - 1)]
    for i, j in itertools.product(range(width), repeat=2):
        node = ("pp", i, j)
        graph.add_node(node, kind="bit", weight=i + j, level=0, a=i, b=j)
        columns[i + j].append(node)

    stage = 0
    rules = []
    while max(len(bits) for bits in columns) > 2:
        stage += 1
        sizes = [len(bits) for bits in columns]
        target = dadda_target(max(sizes))
        covers, rule = None, "dadda"
        if strategy == "compressor":
            for goal in range(2, target + 1):
                covers = stage_cover(sizes, goal, names, top)
                if covers is not None:
                    rule = f"target {goal}"
                    break
        if covers is None:
            covers = dadda_stage(sizes, target)
        rules.append(rule)

        following = [[] for _ in range(top + 3)]
        for weight, bits in enumerate(columns):
            taken = 0
            for number, item in enumerate(covers[weight]):
                node = ("counter", stage, weight, number)
                inputs = bits[taken:taken + item.inputs]
                taken += item.inputs
                if len(inputs) < item.inputs:
                    raise PlanError(f"stage {stage} of the {strategy} plan of {width} x {width}: column {weight} "
                                    f"holds {len(bits)} bits, fewer than its counters take")
                level = 1 + max(graph.nodes[bit]["level"] for bit in inputs)
                graph.add_node(node, kind="counter", counter=item.name, cell=item.cell, stage=stage,
                               weight=weight, level=level)
                for port, bit in enumerate(inputs):
                    graph.add_edge(bit, node, port=port)
                for k in range(item.outputs):
                    out = ("bit", stage, weight, number, k)
                    graph.add_node(out, kind="bit", weight=weight + k, level=level)
                    graph.add_edge(node, out, port=k)
                    following[weight + k].append(out)
            following[weight].extend(bits[taken:])
        if any(following[top + 1:]):
            raise PlanError(f"stage {stage} of the {strategy} plan of {width} x {width} puts a bit above "
                            f"weight {top}")
        columns = following[:top + 1]
        while len(columns) > 1 and not columns[-1]:
            columns.pop()
        if stage > 4 * MAX_WIDTH:
            raise PlanError(f"{strategy} plan of {width} x {width} does not end within {4 * MAX_WIDTH} stages")

    counts = {}
    for node, data in graph.nodes(data=True):
        if data["kind"] == "counter":
            counts[data["counter"]] = counts.get(data["counter"], 0) + 1
    depth = max((data["level"] for _, data in graph.nodes(data=True) if data["kind"] == "counter"), default=0)
    return Plan(width, strategy, names, graph, stage, dict(sorted(counts.items())), depth, columns, rules)


def _count(bits, outputs):
    """Bit-sliced count of ones: each argument holds one bit of many vectors, least significant vector
    first; the result is `outputs` such words, least significant first."""
    total = []
    for word in bits:
        for k in range(len(total)):
            total[k], word = total[k] ^ word, total[k] & word
        if word:
            total.append(word)
    total += [0] * (outputs - len(total))
    return total[:outputs]


def products(result, pairs):
    """The products that the plan's counters and a final ripple add give for each operand pair."""
    pairs = list(pairs)
    ones = {}
    values = {}
    for node in nx.topological_sort(result.graph):
        data = result.graph.nodes[node]
        if node[0] == "pp":
            key = (data["a"], data["b"])
            if key not in ones:
                ones[key] = sum(1 << index for index, (a, b) in enumerate(pairs)
                                if (a >> key[0]) & (b >> key[1]) & 1)
            values[node] = ones[key]
        elif data["kind"] == "counter":
            inputs = sorted(result.graph.predecessors(node), key=lambda bit: result.graph.edges[bit, node]["port"])
            outputs = _count([values[bit] for bit in inputs], COUNTERS[data["counter"]].outputs)
            for bit in result.graph.successors(node):
                values[bit] = outputs[result.graph.edges[node, bit]["port"]]
    found = []
    for index in range(len(pairs)):
        found.append(sum(((values[bit] >> index) & 1) << weight
                         for weight, bits in enumerate(result.final) for bit in bits))
    return found


def evaluate(result, a, b):
    """The product that the plan's counters and a final ripple add give for operands a and b."""
    return products(result, [(a, b)])[0]


PORTS = {
    "fa": (("A", "B", "CI"), ("S", "CO")),
    "ha": (("A", "B"), ("S", "CO")),
    "c43": (tuple(f"I{k}" for k in range(4)), ("X1", "X2", "X3")),
    "c53": (tuple(f"I{k}" for k in range(5)), ("X1", "X2", "X3")),
    "c73": (tuple(f"I{k}" for k in range(7)), ("X1", "X2", "X3")),
}
AND = "sg13g2_and2_1"
# a ripple adder instance is named with this prefix and its column's weight; the block report finds the
# adder in the routed netlist by it
ADDER = "u_add_"
TIELO = ("sg13g2_tielo", "L_LO")
# a buffer is named with its input and output pins; only kit buffers are known until buf_4 is drawn
BUFFERS = {"sg13g2_buf_1": ("A", "X"), "sg13g2_buf_2": ("A", "X"), "sg13g2_buf_4": ("A", "X"),
           "sg13g2_buf_8": ("A", "X")}
SPARE_PORTS = {
    "xor2_1": (("A", "B"), ("X",)),
    **{item.cell: PORTS[name] for name, item in COUNTERS.items()},
}


def net(node):
    if node[0] == "pp":
        return f"pp_{node[1]}_{node[2]}"
    return "s{}_w{}_c{}_o{}".format(*node[1:])


@dataclass
class Instance:
    cell: str
    name: str
    inputs: list
    outputs: list

    def line(self):
        connections = ", ".join(f".{pin}({value})" for pin, value in self.inputs + self.outputs)
        return f"  {self.cell} {self.name} ({connections});"


def counter_instances(result):
    graph = result.graph
    found = []
    for node in sorted(node for node, data in graph.nodes(data=True) if data["kind"] == "counter"):
        data = graph.nodes[node]
        inputs, outputs = PORTS[data["counter"]]
        pins = [None] * len(inputs)
        for bit in graph.predecessors(node):
            pins[graph.edges[bit, node]["port"]] = net(bit)
        results = [None] * len(outputs)
        for bit in graph.successors(node):
            results[graph.edges[node, bit]["port"]] = net(bit)
        found.append(Instance(data["cell"], f"u_s{node[1]}_w{node[2]}_c{node[3]}", list(zip(inputs, pins)),
                              list(zip(outputs, results))))
    return found


def final_adder(result):
    """The ripple adder's cells and the product bits that are wired straight, by weight: an Instance, the
    name of one net, or None for a bit that is always 0."""
    top = 2 * result.width - 1
    parts = []
    carry = None
    for weight in range(top + 1):
        bits = [net(node) for node in (result.final[weight] if weight < len(result.final) else [])]
        if carry:
            bits.append(carry)
        output = f"p[{weight}]"
        if len(bits) > 3:
            raise PlanError(f"column {weight} holds {len(bits)} bits at the final adder")
        if not bits:
            parts.append(None)
            carry = None
        elif len(bits) == 1:
            parts.append(bits[0])
            carry = None
        elif weight == top and len(bits) == 2:
            # the product has 2 * width bits, so the last carry is always 0
            parts.append(Instance("xor2_1", f"{ADDER}{weight}", list(zip(("A", "B"), bits)), [("X", output)]))
            carry = None
        else:
            carry = f"carry_{weight}"
            pins = ("A", "B") if len(bits) == 2 else ("A", "B", "CI")
            parts.append(Instance("ha_1" if len(bits) == 2 else "fa_1", f"{ADDER}{weight}", list(zip(pins, bits)),
                                  [("S", output), ("CO", carry)]))
    return parts


def check_buffer(buffer):
    if buffer is not None and buffer not in BUFFERS:
        raise PlanError(f"operand buffer {buffer} is not one of {', '.join(BUFFERS)}")
    return buffer


def check_spares(spares):
    spares = list(spares)
    for cell in spares:
        if cell not in SPARE_PORTS:
            raise PlanError(f"spare cell {cell} is not one of {', '.join(SPARE_PORTS)}")
    if len(set(spares)) != len(spares):
        raise PlanError(f"spare cells {','.join(spares)} name a cell twice")
    return spares


def spare_instances(spares):
    """One instance of each spare cell, every input held low by a kit tie cell of its own and every
    output on a net of its own that nothing reads."""
    found = []
    cell, pin = TIELO
    for spare in check_spares(spares):
        inputs, outputs = SPARE_PORTS[spare]
        low = f"spare_{spare}_low"
        found.append(Instance(cell, f"u_spare_{spare}_tie", [], [(pin, low)]))
        found.append(Instance(spare, f"u_spare_{spare}", [(port, low) for port in inputs],
                              [(port, f"spare_{spare}_{port}") for port in outputs]))
    return found


def verilog(result, name=None, buffer=None, spares=()):
    """Structural Verilog of the product: AND partial products, the plan's counters and a ripple adder,
    with an optional buffer on each operand input and a spare group."""
    width = result.width
    name = name or f"mult{width}"
    graph = result.graph
    top = 2 * width - 1
    check_buffer(buffer)
    spare_group = spare_instances(spares)
    extras = []
    if buffer:
        extras.append(f"buffer {buffer}")
    if spare_group:
        extras.append(f"spares {','.join(spares)}")
    lines = [f"// generated by {GENERATOR} ({result.strategy} plan, counters {','.join(result.counters)}, "
             f"{result.stages} stages{''.join(', ' + extra for extra in extras)}); do not edit",
             f"module {name} (a, b, p);",
             f"  input [{width - 1}:0] a;", f"  input [{width - 1}:0] b;", f"  output [{top}:0] p;"]
    wires = sorted(net(node) for node, data in graph.nodes(data=True) if data["kind"] == "bit")
    body = []
    operand = {port: [f"{port}[{bit}]" for bit in range(width)] for port in "ab"}
    if buffer:
        source, drain = BUFFERS[buffer]
        for port in "ab":
            for bit in range(width):
                wires.append(f"{port}_buf_{bit}")
                body.append(f"  {buffer} u_buf_{port}_{bit} (.{source}({port}[{bit}]), .{drain}({port}_buf_{bit}));")
            operand[port] = [f"{port}_buf_{bit}" for bit in range(width)]
    for i, j in itertools.product(range(width), repeat=2):
        body.append(f"  {AND} u_pp_{i}_{j} (.A({operand['a'][i]}), .B({operand['b'][j]}), "
                    f".X({net(('pp', i, j))}));")
    # a counter's outputs are least significant first: S then CO, X1 then X2 then X3
    for instance in counter_instances(result):
        body.append(instance.line())
    for weight, part in enumerate(final_adder(result)):
        if part is None:
            body.append(f"  assign p[{weight}] = 1'b0;")
        elif isinstance(part, str):
            body.append(f"  assign p[{weight}] = {part};")
        else:
            body.append(part.line())
            wires += [value for _, value in part.outputs if value.startswith("carry_")]
    for instance in spare_group:
        body.append(instance.line())
        wires += sorted({value for _, value in instance.outputs})
    lines += [f"  wire {wire};" for wire in wires] + body + ["endmodule"]
    return "\n".join(lines) + "\n"


@dataclass
class Estimate:
    delay: float = None
    output: str = None
    path: list = field(default_factory=list)
    reason: str = ""

    def __str__(self):
        if self.delay is None:
            return f"open: {self.reason}"
        return f"{self.delay * 1000:.1f} ps to {self.output} through {len(self.path)} cells"


def critical_path(result, path=TYPICAL, point=POINT):
    """The longest path from a partial product to a product bit: each cell's input to output delay at
    `point` (the greater of rise and fall for that pin pair), summed through the counters and the ripple
    adder. Open, with the reason, where the Liberty lacks a cell of the plan."""
    path = Path(path)
    library = liberty.read(path)
    counters = counter_instances(result)
    parts = final_adder(result)
    adder = [part for part in parts if isinstance(part, Instance)]
    cells = sorted({instance.cell for instance in counters + adder})
    present = {group.name for group in library.children("cell")}
    missing = [cell for cell in cells if cell not in present]
    if missing:
        return Estimate(reason=f"{', '.join(missing)} {'is' if len(missing) == 1 else 'are'} not in {path.name}")
    arcs = {cell: liberty.delays_at(library, cell, *point) for cell in cells}

    arrival = {net(node): (0.0, None) for node, data in result.graph.nodes(data=True) if node[0] == "pp"}
    for instance in counters + adder:
        for output, target in instance.outputs:
            best = None
            for pin, source in instance.inputs:
                if (pin, output) not in arcs[instance.cell]:
                    raise liberty.LibertyError(f"{path.name}: cell {instance.cell} has no arc from {pin} to {output}")
                value = arrival[source][0] + max(arcs[instance.cell][(pin, output)])
                if best is None or value > best[0]:
                    best = (value, (source, instance.cell, instance.name, pin, output))
            arrival[target] = best

    ends = []
    for weight, part in enumerate(parts):
        if isinstance(part, Instance):
            ends.append((arrival[part.outputs[0][1]][0], f"p[{weight}]", part.outputs[0][1]))
        elif part is not None:
            ends.append((arrival[part][0], f"p[{weight}]", part))
    delay, output, last = max(ends, key=lambda end: (end[0], -int(end[1][2:-1])))
    steps = []
    while arrival[last][1] is not None:
        source, cell, name, pin, pin_out = arrival[last][1]
        steps.append((name, cell, pin, pin_out, arrival[last][0] - arrival[source][0]))
        last = source
    return Estimate(delay, output, steps[::-1])


def placement_area(result, folder=LEF):
    """Summed placement area in um2 of the plan's counters from their LEF, and the cells with no LEF."""
    total = 0.0
    missing = []
    for name, count in result.counts.items():
        cell = COUNTERS[name].cell
        lef = Path(folder) / f"{cell}.lef"
        if not lef.is_file():
            missing.append(cell)
            continue
        size = re.search(rf"MACRO\s+{cell}\b.*?\bSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", lef.read_text(), re.S)
        if not size:
            raise PlanError(f"{lef} gives no SIZE for {cell}")
        total += count * float(size[1]) * float(size[2])
    return total, missing


def model(name):
    """Functional Verilog of a counter that is not drawn yet, for simulation only."""
    item = counter(name)
    inputs, outputs = PORTS[name]
    total = " + ".join(f"{pin}" for pin in inputs)
    return "\n".join([
        f"// functional model of {item.cell} written by {GENERATOR} for simulation; not a library view",
        f"module {item.cell} ({', '.join(outputs + inputs)});",
        *[f"  output {pin};" for pin in outputs], *[f"  input {pin};" for pin in inputs],
        f"  wire [2:0] total = {total};",
        *[f"  assign {pin} = total[{k}];" for k, pin in enumerate(outputs)],
        "endmodule", ""])


def summary(width, counters=None, library=TYPICAL, lef_folder=LEF):
    rows = []
    for strategy in STRATEGIES:
        result = plan(width, strategy, counters if strategy == "compressor" else None)
        counts = ", ".join(f"{count} {name}" for name, count in result.counts.items())
        area, undrawn = placement_area(result, lef_folder)
        area_text = f"{area:.3f} um2" + (f" without {', '.join(undrawn)} (no LEF)" if undrawn else "")
        kit = sum(count * COUNTERS[name].area for name, count in result.counts.items()) / 1000
        rows.append(f"{width} x {width} {strategy} ({','.join(result.counters)}): {result.stages} stages "
                    f"({', '.join(result.rules)}), longest path {result.depth} counters, "
                    f"{sum(result.counts.values())} counters ({counts}), counter area {area_text}, "
                    f"kit compositions {kit:.3f} um2, "
                    f"critical path {critical_path(result, library)}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m treslice.tree")
    parser.add_argument("--width", type=int, default=8)
    parser.add_argument("--strategy", default="compressor")
    parser.add_argument("--counters", help="counters the compressor plan may use, for example c53,c43,fa,ha")
    parser.add_argument("--liberty", default=str(TYPICAL), help="Liberty of the critical-path estimate")
    parser.add_argument("--name")
    parser.add_argument("--buffer", help="kit buffer on each operand input, for example sg13g2_buf_4")
    parser.add_argument("--spares", default="", help="cells of the spare group, for example xor2_1,ha_1,fa_1")
    parser.add_argument("--out", help="where the structural Verilog goes; without it only the counts are printed")
    args = parser.parse_args(argv)
    try:
        result = plan(args.width, args.strategy, args.counters)
        for row in summary(args.width, args.counters if args.strategy == "compressor" else None, args.liberty):
            print(f"tree: {row}")
        if args.out:
            path = Path(args.out)
            path.parent.mkdir(parents=True, exist_ok=True)
            spares = [cell for cell in args.spares.split(",") if cell.strip()]
            path.write_text(verilog(result, args.name, args.buffer, [cell.strip() for cell in spares]))
            print(f"tree: wrote {path}")
    except (PlanError, liberty.LibertyError) as error:
        print(f"tree: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"tree: cannot write {error.filename or 'the printed summary'}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
