"""usage: python benches/char_check.py [--corner NAME] [--lib DIR] [--extracted DIR]

Repeats one pin capacitance, one leakage state and one internal energy of
xor2_1, and the delays and slews of both edges of one c43_1 arc at an inner
grid point, from the Liberty with batch ngspice decks of their own (.meas and
.op, the model section read by .lib, a fixed step), and prints each beside
the Liberty value. It also times c43_1's I0 to X2 with X3 and X2 loaded
unequally, a figure of benches/output_loads.py, and prints it beside the
Liberty value at X2's load.
"""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from treslice import char, liberty  # noqa: E402

import output_loads  # noqa: E402

# grid point of the energy: the middle slew and load
POINT = (2, 2)

DECK = """* xor2_1 figures repeated apart from char.py
.lib {models} {process}
.include {netlist}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
va a 0 pwl(0 0 {rise} 0 {risen} {vdd} {fall} {vdd} {fallen} 0)
vb b 0 0
xdut x a b vdd vss xor2_1
cl x 0 {load}p
.control
set num_threads=1
pre_osdi {osdi}
op
print -i(vdd)
tran {print_step} {stop} 0 {step}
meas tran qa integ i(va) from={rise} to={fall}
meas tran qsupply integ i(vdd) from={rise} to={fall}
.endc
.end
"""


def pulse(corner, cell, point):
    """The deck's fields of one rising and falling input ramp at a grid point, windowed as char.py does."""
    slew_ns, load_pf = char.SLEWS[point[0]], char.LOADS[point[1]]
    ramp = char.ramp(slew_ns)
    span = char.window(slew_ns, load_pf)
    rise, fall = 1e-9, 1e-9 + span
    return {"models": char.MODELS, "process": corner.models, "osdi": char.OSDI, "temp": corner.temp,
            "vdd": corner.vdd, "rise": rise, "risen": rise + ramp, "fall": fall, "fallen": fall + ramp,
            "load": load_pf, "stop": fall + span, "span": span, "slew": slew_ns,
            "netlist": (Path(cell[1]) / f"{cell[0]}.spice").resolve()}


