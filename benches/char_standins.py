"""usage: python benches/char_standins.py [--corner NAME] [--work DIR] [--kept N]

Characterises the schematic stand-ins of c53_1 and c73_1 (tests/cases/
counter_standins.py, the drawn half adder, full adder and 4-3 networks
composed as the plan's Cells table describes them) as python -m treslice.char
does, one ngspice session a corner, and prints each one's runs, seconds,
seconds a run and kept states. Without --corner both corners run at once, one
process each. The Liberty is not written, because the stand-ins are no cells
of the library. --kept raises the cap on kept side states for this study
alone, so that a stand-in whose inputs need more than the library's cap can
still be timed; the states that each input keeps are printed.
"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from treslice import char  # noqa: E402
from cases import counter_standins  # noqa: E402


def standins(work):
    found = []
    for function in (counter_standins.c53, counter_standins.c73):
        circuit, functions = function()
        netlist = work / f"{circuit.name}.spice"
        netlist.write_text(circuit.schematic())
        cell = char.Cell(circuit.name, list(circuit.inputs), list(circuit.outputs), functions, 1.0, netlist)
        char.check_functions(cell)
        found.append((cell, len(circuit.devices)))
    return found


def corner_run(corner, work, kept):
    char.KEPT = kept
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    cells = standins(work)
    char.check_run_limit([cell for cell, _ in cells], sum(char.most_runs(cell) for cell, _ in cells))
    os.chdir(work)
    counter = char.Counter(sum(char.most_runs(cell) for cell, _ in cells))
    bench = char.Bench(char.Session([char.OSDI]), corner, counter)
    for cell, transistors in cells:
        before, begun = counter.runs, time.monotonic()
        result = char.characterise(cell, bench)
        runs, spent = counter.runs - before, time.monotonic() - begun
        print(f"standins: {corner.name}: {cell.name}: {transistors} transistors, {runs} runs in {spent:.0f} s, "
              f"{spent / runs:.3f} s a run, {result['kept']} of {result['states']} side states kept, "
              f"{result['reruns']} points run again, most_runs {char.most_runs(cell)}, cap {char.KEPT}", flush=True)
        for pin in cell.inputs:
            states = {char.key_text(side) for arc in result["arcs"] if arc.pin == pin for side in arc.chosen}
            print(f"standins: {corner.name}: {cell.name} {pin}: {len(states)} kept", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/char_standins.py")
    parser.add_argument("--corner", choices=sorted(char.CORNERS))
    parser.add_argument("--work", default="build/standins")
    parser.add_argument("--kept", type=int, default=char.KEPT)
    args = parser.parse_args(argv)
    work = Path(args.work).resolve()
    if args.corner:
        try:
            corner_run(char.CORNERS[args.corner], work / args.corner, args.kept)
        except char.CharError as error:
            print(f"standins: {args.corner}: {error}", file=sys.stderr)
            return 1
        return 0
    started = time.monotonic()
    processes = {name: subprocess.Popen([sys.executable, __file__, "--corner", name, f"--work={work}",
                                         f"--kept={args.kept}"],
                                        env={**os.environ, "OMP_NUM_THREADS": "1"})
                 for name in sorted(char.CORNERS)}
    failed = [name for name, process in processes.items() if process.wait() != 0]
    print(f"standins: both corners in {time.monotonic() - started:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
