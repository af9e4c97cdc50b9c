"""usage: python benches/xor2_sizing.py [--corner CORNER] [--extracted DIR] [--jobs N]

Worst delay and mean energy of xor2_1 against the kit's sg13g2_xor2_1, with
every input driven through the kit's sg13g2_buf_1 and four sg13g2_inv_1 on X.
Without --extracted it sweeps the nor2 widths on schematic netlists; with it,
it compares the extracted xor2_1 and sg13g2_xor2_1 in DIR.
"""

import argparse
import itertools
import os
import random
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from treslice import char  # noqa: E402
from treslice.cells import xor2  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_SPICE = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STEP = 2e-9
RAMP = 0.1e-9  # full swing, so 60 ps from 20 to 80 %
VECTORS = 64
SEED = 1

NMOS_WIDTHS = (420, 550, 640, 740)
PMOS_WIDTHS = (740, 840, 1000)

# every arc once: pin, side input, edge, from the state before
ARCS = [(0, 0), (1, 0), (0, 0), (0, 1), (1, 1), (0, 1), (0, 0), (1, 0), (1, 1), (1, 0)]


def pwl(levels, vdd):
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        time = index * STEP
        points += [(time, levels[index - 1] * vdd), (time + RAMP, levels[index] * vdd)]
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)


def deck(dut_file, dut, corner, states, library):
    vdd, temp = char.CORNERS[corner].vdd, char.CORNERS[corner].temp
    half = vdd / 2
    stop = len(states) * STEP
    lines = [
        f"* {dut} at {corner}",
        f".lib {char.MODELS} {char.CORNERS[corner].models}",
    ] + [f".include {path}" for path in library] + [
        f".include {dut_file}",
        f".temp {temp}",
        f"VDD vdd 0 {vdd}",
        f"VBUF vbuf 0 {vdd}",
        f"VLOAD vload 0 {vdd}",
        f"VA a_in 0 PWL({pwl([a for a, _ in states], vdd)})",
        f"VB b_in 0 PWL({pwl([b for _, b in states], vdd)})",
        "XBA a a_in vbuf 0 sg13g2_buf_1",
        "XBB b b_in vbuf 0 sg13g2_buf_1",
        f"XDUT x a b vdd 0 {dut}",
    ] + [f"XL{k} y{k} x vload 0 sg13g2_inv_1" for k in range(4)] + [
        ".control",
        "set num_threads=1",
        f"pre_osdi {char.OSDI}",
        f"tran 2p {stop:.6g}",
        f"meas tran qcell integ i(VDD) from=0 to={stop:.6g}",
        f"meas tran qbuf integ i(VBUF) from=0 to={stop:.6g}",
    ]
    for index in range(1, len(states)):
        before, after = states[index - 1], states[index]
        pin = "a_in" if before[0] != after[0] else "b_in"
        edge = "rise" if max(after) > 0 and (after[0] if pin == "a_in" else after[1]) else "fall"
        start = index * STEP - 0.1e-9
        lines.append(f"meas tran d{index} trig v({pin}) val={half} {edge}=1 td={start:.6g} "
                     f"targ v(x) val={half} cross=1 td={start:.6g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text, folder):
    path = Path(folder) / "deck.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M))
    if done.returncode or "qcell" not in values:
        raise RuntimeError(f"ngspice failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return values


def measure(dut_file, dut, corner, library):
    vdd = char.CORNERS[corner].vdd
    generator = random.Random(SEED)
    sequence = [(generator.randint(0, 1), generator.randint(0, 1)) for _ in range(VECTORS)]
    with tempfile.TemporaryDirectory() as folder:
        arcs = run(deck(dut_file, dut, corner, ARCS, library), folder)
    with tempfile.TemporaryDirectory() as folder:
        energy = run(deck(dut_file, dut, corner, sequence, library), folder)
    delays = [float(value) for name, value in arcs.items() if re.fullmatch(r"d\d+", name)]
    if len(delays) != len(ARCS) - 1:
        raise RuntimeError(f"{dut}: {len(delays)} of {len(ARCS) - 1} delays measured")
    charge = -(float(energy["qcell"]) + float(energy["qbuf"]))
    return max(delays), charge * vdd / VECTORS


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=sorted(char.CORNERS))
    parser.add_argument("--extracted")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    with tempfile.TemporaryDirectory() as folder:
        if args.extracted:
            extracted = Path(args.extracted).resolve()
            library = [extracted / "sg13g2_buf_1.spice", extracted / "sg13g2_inv_1.spice"]
            cases = [("xor2_1 extracted", extracted / "xor2_1.spice", "xor2_1")]
            reference = (extracted / "sg13g2_xor2_1.spice", "sg13g2_xor2_1")
        else:
            library = [KIT_SPICE]
            cases = []
            for nmos, pmos in itertools.product(NMOS_WIDTHS, PMOS_WIDTHS):
                path = Path(folder) / f"xor2_{nmos}_{pmos}.spice"
                path.write_text(xor2.circuit(nmos, pmos).schematic())
                cases.append((f"nor2 {nmos} / {pmos} nm", path, "xor2_1"))
            reference = (KIT_SPICE, "sg13g2_xor2_1")
        with ThreadPoolExecutor(args.jobs) as pool:
            kit = pool.submit(measure, *reference, args.corner, library)
            results = [(label, pool.submit(measure, path, name, args.corner, library))
                       for label, path, name in cases]
            kit_delay, kit_energy = kit.result()
            print(f"corner {args.corner}: kit sg13g2_xor2_1 delay {kit_delay * 1e12:.1f} ps, "
                  f"energy {kit_energy * 1e15:.2f} fJ per vector")
            print("case | delay ps | energy fJ | delay ratio | energy ratio")
            for label, future in results:
                delay, energy = future.result()
                print(f"{label} | {delay * 1e12:.1f} | {energy * 1e15:.2f} | {delay / kit_delay:.3f} | "
                      f"{energy / kit_energy:.3f}")


if __name__ == "__main__":
    main()
