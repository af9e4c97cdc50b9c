"""usage: python benches/char_reference.py --corner NAME [--cells CELL ...] [--extracted DIR] [--out FILE]
       python benches/char_reference.py --before OLD.lib --after NEW.lib

The first form runs every input of each cell under every side state at the
grid's corners and its middle point twice, once as characterisation runs it
and once as the converged reference (sixty steps of the edge that the load
alone allows, reltol 1e-4), and prints the largest difference of each kind
against the bar: 0.5 % or 1 ps in delay and slew, 1 % or 0.5 fJ in internal
energy. Points outside the bar are listed. The second form prints the
largest differences between two Liberty files of the same cells, table by
table, which are reported and not held to a bar.
"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from treslice import char, liberty  # noqa: E402
from treslice.spice import Session  # noqa: E402

POINTS = ((0, 4), (0, 0), (4, 0), (4, 4), (2, 2))
CELLS = ("xor2_1", "ha_1", "fa_1", "c43_1")

# bars: a share of the reference, or an absolute figure, whichever is larger
BARS = {"delay": (0.005, 1e-12), "slew": (0.005, 1e-12), "energy": (0.01, 0.5e-15)}


def excess(kind, reference, value):
    """The difference as a share of the bar, so that 1 is on the bar."""
    share, least = BARS[kind]
    return abs(value - reference) / max(share * abs(reference), least)


def compare(cell, pin, side, point, ours, reference):
    """Every delay, slew and energy of one run against the reference, as (excess, kind, what, reference, ours)."""
    found = []
    if sorted(ours.edges) != sorted(reference.edges):
        raise SystemExit(f"{cell.name} {pin} {char.key_text(side)} {point}: the runs switch different outputs")
    for (output, rising), edge in sorted(ours.edges.items()):
        for kind in ("delay", "slew"):
            value, target = getattr(edge, kind), getattr(reference.edges[(output, rising)], kind)
            what = f"{cell.name} {pin} to {output} {'rise' if rising else 'fall'} under {char.key_text(side)} at {point}"
            found.append((excess(kind, target, value), kind, what, target, value))
    for index, name in enumerate(("rising", "falling")):
        what = f"{cell.name} {pin} {name} under {char.key_text(side)} at {point}"
        found.append((excess("energy", reference.energy[index], ours.energy[index]), "energy", what,
                      reference.energy[index], ours.energy[index]))
    return found


def study(corner_name, names, extracted, lef):
    corner = char.CORNERS[corner_name]
    cells = [cell for cell in char.cells(extracted, lef) if cell.name in names]
    missing = sorted(set(names) - {cell.name for cell in cells})
    if missing:
        raise SystemExit(f"no extracted netlist of {', '.join(missing)}")
    ours = char.Bench(Session([char.OSDI]), corner, char.Counter(100000))
    reference = char.Bench(Session([char.OSDI]), corner, char.Counter(100000), reference=True)
    results, seconds, runs = [], {"ours": 0.0, "reference": 0.0}, 0
    for cell in cells:
        for pin in cell.inputs:
            for side in char.side_states(cell, pin):
                for point in POINTS:
                    begun = time.monotonic()
                    mine = char.run_point(cell, ours, pin, side, point, 0.0)
                    middle = time.monotonic()
                    theirs = char.run_point(cell, reference, pin, side, point, 0.0)
                    seconds["ours"] += middle - begun
                    seconds["reference"] += time.monotonic() - middle
                    results += compare(cell, pin, side, point, mine, theirs)
                    runs += 1
        print(f"{corner.name}: {cell.name} done, {runs} runs so far", file=sys.stderr, flush=True)
    return results, seconds, runs


def report(corner_name, results, seconds, runs):
    lines = [f"corner {corner_name}: {runs} runs, each input and side state at {len(POINTS)} grid points, "
             f"{seconds['ours']:.0f} s ours, {seconds['reference']:.0f} s reference",
             "kind | figures | largest difference | where | reference | ours | share of the bar"]
    for kind in ("delay", "slew", "energy"):
        mine = [result for result in results if result[1] == kind]
        if not mine:
            raise SystemExit(f"no {kind} was compared")
        worst = max(mine, key=lambda result: (result[0], result[2]))
        scale, unit = (1e15, "fJ") if kind == "energy" else (1e12, "ps")
        difference = worst[4] - worst[3]
        share = f"{difference / worst[3] * 100:+.3f} %" if worst[3] else "of nothing"
        lines.append(f"{kind} | {len(mine)} | {difference * scale:+.3f} {unit} "
                     f"({share}) | {worst[2]} | {worst[3] * scale:.3f} | "
                     f"{worst[4] * scale:.3f} | {worst[0]:.2f}")
    outside = sorted((result for result in results if result[0] > 1), key=lambda result: -result[0])
    lines.append(f"outside the bar: {len(outside)}")
    for result in outside:
        scale = 1e15 if result[1] == "energy" else 1e12
        lines.append(f"  {result[1]} {result[2]}: reference {result[3] * scale:.3f}, ours {result[4] * scale:.3f}, "
                     f"{result[0]:.2f} of the bar")
    return lines


def tables(library):
    """Every delay, slew and energy table of the logic cells, by cell, pin, arc and table name."""
    found = {}
    for cell in library.children("cell"):
        for pin in cell.children("pin"):
            for kind, groups in (("timing", ("cell_rise", "cell_fall", "rise_transition", "fall_transition")),
                                 ("internal_power", ("rise_power", "fall_power"))):
                for group in pin.children(kind):
                    condition = group.attributes.get("when", "")
                    for name in groups:
                        for table in group.children(name):
                            key = (cell.name, pin.name, group.attributes["related_pin"], condition, name)
                            found[key] = liberty.table(table)
    return found


def differences(before_path, after_path):
    """The largest change of each kind between two Liberty files, in shares of the reference bar (the
    Liberty's units are ns and pJ), with the count of entries past the bar."""
    before, after = tables(liberty.read(before_path)), tables(liberty.read(after_path))
    if sorted(before) != sorted(after):
        raise SystemExit(f"{before_path} and {after_path} hold different tables")
    lines = [f"{after_path} against {before_path}",
             "kind | entries | past the bar | largest change | where | before | after | share of the bar"]
    for kind, names, scale in (("delay", ("cell_rise", "cell_fall"), 1e-9),
                               ("slew", ("rise_transition", "fall_transition"), 1e-9),
                               ("energy", ("rise_power", "fall_power"), 1e-12)):
        found = []
        for key in sorted(before):
            if key[4] not in names:
                continue
            for i, row in enumerate(before[key]):
                for j, value in enumerate(row):
                    new = after[key][i][j]
                    found.append((excess(kind, value * scale, new * scale), key, (i, j), value, new))
        worst = max(found, key=lambda entry: entry[0])
        share, key, point, value, new = worst
        past = sum(1 for entry in found if entry[0] > 1)
        lines.append(f"{kind} | {len(found)} | {past} | {(new - value) * scale * (1e15 if kind == 'energy' else 1e12):+.3f} "
                     f"{'fJ' if kind == 'energy' else 'ps'} | {key[0]} {key[2]} to {key[1]} {key[4]} when "
                     f"{key[3] or 'any'} at {point} | {value:.6g} | {new:.6g} | {share:.2f}")
    return lines


def main():
    parser = argparse.ArgumentParser(prog="python benches/char_reference.py")
    parser.add_argument("--corner", choices=sorted(char.CORNERS))
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out")
    parser.add_argument("--before")
    parser.add_argument("--after")
    args = parser.parse_args()
    if args.before or args.after:
        if not (args.before and args.after):
            parser.error("--before and --after go together")
        lines = differences(args.before, args.after)
    elif args.corner:
        lines = report(args.corner, *study(args.corner, args.cells, args.extracted, args.lef))
    else:
        parser.error("give --corner, or --before and --after")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
