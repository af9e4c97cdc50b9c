"""usage: python benches/versus_kit_check.py [--corner NAME] [--out DIR]"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit_compositions as kit  # noqa: E402
import versus_kit as bench  # noqa: E402

EXTRA = 10e-15

# written apart from the bench's own deck: A low, B through its buffer up at 1 ns and down at 3 ns
DELAY_DECK = """* xor2_1, B edges with A low
{header}
.include {extracted}/sg13g2_buf_1.spice
.include {extracted}/sg13g2_inv_1.spice
.include {extracted}/xor2_1.spice
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vload vload 0 {vdd}
va ina 0 0
vb inb 0 pulse(0 {vdd} 1n 100p 100p 1.9n 10n)
xba a ina vbuf 0 sg13g2_buf_1
xbb b inb vbuf 0 sg13g2_buf_1
xdut x a b vdd 0 xor2_1
xl1 y1 x vload 0 sg13g2_inv_1
xl2 y2 x vload 0 sg13g2_inv_1
xl3 y3 x vload 0 sg13g2_inv_1
xl4 y4 x vload 0 sg13g2_inv_1
.control
set num_threads=1
pre_osdi {osdi}
tran 1p 6n 0 {limit}
meas tran b_rise trig v(inb) val={half} rise=1 targ v(x) val={half} rise=1
meas tran b_fall trig v(inb) val={half} fall=1 targ v(x) val={half} fall=1
.endc
.end
"""


def delay_deck(corner, limit):
    return DELAY_DECK.format(header=corner.header, extracted=bench.EXTRACTED, vdd=corner.vdd, half=corner.vdd / 2,
                             limit=limit, osdi=bench.char.OSDI)


def energy_decks(corner):
    """The bench's energy deck of xor2_1, with and without EXTRA on X, as the bench runs it and with every ramp
    in one piece under a 2 ps step limit, measured by ngspice's meas integ as well."""
    names = bench.needed_subcircuits(["xor2_1"])
    files = [bench.EXTRACTED / f"{name}.spice" for name in names]
    subcircuits = {}
    for path in files:
        subcircuits |= bench.read_subcircuits(path.read_text())
    plan = {"files": files, "subcircuits": subcircuits, "compositions": {"xor2": bench.composition("xor2")}}
    run = bench.Run("xor2_1", "ours", "energy", tuple(bench.vectors(2)))
    as_run = bench.deck(run, corner, plan)
    saved = bench.RAMP_PIECES, bench.ENERGY_TRAN
    bench.RAMP_PIECES, bench.ENERGY_TRAN = 1, ("2p", "2p")
    try:
        fine = bench.deck(run, corner, plan)
    finally:
        bench.RAMP_PIECES, bench.ENERGY_TRAN = saved
    stop = len(run.states) * bench.STEP
    integ = (f"\nmeas tran qcell integ i(vdd) from={bench.STEP:g} to={stop:g}"
             f"\nmeas tran qbuf integ i(vbuf) from={bench.STEP:g} to={stop:g}")
    fine = re.sub(r"(?m)^(wrdata .*)$", lambda line: line[1] + integ, fine)

    def loaded(text):
        return text.replace("\nXDUT ", f"\nCEXTRA x 0 {EXTRA:g}\nXDUT ")

    return run.states, {"bench": as_run, "bench_extra": loaded(as_run), "fine": fine, "fine_extra": loaded(fine)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/versus_kit_check.py")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--out", default=str(bench.ROOT / "build" / "versus_kit_check"))
    args = parser.parse_args(argv)
    corner = bench.corner_from_limits(args.corner)
    simulate = bench.Simulator(Path(args.out) / corner.name, bench.Slots(bench.ROOT / "build" / "versus_kit" / "slots"))
    states, decks = energy_decks(corner)
    decks |= {f"delay_{limit}": delay_deck(corner, limit) for limit in ("2p", "0.5p")}

    def one(name):
        folder, log = simulate(name, decks[name])
        measured = {key: float(value) for key, value in re.findall(rf"(?m)^(\w+)\s*=\s*({bench.NUMBER})", log)}
        if name.startswith("delay"):
            return measured
        wave = bench.read_wave(folder / "wave.txt", ["v(x)", "i(vdd)", "i(vbuf)"])
        return bench.energy_of(name, "xor2", states, wave, corner.vdd), measured

    try:
        with ThreadPoolExecutor(bench.JOBS) as pool:
            results = dict(zip(decks, pool.map(one, decks)))
    except (bench.BenchError, OSError) as error:
        print(f"versus_kit_check: failed: {error}", file=sys.stderr)
        return 1

    vectors = len(states) - 1
    for limit in ("2p", "0.5p"):
        found = results[f"delay_{limit}"]
        print(f"delay, {limit} step limit: B rise with A low {found['b_rise'] * 1e12:.2f} ps, "
              f"B fall with A low {found['b_fall'] * 1e12:.2f} ps")
    for name in ("bench", "bench_extra", "fine", "fine_extra"):
        (cell, buffers), measured = results[name]
        line = f"energy per vector, {name}: cell {cell * 1e15:.4f} fJ, buffers {buffers * 1e15:.4f} fJ"
        if measured:
            line += (f", meas integ {-measured['qcell'] * corner.vdd / vectors * 1e15:.4f} fJ "
                     f"and {-measured['qbuf'] * corner.vdd / vectors * 1e15:.4f} fJ")
        print(line)
    rises = sum(kit.truth("xor2", old)["X"] < kit.truth("xor2", new)["X"] for old, new in zip(states, states[1:]))
    expected = rises * EXTRA * corner.vdd ** 2 / vectors
    print(f"X rises {rises} times in {vectors} vectors, so {EXTRA * 1e15:g} fF more on X should take "
          f"{expected * 1e15:.4f} fJ more per vector")
    for plain in ("bench", "fine"):
        step = results[f"{plain}_extra"][0][0] - results[plain][0][0]
        print(f"{plain}: {step * 1e15:.4f} fJ more per vector, {step / expected:.4f} of C V^2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
