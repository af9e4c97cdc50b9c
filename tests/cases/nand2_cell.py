from treslice.circuit import Circuit, Device
from treslice.primitives import Column

NAME = "nand2_case"
FUNCTIONS = {"Y": "~(A & B)"}


def circuit():
    return Circuit(NAME, inputs=["A", "B"], outputs=["Y"], devices=[
        Device("MN1", "nmos", "Y", "A", "n1", 740),
        Device("MN2", "nmos", "n1", "B", "VSS", 740),
        Device("MP1", "pmos", "Y", "A", "VDD", 1120),
        Device("MP2", "pmos", "Y", "B", "VDD", 1120),
    ]).check()


def stages(cell):
    return [[Column(cell.device(f"MN{k}"), cell.device(f"MP{k}")) for k in (1, 2)]]


# chosen by build.search(nand2_cell), which routes in about a second
PLACEMENT = {
    "sites": 4,
    "stages": (
        ("MN1", "MN2"),
    ),
    "tracks": {},
    "rank": (0, 4, -5, 1, 0),
}
