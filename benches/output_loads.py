"""usage: python benches/output_loads.py [--lib DIR] [--extracted DIR] [--lef DIR] [--pending FILE] [--work DIR]

Times the X2 arcs of c43_1 and c53_1 from every state in which the count crosses three and four, with X3
and X2 loaded unequally, on the extracted netlists at both corners, and compares the slowest state of each
arc and edge with the Liberty table read at X2's own load. A cell that misses the bar on any row must stand
in the pending list as loads:CELL, and a cell that meets it on every row must not.
"""

import argparse
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from treslice import char, liberty  # noqa: E402

CELLS = ("c43_1", "c53_1")
OUTPUT = "X2"
# the count of the other inputs that are high where the count crosses three and four
HIGH_OTHERS = 3
SLEW = 0.0966
# X3 heavy at the grid's heaviest load, X3 on a c53_1 sum input and 20 fF of wire, and X2 heavy instead
LOADS = (
    {"X3": 0.3, "X2": 0.0234, "X1": 0.0234},
    {"X3": 0.031, "X2": 0.005, "X1": 0.005},
    {"X3": 0.001, "X2": 0.3, "X1": 0.001},
)
# the bar of signoff's arcs check
SHARE = 0.05
FLOOR = 2e-12


class LoadsError(RuntimeError):
    pass


@dataclass
class Row:
    corner: str
    cell: str
    pin: str
    rising: bool
    loads: dict
    state: str
    simulated: float
    table: float

    @property
    def excess(self):
        return excess(self.table, self.simulated)


def excess(table, simulated):
    """The difference between the table and the simulation over the bar, 5 % of the simulation or 2 ps."""
    return abs(table - simulated) / max(SHARE * abs(simulated), FLOOR)


def crossing_states(cell, pin):
    states = [side for side in char.side_states(cell, pin) if sum(side.values()) == HIGH_OTHERS]
    if not states:
        raise LoadsError(f"{cell.name}: no state of {pin} with {HIGH_OTHERS} other inputs high")
    return states


def timing_group(library, cell_name, pin, states):
    """The one X2 timing group from the pin whose condition holds in every one of the states."""
    try:
        output = library.child("cell", cell_name).child("pin", OUTPUT)
    except liberty.LibertyError as error:
        raise LoadsError(f"{cell_name}: {error}") from None
    found = []
    for group in output.children("timing"):
        if group.attributes.get("related_pin") != pin:
            continue
        condition = group.attributes.get("when")
        try:
            holds = [condition is None or liberty.function_value(condition, state) for state in states]
        except liberty.LibertyError as error:
            raise LoadsError(f"{cell_name} {OUTPUT} from {pin}: {error}") from None
        if all(holds):
            found.append(group)
        elif any(holds):
            raise LoadsError(f"{cell_name} {OUTPUT} from {pin}: the condition {condition} holds in some of the "
                             "crossing states only")
    if len(found) != 1:
        raise LoadsError(f"{cell_name}: {len(found)} timing groups of {OUTPUT} from {pin} hold in the states "
                         f"where the count crosses three and four, not one")
    return found[0]


def table_delay(library, group, rising, load):
    kind = "cell_rise" if rising else "cell_fall"
    tables = group.children(kind)
    if len(tables) != 1:
        raise LoadsError(f"{len(tables)} {kind} tables in one timing group")
    try:
        return liberty.lookup(library, tables[0], SLEW, load) * 1e-9
    except liberty.LibertyError as error:
        raise LoadsError(f"{kind}: {error}") from None


def slowest_rows(corner, cell, pin, loads, measured, library, group):
    """For each edge of X2, the slowest state beside the table; measured maps a state's text to its
    rising and falling X2 delays in s."""
    rows = []
    for rising in (True, False):
        delays = {state: edges[rising] for state, edges in measured.items()}
        state = char.slowest(delays)
        rows.append(Row(corner, cell, pin, rising, loads, state, delays[state],
                        table_delay(library, group, rising, loads[OUTPUT])))
    return rows


def simulate(bench, cell, pin, side, loads):
    """X2's rising and falling delay in s when the pin switches under one side state."""
    waves, windows, stop = char.pulse_waves(cell, pin, side, SLEW, max(loads.values()))
    vectors = bench.transient(cell, waves, SLEW, loads, stop)
    edges = char.measure_pulse(cell, vectors, pin, side, windows, bench.corner.vdd,
                               f"{cell.name} {pin} under {char.key_text(side)}")
    try:
        return {True: edges[(OUTPUT, True)].delay, False: edges[(OUTPUT, False)].delay}
    except KeyError:
        raise LoadsError(f"{cell.name}: {OUTPUT} does not switch both ways when {pin} switches under "
                         f"{char.key_text(side)}") from None


