from ..circuit import Circuit, Device
from ..primitives import Column
from . import xor2

NAME = "fa_1"
FUNCTIONS = {"CO": "(A & B) | (CI & (A | B))", "S": "A ^ B ^ CI"}

# aoi22 of the carry, before its _1 inverter
AOI_NMOS = 550
AOI_PMOS = 840


def circuit():
    # p = a xor b and s = p xor ci, each the nor2 and aoi21 of xor2_1; co = a & b | p & ci
    devices = xor2.devices("p", first=1) + [
        Device("MN6", "nmos", "cob", "A", "ng", AOI_NMOS),
        Device("MN7", "nmos", "ng", "B", "VSS", AOI_NMOS),
        Device("MN8", "nmos", "cob", "p", "nc", AOI_NMOS),
        Device("MN9", "nmos", "nc", "CI", "VSS", AOI_NMOS),
        Device("MP6", "pmos", "pc", "A", "VDD", AOI_PMOS),
        Device("MP7", "pmos", "pc", "B", "VDD", AOI_PMOS),
        Device("MP8", "pmos", "cob", "p", "pc", AOI_PMOS),
        Device("MP9", "pmos", "cob", "CI", "pc", AOI_PMOS),
        Device("MN10", "nmos", "CO", "cob", "VSS", 740),
        Device("MP10", "pmos", "CO", "cob", "VDD", 1120),
    ] + xor2.devices("S", first=11, inputs=("p", "CI"), tag="s")
    return Circuit(NAME, inputs=["A", "B", "CI"], outputs=["CO", "S"], devices=devices).check()


def stages(cell):
    # a xor b, the carry, then p xor ci: a and b stay left of the sum and ci right of the first xor
    return [[Column(cell.device(f"MN{k}"), cell.device(f"MP{k}")) for k in range(first, first + 5)]
            for first in (1, 6, 11)]
