import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from .build import CELLS

DECLARATIONS = {"input", "output", "inout", "wire", "reg", "supply0", "supply1", "tri"}
INSTANCE = re.compile(r"(?P<cell>[A-Za-z_][\w$]*)\s+(?P<name>\\\S+|[A-Za-z_][\w$]*)\s*\((?P<pins>.*)\)", re.S)


class CensusError(ValueError):
    pass


def _statements(text, source):
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    if re.search(r"`(?!timescale)\w+", text):
        raise CensusError(f"{source}: compiler directives other than `timescale are not read")
    text = re.sub(r"`timescale[^\n]*", "", text)
    modules = re.findall(r"\bmodule\b(.*?)\bendmodule\b", text, flags=re.S)
    rest = re.sub(r"\bmodule\b.*?\bendmodule\b", "", text, flags=re.S).strip()
    if rest:
        raise CensusError(f"{source}: text outside a module: {rest[:60]!r}")
    if len(modules) != 1:
        raise CensusError(f"{source}: {len(modules)} modules where the block has one")
    statements = [part.strip() for part in modules[0].split(";")]
    if statements[-1]:
        raise CensusError(f"{source}: statement without ';' at the end: {statements[-1][:60]!r}")
    return statements[1:-1]


def instances(text, source="netlist"):
    """Instance name to cell of a flat structural netlist, as OpenROAD's write_verilog writes it."""
    found = {}
    for statement in _statements(text, source):
        keyword = statement.split(None, 1)[0] if statement else ""
        if keyword in DECLARATIONS or keyword == "assign":
            continue
        match = INSTANCE.fullmatch(statement)
        if not match:
            raise CensusError(f"{source}: cannot read the statement {statement[:80]!r}")
        name = match["name"]
        if name in found:
            raise CensusError(f"{source}: instance {name} appears twice")
        found[name] = match["cell"]
    if not found:
        raise CensusError(f"{source}: no instances")
    return found


def components(text, source="DEF"):
    """Instance name to cell of every component of a DEF, physical cells included."""
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, flags=re.S | re.M)
    if not section:
        raise CensusError(f"{source}: no COMPONENTS section")
    found = {}
    for entry in section[2].split(";"):
        entry = entry.strip()
        if not entry:
            continue
        parts = entry.split()
        if parts[0] != "-" or len(parts) < 3:
            raise CensusError(f"{source}: cannot read the component {entry[:80]!r}")
        found[parts[1]] = parts[2]
    if len(found) != int(section[1]):
        raise CensusError(f"{source}: COMPONENTS declares {section[1]} and lists {len(found)}")
    return found


def _read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CensusError(f"cannot read the {what} {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CensusError(f"the {what} {path} is not text") from None


def compare(planned, final, placed, drawn=CELLS):
    """Findings of the final block against the plan: every planned instance kept under its own name and
    cell, no slice added, and every drawn row cell placed. Kit cells that the flow adds are allowed."""
    findings = []
    for name, cell in sorted(planned.items()):
        if name not in final:
            findings.append(f"{name} ({cell}) was removed or renamed")
        elif final[name] != cell:
            findings.append(f"{name} was {cell} in the plan and is {final[name]} in the final netlist")
    for name, cell in sorted(final.items()):
        if name not in planned and cell in drawn:
            findings.append(f"{name} ({cell}) is not in the plan")
    for name, cell in sorted(final.items()):
        if placed.get(name) != cell:
            findings.append(f"{name} ({cell}) of the final netlist is not placed as {cell} in the DEF")
    used = Counter(placed.values())
    for cell in drawn:
        if not used[cell]:
            findings.append(f"drawn row cell {cell} is not in the block")
    return findings


def table(planned, final, placed, drawn=CELLS):
    counts = [Counter(planned.values()), Counter(final.values()), Counter(placed.values())]
    cells = sorted(set().union(*counts), key=lambda cell: (cell not in drawn, cell))
    rows = [f"{'cell':16} {'plan':>6} {'netlist':>8} {'placed':>7}"]
    rows += [f"{cell:16} {counts[0][cell]:6} {counts[1][cell]:8} {counts[2][cell]:7}" for cell in cells]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m treslice.census")
    parser.add_argument("--plan", required=True, help="the planner's netlist")
    parser.add_argument("--netlist", required=True, help="the flow's final netlist")
    parser.add_argument("--def", dest="layout", required=True, help="the flow's final DEF")
    args = parser.parse_args(argv)
    try:
        planned = instances(_read(args.plan, "plan"), args.plan)
        final = instances(_read(args.netlist, "final netlist"), args.netlist)
        placed = components(_read(args.layout, "DEF"), args.layout)
    except CensusError as error:
        print(f"census: {error}", file=sys.stderr)
        return 1
    for row in table(planned, final, placed):
        print(f"census: {row}")
    findings = compare(planned, final, placed)
    for finding in findings:
        print(f"census: {finding}", file=sys.stderr)
    print(f"census: {len(planned)} planned instances, {len(final)} in the final netlist, {len(placed)} placed, "
          f"{len(findings)} findings")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
