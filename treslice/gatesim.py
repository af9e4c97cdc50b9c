import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "verilog"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
MIN_WIDTH = 1
# every pair is driven, so each further bit takes four times as long; 10 bits are about a million products
MAX_WIDTH = 10
# p settles 3.2 ns after the operands in the planner's 8 x 8 netlists, from the library's delays alone because the
# kit's models carry none. A step of 20 ns leaves room for a path six times as long, and a run in which p still
# changes in the second half of a step fails.
STEP = 20
SHOWN = 10
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")

PRELUDE = """`timescale 1ns/1ps
`default_nettype none
"""

EPILOGUE = """`default_nettype wire
"""

BENCH = """`timescale 1ns/1ps
module gatesim_bench;
  reg [{high}:0] a, b;
  reg [{top}:0] want;
  wire [{top}:0] p;
  integer i, j, checked, wrong;
  realtime launch, changed, settle;

  {module} dut (.a(a), .b(b), .p(p));

  always @(p) changed = $realtime;

  initial begin
    checked = 0;
    wrong = 0;
    settle = 0;
    for (i = 0; i < {size}; i = i + 1)
      for (j = 0; j < {size}; j = j + 1) begin
        a = i;
        b = j;
        want = i * j;
        launch = $realtime;
        #{step};
        if (changed - launch > settle) settle = changed - launch;
        checked = checked + 1;
        if (p !== want) begin
          wrong = wrong + 1;
          if (wrong <= {shown}) $display("gatesim wrong %0d %0d %0d %b", i, j, want, p);
        end
      end
    $display("gatesim checked %0d wrong %0d settle %0.3f", checked, wrong, settle);
    $finish;
  end
endmodule
"""

SUMMARY = re.compile(r"gatesim checked (\d+) wrong (\d+) settle ([0-9.]+)$")
WRONG = re.compile(r"gatesim wrong (\d+) (\d+) (\d+) ([01xzXZ]+)$")


class GatesimError(Exception):
    pass


@dataclass
class Product:
    a: int
    b: int
    expected: int
    got: str

    def __str__(self):
        value = str(int(self.got, 2)) if re.fullmatch("[01]+", self.got) else f"{self.got} (binary, x or z)"
        return f"a {self.a} b {self.b} expected {self.expected} got {value}"


@dataclass
class Result:
    top: str
    width: int
    checked: int
    wrong: int
    settle: float
    shown: list = field(default_factory=list)

    @property
    def expected(self):
        return 1 << (2 * self.width)

    @property
    def passed(self):
        return self.wrong == 0 and self.checked == self.expected and self.settle <= STEP / 2

    def lines(self):
        lines = [f"gatesim: {self.top}: {self.checked} products, {self.wrong} wrong, "
                 f"p settled {self.settle:.3f} ns after the operands (step {STEP} ns)"]
        lines += [f"gatesim: {self.top}: wrong product {item}" for item in self.shown]
        if self.checked != self.expected:
            lines.append(f"gatesim: {self.top}: {self.checked} products checked, {self.expected} expected")
        if self.settle > STEP / 2:
            lines.append(f"gatesim: {self.top}: p changed {self.settle:.3f} ns after its operands, "
                         f"later than half the step")
        return lines


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise GatesimError(f"{name} is not on PATH")
    return found


def library(folders):
    files = []
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise GatesimError(f"model folder {folder} is missing")
        found = sorted(folder.glob("*.v"))
        if not found:
            raise GatesimError(f"model folder {folder} holds no Verilog")
        files += found
    return files


def read_netlist(path, top):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise GatesimError(f"{path}: missing") from None
    except UnicodeDecodeError:
        raise GatesimError(f"{path}: not a text file") from None
    except OSError as error:
        raise GatesimError(f"{path}: {error.strerror}") from None
    modules = re.findall(r"^\s*module\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)", text, re.M)
    if top not in modules:
        held = ", ".join(modules) if modules else "none"
        raise GatesimError(f"{path}: no module {top} (modules found: {held})")
    return path


def netlist_messages(output, files):
    # a warning in the bench or the netlist is an error: a port of the wrong width is padded and an unknown
    # net left floating, and either would still simulate
    names = {str(path) for path in files}
    found = []
    for line in output.splitlines():
        place = line.split(":", 1)[0]
        if place in names and re.search(r"\b(warning|error|sorry)\b", line):
            found.append(line)
    return found