def batch(text, names):
    """Runs a deck with ngspice -b and returns its printed figures, failing where one of the names is missing."""
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "check.sp"
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    values = dict(re.findall(r"^(\S+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M))
    if done.returncode or not set(names) <= set(values):
        raise SystemExit(f"ngspice failed:\n{done.stdout[-1500:]}\n{done.stderr[-1500:]}")
    return {name: float(values[name]) for name in names}


def run(corner, lib_folder, extracted):
    corner = char.CORNERS[corner]
    vdd = corner.vdd
    fields = pulse(corner, ("xor2_1", extracted), POINT)
    slew_ns, load_pf, span = fields["slew"], fields["load"], fields["span"]
    values = batch(DECK.format(**fields, print_step=span / 2000, step=span / 2000), ("qa", "qsupply", "-i(vdd)"))
    leakage = values["-i(vdd)"] * vdd
    capacitance = abs(values["qa"]) / vdd
    energy = -values["qsupply"] * vdd - leakage * span - load_pf * 1e-12 * vdd * vdd

    library = liberty.read(Path(lib_folder) / f"treslice_{corner.name}.lib")
    cell = library.child("cell", "xor2_1")
    pin = cell.child("pin", "A")
    table_capacitance = float(pin.attributes["rise_capacitance"]) * 1e-12
    states = {group.attributes["when"]: float(group.attributes["value"]) * 1e-12
              for group in cell.children("leakage_power")}
    table_leakage = states["!A&!B"]
    power = next(group for group in cell.child("pin", "X").children("internal_power")
                 if group.attributes["related_pin"] == "A" and group.attributes.get("when") == "!B")
    table_energy = liberty.table(power.children("rise_power")[0])[POINT[0]][POINT[1]] * 1e-12

    print(f"corner {corner.name}, xor2_1, slew {slew_ns} ns, load {load_pf} pF")
    print("figure | Liberty | second simulation | ratio")
    for name, table, second, unit, scale in (
            ("A rise capacitance", table_capacitance, capacitance, "fF", 1e15),
            ("leakage, A = B = 0", table_leakage, leakage, "pW", 1e12),
            ("A to X rise energy, B = 0", table_energy, energy, "fJ", 1e15)):
        print(f"{name} | {table * scale:.4g} {unit} | {second * scale:.4g} {unit} | {table / second:.3f}")


# c43_1's I0 to X3 with the other inputs high, the arc's one state, at an inner point of the grid
COUNTER_POINT = (1, 3)

COUNTER_DECK = """* c43_1 I0 to {output} repeated apart from char.py
.lib {models} {process}
.include {netlist}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
vi0 i0 0 pwl(0 0 {rise} 0 {risen} {vdd} {fall} {vdd} {fallen} 0)
vi1 i1 0 {vdd}
vi2 i2 0 {vdd}
vi3 i3 0 {vdd}
xdut x3 x2 x1 i0 i1 i2 i3 vdd vss c43_1
cl3 x3 0 {load3}p
cl2 x2 0 {load2}p
cl1 x1 0 {load1}p
.control
set num_threads=1
pre_osdi {osdi}
tran {step} {stop} 0 {step}
meas tran rise_delay trig v(i0) val={half} {sense}=1 targ v({output}) val={half} rise=1
meas tran fall_delay trig v(i0) val={half} {other}=1 targ v({output}) val={half} fall=1
meas tran rise_slew trig v({output}) val={low} rise=1 targ v({output}) val={high} rise=1
meas tran fall_slew trig v({output}) val={high} fall=1 targ v({output}) val={low} fall=1
.endc
.end
"""


def counter_run(corner, lib_folder, extracted):
    corner = char.CORNERS[corner]
    vdd = corner.vdd
    fields = pulse(corner, ("c43_1", extracted), COUNTER_POINT)
    slew_ns, load_pf = fields["slew"], fields["load"]
    names = ("rise_delay", "fall_delay", "rise_slew", "fall_slew")
    values = batch(COUNTER_DECK.format(**fields, step=1e-12, half=vdd / 2, low=vdd * char.LOW,
                                       high=vdd * char.HIGH, output="x3", sense="rise", other="fall",
                                       load3=load_pf, load2=load_pf, load1=load_pf), names)

    library = liberty.read(Path(lib_folder) / f"treslice_{corner.name}.lib")
    timing = next(group for group in library.child("cell", "c43_1").child("pin", "X3").children("timing")
                  if group.attributes["related_pin"] == "I0")
    tables = {name: liberty.table(timing.children(group)[0])[COUNTER_POINT[0]][COUNTER_POINT[1]] * 1e-9
              for name, group in (("rise_delay", "cell_rise"), ("fall_delay", "cell_fall"),
                                  ("rise_slew", "rise_transition"), ("fall_slew", "fall_transition"))}
    print(f"corner {corner.name}, c43_1 I0 to X3 with I1 I2 I3 high, slew {slew_ns} ns, load {load_pf} pF")
    print("figure | Liberty | second simulation | ratio")
    for name in names:
        second = values[name]
        print(f"{name.replace('_', ' ')} | {tables[name] * 1e12:.2f} ps | {second * 1e12:.2f} ps | "
              f"{tables[name] / second:.4f}")


# X3 on a c53_1 sum input and 20 fF of wire, X2 and X1 on 5 fF, as in benches/output_loads.py
UNEQUAL = {"X3": 0.031, "X2": 0.005, "X1": 0.005}


def unequal_run(corner, lib_folder, extracted):
    corner = char.CORNERS[corner]
    vdd = corner.vdd
    slew_ns = output_loads.SLEW
    fields = pulse(corner, ("c43_1", extracted), (char.SLEWS.index(slew_ns), 0))
    # the window of the heaviest load, the same as the bench's
    span = char.window(slew_ns, max(UNEQUAL.values()))
    fields.update(fall=fields["rise"] + span, fallen=fields["rise"] + span + char.ramp(slew_ns),
                  stop=fields["rise"] + 2 * span)
    # X2 falls as I0 rises, and rises as it falls
    values = batch(COUNTER_DECK.format(**fields, step=1e-12, half=vdd / 2, low=vdd * char.LOW,
                                       high=vdd * char.HIGH, output="x2", sense="fall", other="rise",
                                       load3=UNEQUAL["X3"], load2=UNEQUAL["X2"], load1=UNEQUAL["X1"]),
                   ("rise_delay", "fall_delay"))

    library = liberty.read(Path(lib_folder) / f"treslice_{corner.name}.lib")
    timing = next(group for group in library.child("cell", "c43_1").child("pin", "X2").children("timing")
                  if group.attributes["related_pin"] == "I0" and group.attributes.get("when") == "I1&I2&I3")
    print(f"corner {corner.name}, c43_1 I0 to X2 with I1 I2 I3 high, slew {slew_ns} ns, "
          f"X3 {UNEQUAL['X3']} pF, X2 and X1 {UNEQUAL['X2']} pF")
    print("figure | Liberty at X2's load | second simulation | ratio")
    for name, group in (("rise_delay", "cell_rise"), ("fall_delay", "cell_fall")):
        table = liberty.lookup(library, timing.children(group)[0], slew_ns, UNEQUAL["X2"]) * 1e-9
        print(f"{name.replace('_', ' ')} | {table * 1e12:.2f} ps | {values[name] * 1e12:.2f} ps | "
              f"{table / values[name]:.4f}")


def main():
    parser = argparse.ArgumentParser(prog="python benches/char_check.py")
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=sorted(char.CORNERS))
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--extracted", default="build/extracted")
    args = parser.parse_args()
    run(args.corner, args.lib, args.extracted)
    counter_run(args.corner, args.lib, args.extracted)
    unequal_run(args.corner, args.lib, args.extracted)


if __name__ == "__main__":
    main()
