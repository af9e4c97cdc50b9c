from ..circuit import Circuit, Device
from ..primitives import Column
from . import xor2

NAME = "c43_1"
FUNCTIONS = {
    "X1": "I0 ^ I1 ^ I2 ^ I3",
    "X2": "(I0 & I1) ^ (I2 & I3) ^ ((I0 ^ I1) & (I2 ^ I3))",
    "X3": "I0 & I1 & I2 & I3",
}

# inner gates at the half adder's nand2 widths; every output stage at the _1 drive
NAND_NMOS = 640
NAND_PMOS = 840


def nand2(output, a, b, first, tag):
    return [
        Device(f"MN{first}", "nmos", output, a, f"n{tag}", NAND_NMOS),
        Device(f"MN{first + 1}", "nmos", f"n{tag}", b, "VSS", NAND_NMOS),
        Device(f"MP{first}", "pmos", output, a, "VDD", NAND_PMOS),
        Device(f"MP{first + 1}", "pmos", output, b, "VDD", NAND_PMOS),
    ]


def devices():
    # two half adders: carries kept inverted (c1b, c2b), sums s1 and s2 restored by the aoi21 of xor2_1
    found = nand2("c1b", "I0", "I1", 1, "c1")
    found += xor2.devices("s1", first=3, inputs=("I0", "I1"), tag="1")
    found += nand2("c2b", "I2", "I3", 8, "c2")
    found += xor2.devices("s2", first=10, inputs=("I2", "I3"), tag="2")

    # weight 1: X1 = s1 ^ s2
    found += xor2.devices("X1", first=15, inputs=("s1", "s2"), tag="3")

    # weight 2: the carries c1, c2 and t = s1 & s2 are never all three high, and t never with either
    # carry, so X3 = c1 & c2 and X2 = (c1 | c2 | t) & !X3
    found += nand2("tb", "s1", "s2", 20, "t")
    found += [
        Device("MN22", "nmos", "X3", "c1b", "VSS", 740),
        Device("MN23", "nmos", "X3", "c2b", "VSS", 740),
        Device("MP22", "pmos", "x3p", "c1b", "VDD", 1120),
        Device("MP23", "pmos", "X3", "c2b", "x3p", 1120),
        # X2 = !(X3 | c1b & c2b & tb)
        Device("MN24", "nmos", "X2", "X3", "VSS", 740),
        Device("MN25", "nmos", "X2", "c1b", "x2n1", 740),
        Device("MN26", "nmos", "x2n1", "c2b", "x2n2", 740),
        Device("MN27", "nmos", "x2n2", "tb", "VSS", 740),
        Device("MP24", "pmos", "X2", "X3", "x2p", 1120),
        Device("MP25", "pmos", "x2p", "c1b", "VDD", 1120),
        Device("MP26", "pmos", "x2p", "c2b", "VDD", 1120),
        Device("MP27", "pmos", "x2p", "tb", "VDD", 1120),
    ]
    return found


def circuit():
    return Circuit(NAME, inputs=["I0", "I1", "I2", "I3"], outputs=["X3", "X2", "X1"], devices=devices()).check()


def columns(cell, numbers):
    return [Column(cell.device(f"MN{k}"), cell.device(f"MP{k}")) for k in numbers]


def stages(cell):
    return [
        columns(cell, range(1, 8)),
        columns(cell, (22, 23)),
        columns(cell, range(8, 15)),
        columns(cell, (20, 21, 24, 25, 26, 27)),
        columns(cell, range(15, 20)),
    ]
