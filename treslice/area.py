import re
import sys
import tomllib
from pathlib import Path

SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$")


class AreaError(ValueError):
    pass


def lef_size(path):
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no such LEF")
    sizes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.strip().startswith("SIZE"):
            match = SIZE.match(line)
            if not match:
                raise AreaError(f"{path}:{number}: cannot read the SIZE line {line.strip()!r}")
            try:
                sizes.append((float(match[1]), float(match[2])))
            except ValueError:
                raise AreaError(f"{path}:{number}: cannot read the SIZE line {line.strip()!r}") from None
    if len(sizes) != 1:
        raise AreaError(f"{path}: {len(sizes)} SIZE lines, one expected")
    return sizes[0]


def area_rows(limits_path):
    limits = tomllib.loads(Path(limits_path).read_text())
    rows = []
    for row in limits.get("spec", []):
        cell, _, figure = row["figure"].partition(".")
        if figure == "area_um2" and not row.get("stretch", False):
            rows.append((row["name"], cell, row["max"]))
    if not rows:
        raise AreaError(f"{limits_path}: no binding area row")
    return rows


def check(lef_dir, limits_path, cells):
    """(row, cell, area, limit) for every binding area row of a drawn cell.

    This stands in for signoff's area figure, which takes the bounding box of
    every drawn layer and so counts the NWell beyond the cell's edges.
    """
    results = []
    for name, cell, limit in area_rows(limits_path):
        if cell not in cells:
            continue
        width, height = lef_size(Path(lef_dir) / f"{cell}.lef")
        results.append((name, cell, round(width * height, 6), limit))
    return results


def main(argv=None):
    from .build import CELLS
    args = argv if argv is not None else sys.argv[1:]
    lef_dir = args[0] if args else "lef"
    limits = args[1] if len(args) > 1 else "signoff/treslice.limits.toml"
    failed = 0
    for name, cell, area, limit in check(lef_dir, limits, CELLS):
        verdict = "pass" if area <= limit else "fail"
        failed += verdict == "fail"
        print(f"{verdict} {name}: {cell} is {area:.4f} um2, at most {limit}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
