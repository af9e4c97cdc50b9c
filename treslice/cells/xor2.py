from ..circuit import Circuit, Device
from ..primitives import Column

NAME = "xor2_1"
FUNCTIONS = {"X": "A ^ B"}

# nor2 widths in nm, chosen by benches/xor2_sizing.py; the aoi21 is the _1 output stage
NOR_NMOS = 550
NOR_PMOS = 840


def devices(output, first=1, nor_nmos=NOR_NMOS, nor_pmos=NOR_PMOS, inputs=("A", "B"), tag=""):
    # nor2 into aoi21: output = !(a & b | !(a | b)), inputs on gates only
    n, p = (lambda k: f"MN{first + k}"), (lambda k: f"MP{first + k}")
    a, b = inputs
    nor, pnor, naoi, paoi = (name + tag for name in ("nor", "pnor", "naoi", "paoi"))
    return [
        Device(n(0), "nmos", nor, a, "VSS", nor_nmos),
        Device(n(1), "nmos", nor, b, "VSS", nor_nmos),
        Device(p(0), "pmos", pnor, a, "VDD", nor_pmos),
        Device(p(1), "pmos", nor, b, pnor, nor_pmos),
        Device(n(2), "nmos", naoi, a, "VSS", 740),
        Device(n(3), "nmos", output, b, naoi, 740),
        Device(n(4), "nmos", output, nor, "VSS", 740),
        Device(p(2), "pmos", paoi, a, "VDD", 1120),
        Device(p(3), "pmos", paoi, b, "VDD", 1120),
        Device(p(4), "pmos", output, nor, paoi, 1120),
    ]


def circuit(nor_nmos=NOR_NMOS, nor_pmos=NOR_PMOS):
    return Circuit(NAME, inputs=["A", "B"], outputs=["X"],
                   devices=devices("X", nor_nmos=nor_nmos, nor_pmos=nor_pmos)).check()


def columns(cell, first=1):
    return [Column(cell.device(f"MN{first + k}"), cell.device(f"MP{first + k}")) for k in range(5)]


def stages(cell):
    return [columns(cell)]


# chosen by `python -m treslice.build --search xor2_1`; search again after any change to the circuit or its stages
PLACEMENT = {
    "sites": 8,
    "stages": (
        ("MN2", "MN1", "MN3", "MN4", "MN5"),
    ),
    "tracks": {},
    "rank": (0, 8, -3, 23, 0),
}