def compile_bench(work, netlist, top, width, models):
    bench = work / "bench.v"
    bench.write_text(BENCH.format(module=top, high=width - 1, top=2 * width - 1, size=1 << width,
                                  step=STEP, shown=SHOWN))
    prelude = work / "prelude.v"
    prelude.write_text(PRELUDE)
    epilogue = work / "epilogue.v"
    epilogue.write_text(EPILOGUE)
    binary = work / "bench.vvp"

    # the prelude's default_nettype none makes an undeclared net of the netlist an error, and the epilogue
    # turns it off again for the models
    command = [tool("iverilog"), "-gspecify", "-Wall", "-Wno-timescale", "-s", "gatesim_bench", "-o", str(binary),
               str(bench), str(prelude), str(netlist), str(epilogue), *map(str, models)]
    run = subprocess.run(command, capture_output=True, text=True)
    output = run.stdout + run.stderr
    if run.returncode != 0:
        raise GatesimError(f"iverilog failed on {netlist}:\n{tail(without_model_notes(output, models))}")
    found = netlist_messages(output, (bench, netlist))
    if found:
        raise GatesimError(f"iverilog warns on {netlist}:\n" + "\n".join(found[:20]))
    return binary


def without_model_notes(output, models):
    # the kit's models alone give some hundred warnings on timing checks and ifnone paths, which would hide
    # the error
    names = {str(path) for path in models}
    kept = [line for line in output.splitlines()
            if not (line.split(":", 1)[0] in names and re.search(r": (warning|sorry):", line))]
    return "\n".join(kept) if kept else output


def tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[-lines:])


def simulate(binary, top, width):
    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    if run.returncode != 0:
        raise GatesimError(f"vvp failed:\n{tail(run.stdout + run.stderr)}")
    summaries = []
    shown = []
    for line in run.stdout.splitlines():
        if line.startswith("gatesim checked"):
            found = SUMMARY.match(line)
            if not found:
                raise GatesimError(f"cannot read the bench's summary line: {line}")
            summaries.append(found)
        elif line.startswith("gatesim wrong"):
            found = WRONG.match(line)
            if not found:
                raise GatesimError(f"cannot read the bench's line: {line}")
            a, b, expected = (int(value) for value in found.groups()[:3])
            if expected != a * b:
                raise GatesimError(f"the bench expected {expected} for {a} x {b}")
            shown.append(Product(a, b, expected, found.group(4).lower()))
    if len(summaries) != 1:
        raise GatesimError(f"the bench printed {len(summaries)} summary lines, not one:\n{tail(run.stdout)}")
    checked, wrong, settle = summaries[0].groups()
    return Result(top, width, int(checked), int(wrong), float(settle), shown)


def run(netlist, top="mult8", width=8, models=(), work=None):
    """Every operand pair of an unsigned width x width multiplier into the netlist's top module, each product
    compared with a * b after the step."""
    if isinstance(width, bool) or not isinstance(width, int):
        raise GatesimError(f"width {width!r} is not a whole number")
    if not MIN_WIDTH <= width <= MAX_WIDTH:
        raise GatesimError(f"width {width} is outside {MIN_WIDTH} to {MAX_WIDTH}")
    if not NAME.fullmatch(top):
        raise GatesimError(f"top {top!r} is not a plain Verilog name")
    tool("iverilog")
    tool("vvp")
    netlist = read_netlist(netlist, top).resolve()
    files = library([MODELS, KIT_MODELS, *models])

    if work is not None:
        work = Path(work)
        work.mkdir(parents=True, exist_ok=True)
        return simulate(compile_bench(work, netlist, top, width, files), top, width)
    with tempfile.TemporaryDirectory(prefix="gatesim_") as folder:
        return simulate(compile_bench(Path(folder), netlist, top, width, files), top, width)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m treslice.gatesim",
                                     description="Simulate a multiplier netlist over every operand pair in Icarus.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--top", default="mult8")
    parser.add_argument("--width", type=int, default=8)
    parser.add_argument("--models", type=Path, nargs="+", default=[], metavar="DIR",
                        help="further folders of Verilog models, beside verilog/ and the kit's")
    parser.add_argument("--work", type=Path, help="folder for the bench and the compiled simulation")
    arguments = parser.parse_args(argv)
    try:
        result = run(arguments.netlist, arguments.top, arguments.width, arguments.models, arguments.work)
    except GatesimError as error:
        print(f"gatesim: {arguments.top}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"gatesim: {arguments.top}: {error.filename or 'work folder'}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        for line in result.lines():
            print(line)
    except OSError as error:
        print(f"gatesim: {arguments.top}: cannot print the result: {error.strerror}", file=sys.stderr)
        return 1
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
