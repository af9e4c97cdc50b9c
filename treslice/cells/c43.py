from ..circuit import Circuit, Device
from ..placer import Fixed
from ..primitives import Column
from . import xor2

NAME = "c43_1"
FUNCTIONS = {
    "X1": "I0 ^ I1 ^ I2 ^ I3",
    "X2": "(I0 & I1) ^ (I2 & I3) ^ ((I0 ^ I1) & (I2 ^ I3))",
    "X3": "I0 & I1 & I2 & I3",
}

# the nand2 of each half adder; every other stage at the _1 drive
NAND_NMOS = 640
NAND_PMOS = 840

# the search starts here, with room between the stages for the nets that pass them
SITES = 46
STAGE_GAP = 480


def half_adder(a, b, first, tag):
    # carry and sum both inverted: c = !(a & b), s = !((a | b) & c), as nand2 into oai21
    carry, total = f"c{tag}b", f"s{tag}b"
    n, p = (lambda k: f"MN{first + k}"), (lambda k: f"MP{first + k}")
    return [
        Device(n(0), "nmos", carry, a, f"nc{tag}", NAND_NMOS),
        Device(n(1), "nmos", f"nc{tag}", b, "VSS", NAND_NMOS),
        Device(p(0), "pmos", carry, a, "VDD", NAND_PMOS),
        Device(p(1), "pmos", carry, b, "VDD", NAND_PMOS),
        Device(n(2), "nmos", total, a, f"ns{tag}", 740),
        Device(n(3), "nmos", total, b, f"ns{tag}", 740),
        Device(n(4), "nmos", f"ns{tag}", carry, "VSS", 740),
        Device(p(2), "pmos", f"ps{tag}", a, "VDD", 1120),
        Device(p(3), "pmos", total, b, f"ps{tag}", 1120),
        Device(p(4), "pmos", total, carry, "VDD", 1120),
    ]


def devices():
    found = half_adder("I0", "I1", 1, "1") + half_adder("I2", "I3", 6, "2")

    # weight 1: X1 = s1 ^ s2, the same as the xor of the inverted sums; its nor2 gives t = s1 & s2
    found += xor2.devices("X1", first=11, inputs=("s1b", "s2b"))
    found += [Device("MN16", "nmos", "tb", "nor", "VSS", 740), Device("MP16", "pmos", "tb", "nor", "VDD", 1120)]

    # weight 2: the carries c1, c2 and t are never all three high, and t never with either carry,
    # so X3 = c1 & c2 and X2 = (c1 | c2 | t) & !X3 = !(X3 | c1b & c2b & tb). X2 reads a copy of X3 from a
    # nor2 of its own, so that its delay does not depend on the load on X3
    found += [
        Device("MN17", "nmos", "X3", "c1b", "VSS", 740),
        Device("MN18", "nmos", "X3", "c2b", "VSS", 740),
        Device("MP17", "pmos", "x3p", "c1b", "VDD", 1120),
        Device("MP18", "pmos", "X3", "c2b", "x3p", 1120),
        Device("MN23", "nmos", "x3i", "c1b", "VSS", 740),
        Device("MN24", "nmos", "x3i", "c2b", "VSS", 740),
        Device("MP23", "pmos", "x3ip", "c1b", "VDD", 1120),
        Device("MP24", "pmos", "x3i", "c2b", "x3ip", 1120),
        Device("MN19", "nmos", "X2", "x3i", "VSS", 740),
        Device("MN20", "nmos", "X2", "c1b", "x2n1", 740),
        Device("MN21", "nmos", "x2n1", "c2b", "x2n2", 740),
        Device("MN22", "nmos", "x2n2", "tb", "VSS", 740),
        Device("MP19", "pmos", "X2", "x3i", "x2p", 1120),
        Device("MP20", "pmos", "x2p", "c1b", "VDD", 1120),
        Device("MP21", "pmos", "x2p", "c2b", "VDD", 1120),
        Device("MP22", "pmos", "x2p", "tb", "VDD", 1120),
    ]
    return found


def circuit():
    return Circuit(NAME, inputs=["I0", "I1", "I2", "I3"], outputs=["X3", "X2", "X1"], devices=devices()).check()


def columns(cell, numbers):
    return [Column(cell.device(f"MN{k}"), cell.device(f"MP{k}")) for k in numbers]


def stages(cell):
    # the half adders at the ends in orders that route with their carry and sum leaving towards the middle
    return [
        Fixed(columns(cell, (1, 2, 5, 4, 3))),
        columns(cell, (17, 18)),
        columns(cell, (23, 24)),
        columns(cell, (19, 20, 21, 22)),
        columns(cell, (16,)),
        Fixed(columns(cell, (15, 14, 13, 11, 12))),
        Fixed(columns(cell, (6, 7, 8, 9, 10))),
    ]


# chosen by `python -m treslice.build --search c43_1`; search again after any change to the circuit or its stages
PLACEMENT = {
    "sites": 46,
    "stages": (
        ("MN1", "MN2", "MN5", "MN4", "MN3"),
        ("MN18", "MN17"),
        ("MN23", "MN24"),
        ("MN20", "MN21", "MN22", "MN19"),
        ("MN16",),
        ("MN15", "MN14", "MN13", "MN11", "MN12"),
        ("MN6", "MN7", "MN8", "MN9", "MN10"),
    ),
    "tracks": {"X3": 5760, "X2": 9600, "X1": 13440},
    "rank": (0, 46, 0, 170, 1500),
}
