# deliberate test bug: one partial product of a copy of the routed netlist is tied low, and the
# gate-level bench must report wrong products on that copy
import re
import subprocess
import sys
import tempfile
from pathlib import Path

INSTANCE = "u_pp_3_5"


def main(netlist):
    text = Path(netlist).read_text()
    pattern = re.compile(rf"\bsg13g2_and2_1 {INSTANCE} \((.*?)\);", re.S)
    found = pattern.search(text)
    if not found:
        print(f"wrong_product: {netlist} has no sg13g2_and2_1 {INSTANCE}", file=sys.stderr)
        return 1
    output = re.search(r"\.X\(([^()]+)\)", found[1])
    if not output:
        print(f"wrong_product: cannot find the X pin of {INSTANCE}", file=sys.stderr)
        return 1
    broken = text[:found.start()] + f"assign {output[1].strip()} = 1'b0;" + text[found.end():]
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / "wrong.v"
        copy.write_text(broken)
        run = subprocess.run([sys.executable, "-m", "treslice.gatesim", str(copy), "--top", "mult8", "--width", "8",
                              "--work", str(Path(folder) / "work")], capture_output=True, text=True)
    print(run.stdout.splitlines()[0] if run.stdout else run.stderr[-500:])
    if run.returncode == 1 and re.search(r"65536 products, [1-9]\d* wrong", run.stdout):
        print(f"wrong_product: the bench finds the copy with {output[1].strip()} tied low wrong")
        return 0
    print(f"wrong_product: the bench did not report the copy with {INSTANCE} tied low as wrong", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
