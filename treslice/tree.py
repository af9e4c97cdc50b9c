import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

import networkx as nx

GENERATOR = "treslice.tree"
MIN_WIDTH = 2
MAX_WIDTH = 32
DADDA = (2, 3, 4, 6, 9, 13, 19, 28, 42)


@dataclass(frozen=True)
class Counter:
    name: str
    cell: str
    inputs: int
    outputs: int

    def count(self, bits):
        """Output bits, least significant first, of the count of ones."""
        total = sum(bits)
        return [(total >> k) & 1 for k in range(self.outputs)]


COUNTERS = {
    "c73": Counter("c73", "c73_1", 7, 3),
    "c53": Counter("c53", "c53_1", 5, 3),
    "c43": Counter("c43", "c43_1", 4, 3),
    "fa": Counter("fa", "fa_1", 3, 2),
    "ha": Counter("ha", "ha_1", 2, 2),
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


def _choices(bits, options, start=0):
    yield ()
    for index in range(start, len(options)):
        item = options[index]
        if item.inputs <= bits and item.outputs < item.inputs:
            for rest in _choices(bits - item.inputs, options, index):
                yield (item,) + rest


def dadda_cover(column_bits, target):
    """Dadda's rule for one column: full adders, and a half adder where one bit too many is left."""
    chosen = []
    bits = column_bits
    while bits > target:
        if bits - target == 1:
            chosen.append(COUNTERS["ha"])
            bits -= 1
        else:
            chosen.append(COUNTERS["fa"])
            bits -= 2
    return chosen


@dataclass
class Plan:
    width: int
    strategy: str
    graph: nx.DiGraph
    stages: int
    counts: dict
    depth: int
    final: list


def plan(width, strategy="compressor"):
    """Reduction of an unsigned width x width product down to two bits in every column."""
    check_width(width)
    names = STRATEGIES[check_strategy(strategy)]
    graph = nx.DiGraph()
    columns = [[] for _ in range(2 * width)]
    for i, j in itertools.product(range(width), repeat=2):
        node = ("pp", i, j)
        graph.add_node(node, kind="bit", weight=i + j, level=0, a=i, b=j)
        columns[i + j].append(node)

    stage = 0
    while max(len(bits) for bits in columns) > 2:
        stage += 1
        following = [[] for _ in range(2 * width + 2)]
        if strategy == "conventional":
            height = max(len(bits) for bits in columns)
            target = max(d for d in DADDA if d < height)
            carries = [0] * (2 * width + 2)
        for weight, bits in enumerate(columns):
            if strategy == "conventional":
                chosen = dadda_cover(len(bits) + carries[weight], target)
                for item in chosen:
                    for k in range(1, item.outputs):
                        carries[weight + k] += 1
            else:
                chosen = cover(len(bits), names)
            taken = 0
            for number, item in enumerate(chosen):
                node = ("counter", stage, weight, number)
                inputs = bits[taken:taken + item.inputs]
                taken += item.inputs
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
        while following and not following[-1]:
            following.pop()
        columns = following
        if stage > 4 * MAX_WIDTH:
            raise PlanError(f"{strategy} plan of {width} x {width} does not end within {4 * MAX_WIDTH} stages")

    counts = {}
    for node, data in graph.nodes(data=True):
        if data["kind"] == "counter":
            counts[data["counter"]] = counts.get(data["counter"], 0) + 1
    depth = max((data["level"] for _, data in graph.nodes(data=True) if data["kind"] == "counter"), default=0)
    return Plan(width, strategy, graph, stage, dict(sorted(counts.items())), depth, columns)


def evaluate(result, a, b):
    """The product that the plan's counters and a final ripple add give for operands a and b."""
    values = {}
    for node in nx.topological_sort(result.graph):
        data = result.graph.nodes[node]
        if node[0] == "pp":
            values[node] = (a >> data["a"]) & (b >> data["b"]) & 1
        elif data["kind"] == "counter":
            inputs = sorted(result.graph.predecessors(node), key=lambda bit: result.graph.edges[bit, node]["port"])
            outputs = COUNTERS[data["counter"]].count([values[bit] for bit in inputs])
            for bit in result.graph.successors(node):
                values[bit] = outputs[result.graph.edges[node, bit]["port"]]
    return sum(values[bit] << weight for weight, bits in enumerate(result.final) for bit in bits)


PORTS = {
    "fa": (("A", "B", "CI"), ("S", "CO")),
    "ha": (("A", "B"), ("S", "CO")),
    "c43": (tuple(f"I{k}" for k in range(4)), ("X1", "X2", "X3")),
    "c53": (tuple(f"I{k}" for k in range(5)), ("X1", "X2", "X3")),
    "c73": (tuple(f"I{k}" for k in range(7)), ("X1", "X2", "X3")),
}
AND = "sg13g2_and2_1"


def net(node):
    if node[0] == "pp":
        return f"pp_{node[1]}_{node[2]}"
    return "s{}_w{}_c{}_o{}".format(*node[1:])


def verilog(result, name=None):
    """Structural Verilog of the product: AND partial products, the plan's counters and a ripple adder."""
    width = result.width
    name = name or f"mult{width}"
    graph = result.graph
    top = 2 * width - 1
    lines = [f"// generated by {GENERATOR} ({result.strategy} plan, {result.stages} stages); do not edit",
             f"module {name} (a, b, p);",
             f"  input [{width - 1}:0] a;", f"  input [{width - 1}:0] b;", f"  output [{top}:0] p;"]
    wires = sorted(net(node) for node, data in graph.nodes(data=True) if data["kind"] == "bit")
    body = []
    for i, j in itertools.product(range(width), repeat=2):
        body.append(f"  {AND} u_pp_{i}_{j} (.A(a[{i}]), .B(b[{j}]), .X({net(('pp', i, j))}));")
    for node in sorted(node for node, data in graph.nodes(data=True) if data["kind"] == "counter"):
        data = graph.nodes[node]
        inputs, outputs = PORTS[data["counter"]]
        pins = [None] * len(inputs)
        for bit in graph.predecessors(node):
            pins[graph.edges[bit, node]["port"]] = net(bit)
        results = [None] * len(outputs)
        for bit in graph.successors(node):
            results[graph.edges[node, bit]["port"]] = net(bit)
        # a counter's outputs are least significant first: S then CO, X1 then X2 then X3
        connections = [f".{port}({value})" for port, value in zip(inputs, pins)]
        connections += [f".{port}({value})" for port, value in zip(outputs, results)]
        body.append(f"  {data['cell']} u_s{node[1]}_w{node[2]}_c{node[3]} ({', '.join(connections)});")

    carry = None
    for weight in range(top + 1):
        bits = [net(node) for node in (result.final[weight] if weight < len(result.final) else [])]
        if carry:
            bits.append(carry)
        if len(bits) > 3:
            raise PlanError(f"column {weight} holds {len(bits)} bits at the final adder")
        if not bits:
            body.append(f"  assign p[{weight}] = 1'b0;")
            carry = None
        elif len(bits) == 1:
            body.append(f"  assign p[{weight}] = {bits[0]};")
            carry = None
        elif weight == top and len(bits) == 2:
            # the product has 2 * width bits, so the last carry is always 0
            body.append(f"  xor2_1 u_add_{weight} (.A({bits[0]}), .B({bits[1]}), .X(p[{weight}]));")
            carry = None
        else:
            carry = f"carry_{weight}"
            wires.append(carry)
            cell, pins = ("ha_1", ("A", "B")) if len(bits) == 2 else ("fa_1", ("A", "B", "CI"))
            connections = ", ".join(f".{pin}({bit})" for pin, bit in zip(pins, bits))
            body.append(f"  {cell} u_add_{weight} ({connections}, .S(p[{weight}]), .CO({carry}));")
    lines += [f"  wire {wire};" for wire in wires] + body + ["endmodule"]
    return "\n".join(lines) + "\n"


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


def summary(width):
    rows = []
    for strategy in STRATEGIES:
        result = plan(width, strategy)
        counts = ", ".join(f"{count} {name}" for name, count in result.counts.items())
        rows.append(f"{width} x {width} {strategy}: {result.stages} stages, longest path {result.depth} counters, "
                    f"{sum(result.counts.values())} counters ({counts})")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m treslice.tree")
    parser.add_argument("--width", type=int, default=8)
    parser.add_argument("--strategy", default="compressor")
    parser.add_argument("--name")
    parser.add_argument("--out", help="where the structural Verilog goes; without it only the counts are printed")
    args = parser.parse_args(argv)
    try:
        result = plan(args.width, args.strategy)
        for row in summary(args.width):
            print(f"tree: {row}")
        if args.out:
            path = Path(args.out)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(verilog(result, args.name))
            print(f"tree: wrote {path}")
    except PlanError as error:
        print(f"tree: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
