from ..circuit import Circuit, Device
from ..primitives import Column

NAME = "xor2_1"
FUNCTION = "X = A ^ B"


def circuit():
    # nor2 into aoi21: x = !(a & b | !(a | b)), inputs on gates only
    return Circuit(NAME, inputs=["A", "B"], outputs=["X"], devices=[
        Device("MN1", "nmos", "nor", "A", "VSS", 550),
        Device("MN2", "nmos", "nor", "B", "VSS", 550),
        Device("MP1", "pmos", "pnor", "A", "VDD", 1000),
        Device("MP2", "pmos", "nor", "B", "pnor", 1000),
        Device("MN3", "nmos", "naoi", "A", "VSS", 740),
        Device("MN4", "nmos", "X", "B", "naoi", 740),
        Device("MN5", "nmos", "X", "nor", "VSS", 740),
        Device("MP3", "pmos", "paoi", "A", "VDD", 1120),
        Device("MP4", "pmos", "paoi", "B", "VDD", 1120),
        Device("MP5", "pmos", "X", "nor", "paoi", 1120),
    ]).check()


def columns(cell):
    pairs = [("MN1", "MP1"), ("MN2", "MP2"), ("MN3", "MP3"), ("MN4", "MP4"), ("MN5", "MP5")]
    return [Column(cell.device(n), cell.device(p)) for n, p in pairs]


PIN_TRACKS = {}
