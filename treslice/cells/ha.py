from ..circuit import Circuit, Device
from ..primitives import Column
from . import xor2

NAME = "ha_1"
FUNCTIONS = {"CO": "A & B", "S": "A ^ B"}

NAND_NMOS = 640
NAND_PMOS = 840


def circuit():
    # nand2 and inverter for the carry, the nor2 and aoi21 of xor2_1 for the sum
    return Circuit(NAME, inputs=["A", "B"], outputs=["CO", "S"], devices=[
        Device("MN1", "nmos", "nand", "A", "n1", NAND_NMOS),
        Device("MN2", "nmos", "n1", "B", "VSS", NAND_NMOS),
        Device("MP1", "pmos", "nand", "A", "VDD", NAND_PMOS),
        Device("MP2", "pmos", "nand", "B", "VDD", NAND_PMOS),
        Device("MN3", "nmos", "CO", "nand", "VSS", 740),
        Device("MP3", "pmos", "CO", "nand", "VDD", 1120),
    ] + xor2.devices("S", first=4)).check()


def stages(cell):
    carry = [Column(cell.device(f"MN{k}"), cell.device(f"MP{k}")) for k in (1, 2, 3)]
    return [carry, xor2.columns(cell, first=4)]


# chosen by `python -m treslice.build --search ha_1`; search again after any change to the circuit or its stages
PLACEMENT = {
    "sites": 12,
    "stages": (
        ("MN3", "MN2", "MN1"),
        ("MN7", "MN6", "MN4", "MN5", "MN8"),
    ),
    "tracks": {"CO": 480, "S": 4320},
    "rank": (0, 12, -1, 41, 183),
}
