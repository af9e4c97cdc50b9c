from treslice.cells import fa
from treslice.primitives import Column

# fa_1's mirror adder with each output inverter in the stage of its network, which the slice router does not
# route (row router:inverters_inside_stages); fa_1 routes with both inverters in a stage of their own
circuit = fa.circuit


def stages(cell):
    carry = [1, 2, 3, 4, 5, 13]
    total = [6, 7, 8, 9, 10, 11, 12, 14]
    return [[Column(cell.device(f"MN{k}"), cell.device(f"MP{k}")) for k in stage] for stage in (carry, total)]
