from ..circuit import Circuit, Device
from ..placer import Fixed
from . import c43, fa, xor2
from .c43 import NAND_NMOS, NAND_PMOS

NAME = "c53_1"
# & and | stay inside parentheses next to ^, because Liberty binds ^ before & where Python and Verilog bind it after
FUNCTIONS = {
    "X1": "I0 ^ I1 ^ I2 ^ I3 ^ I4",
    "X2": "(I0 & I1) ^ ((I2 & I3) | (I4 & (I2 | I3))) ^ ((I0 ^ I1) & (I2 ^ I3 ^ I4))",
    "X3": "((I2 & I3) | (I4 & (I2 | I3))) & ((I0 & I1) | ((I0 ^ I1) & (I2 ^ I3 ^ I4)))",
}

# the search starts here: none of the 24 placements and pin choices tried in 56 sites routed
SITES = 57
STAGE_GAP = 480


def devices():
    # the full adder is fa_1's mirror adder without its output inverters: c2b and s2b come out inverted
    found = c43.half_adder("I0", "I1", 1, "1")
    found += fa.mirror("nmos", "I2", "I3", "I4", "c2b", "s2b", 6, "nf")
    found += fa.mirror("pmos", "I2", "I3", "I4", "c2b", "s2b", 6, "pf")

    # weight 1: X1 = s1 ^ s2 from the inverted sums; the xor's nor2 gives t = s1 & s2
    found += xor2.devices("X1", first=18, inputs=("s2b", "s1b"))

    # weight 2: t needs s1, which excludes the half adder's carry c1, so c1 and t are never both high and
    # u = c1 | t is their sum; then X3 = u & c2 and X2 = u ^ c2 = !(X3 | !u & !c2), with ub = !u. X2 reads
    # a copy of X3 from a nor2 of its own, so that its delay does not depend on the load on X3; the copy
    # drives two gates only and takes the half adder's nand2 widths
    found += [
        Device("MN23", "nmos", "c1", "c1b", "VSS", 740),
        Device("MP23", "pmos", "c1", "c1b", "VDD", 1120),
        Device("MN24", "nmos", "ub", "c1", "VSS", 740),
        Device("MN25", "nmos", "ub", "nor", "VSS", 740),
        Device("MP24", "pmos", "pub", "c1", "VDD", 1120),
        Device("MP25", "pmos", "ub", "nor", "pub", 1120),
        Device("MN26", "nmos", "X3", "ub", "VSS", 740),
        Device("MN27", "nmos", "X3", "c2b", "VSS", 740),
        Device("MP26", "pmos", "px3", "ub", "VDD", 1120),
        Device("MP27", "pmos", "X3", "c2b", "px3", 1120),
        Device("MN31", "nmos", "x3i", "ub", "VSS", NAND_NMOS),
        Device("MN32", "nmos", "x3i", "c2b", "VSS", NAND_NMOS),
        Device("MP31", "pmos", "px3i", "ub", "VDD", NAND_PMOS),
        Device("MP32", "pmos", "x3i", "c2b", "px3i", NAND_PMOS),
        Device("MN28", "nmos", "X2", "x3i", "VSS", 740),
        Device("MN29", "nmos", "X2", "ub", "nx2", 740),
        Device("MN30", "nmos", "nx2", "c2b", "VSS", 740),
        Device("MP28", "pmos", "X2", "x3i", "px2", 1120),
        Device("MP29", "pmos", "px2", "ub", "VDD", 1120),
        Device("MP30", "pmos", "px2", "c2b", "VDD", 1120),
    ]
    return found


def circuit():
    return Circuit(NAME, inputs=["I0", "I1", "I2", "I3", "I4"], outputs=["X3", "X2", "X1"],
                   devices=devices()).check()


def stages(cell):
    # the full adder at the left in fa_1's order, so its sum and carry leave to the right as in fa_1, and the
    # half adder at the right end; the two weight-2 gates share one stage
    return [
        Fixed(c43.columns(cell, (10, 9, 8, 6, 7))),
        Fixed(c43.columns(cell, (11, 12, 13, 15, 16, 17, 14))),
        c43.columns(cell, (26, 27, 28, 29, 30)),
        c43.columns(cell, (31, 32)),
        c43.columns(cell, (24, 25)),
        Fixed(c43.columns(cell, (22, 21, 20, 18, 19))),
        c43.columns(cell, (23,)),
        Fixed(c43.columns(cell, (1, 2, 3, 4, 5))),
    ]


# chosen by `python -m treslice.build --search c53_1`; search again after any change to the circuit or its stages
PLACEMENT = {
    "sites": 57,
    "stages": (
        ("MN10", "MN9", "MN8", "MN6", "MN7"),
        ("MN11", "MN12", "MN13", "MN15", "MN16", "MN17", "MN14"),
        ("MN27", "MN26", "MN30", "MN29", "MN28"),
        ("MN31", "MN32"),
        ("MN24", "MN25"),
        ("MN22", "MN21", "MN20", "MN18", "MN19"),
        ("MN23",),
        ("MN1", "MN2", "MN3", "MN4", "MN5"),
    ),
    "tracks": {"X3": 9600, "X2": 13440, "X1": 17280},
    "rank": (0, 57, 0, 229, 2055),
}