def corner_rows(corner, cells, lib_folder, bench):
    path = Path(lib_folder) / f"{char.LIBRARY}_{corner.name}.lib"
    try:
        library = liberty.read(path)
    except (OSError, liberty.LibertyError) as error:
        raise LoadsError(f"cannot read {path}: {error}") from None
    rows = []
    for cell in cells:
        for pin in cell.inputs:
            states = crossing_states(cell, pin)
            group = timing_group(library, cell.name, pin, states)
            for loads in LOADS:
                measured = {char.key_text(side): simulate(bench, cell, pin, side, char.loads_of(cell, loads))
                            for side in states}
                rows += slowest_rows(corner.name, cell.name, pin, loads, measured, library, group)
    return rows


def load_text(loads):
    return " ".join(f"{name} {load * 1000:g}" for name, load in loads.items())


def report(rows):
    lines = ["corner | cell | arc | loads (fF) | slowest state | simulated ps | Liberty ps | difference | of the bar"]
    for row in rows:
        edge = "X2 rise" if row.rising else "X2 fall"
        lines.append(f"{row.corner} | {row.cell} | {row.pin} to {edge} | {load_text(row.loads)} | {row.state} | "
                     f"{row.simulated * 1e12:.1f} | {row.table * 1e12:.1f} | "
                     f"{(row.table - row.simulated) / row.simulated * 100:+.1f} % | {row.excess:.2f}")
    return lines


def pending_cells(text):
    """The cells that the pending list holds open under loads:CELL."""
    found = set()
    for line in text.splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.startswith("loads:"):
            name = key[len("loads:"):]
            if name not in CELLS:
                raise LoadsError(f"the pending row {key} names no cell of this bench")
            found.add(name)
    return found


def verdict(rows, pending_text, names=CELLS):
    """Lines that give each cell's result, and whether the run stands: every cell outside the bar is in the
    pending list and every cell in the list is outside it."""
    held = pending_cells(pending_text)
    lines, good = [], True
    for name in names:
        own = [row for row in rows if row.cell == name]
        if not own:
            raise LoadsError(f"no row for {name}")
        worst = max(own, key=lambda row: (row.excess, row.corner, row.pin, row.rising))
        outside = sum(1 for row in own if row.excess > 1)
        if outside and name in held:
            lines.append(f"{name}: {outside} of {len(own)} rows outside the bar, open as loads:{name}")
        elif outside:
            lines.append(f"{name}: {outside} of {len(own)} rows outside the bar, and the pending list has no "
                         f"row loads:{name}")
            good = False
        elif name in held:
            lines.append(f"{name}: every row within the bar, but the pending list still holds loads:{name}")
            good = False
        else:
            lines.append(f"{name}: every row within the bar")
        lines[-1] += (f"; the worst is {worst.corner} {worst.pin} to X2 {'rise' if worst.rising else 'fall'} at "
                      f"{load_text(worst.loads)} fF, {worst.excess:.2f} of the bar")
    return lines, good


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/output_loads.py")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--work", default="build/loads")
    args = parser.parse_args(argv)
    try:
        pending = Path(args.pending).read_text()
        lib_folder = Path(args.lib).resolve()
        cells = [cell for cell in char.cells(Path(args.extracted).resolve(), Path(args.lef).resolve())
                 if cell.name in CELLS]
        missing = sorted(set(CELLS) - {cell.name for cell in cells})
        if missing:
            raise LoadsError(f"{', '.join(missing)} not among the characterised cells")
        runs = sum(len(crossing_states(cell, pin)) * len(LOADS) for cell in cells for pin in cell.inputs)
        work = Path(args.work).resolve()
        work.mkdir(parents=True, exist_ok=True)
        os.chdir(work)
        session = char.Session([char.OSDI])
        rows = []
        for name in sorted(char.CORNERS):
            started = time.monotonic()
            counter = char.Counter(runs)
            rows += corner_rows(char.CORNERS[name], cells, lib_folder, char.Bench(session, char.CORNERS[name], counter))
            print(f"loads: {name}: {counter.runs} runs in {time.monotonic() - started:.0f} s", flush=True)
        lines, good = verdict(rows, pending)
    except (LoadsError, char.CharError, OSError, RuntimeError) as error:
        print(f"loads: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(rows) + lines))
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
