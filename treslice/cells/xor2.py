from ..circuit import Circuit, Device
from ..primitives import Column

NAME = "xor2_1"
FUNCTION = "X = A ^ B"

# nor2 widths in nm, chosen by benches/xor2_sizing.py; the aoi21 is the _1 output stage
NOR_NMOS = 550
NOR_PMOS = 840


def circuit(nor_nmos=NOR_NMOS, nor_pmos=NOR_PMOS):
    # nor2 into aoi21: x = !(a & b | !(a | b)), inputs on gates only
    return Circuit(NAME, inputs=["A", "B"], outputs=["X"], devices=[
        Device("MN1", "nmos", "nor", "A", "VSS", nor_nmos),
        Device("MN2", "nmos", "nor", "B", "VSS", nor_nmos),
        Device("MP1", "pmos", "pnor", "A", "VDD", nor_pmos),
        Device("MP2", "pmos", "nor", "B", "pnor", nor_pmos),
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
