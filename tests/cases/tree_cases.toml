# the reference's cases, each recomputed by tests/test_tree.py by hand and by the planner

[four_ones]
# a conventional 4-2 compressor of two chained full adders takes X1..X4 = 1, CIN = 0
inputs = [1, 1, 1, 1]
carry_in = 0
chained = { carry_out = 1, carry = 1, sum = 0 }
counter_43 = [0, 0, 1]   # X1 X2 X3, least significant first: four ones give X3 X2 X1 = 100

[column10]
width = 16
column = 10              # counted from 1, as the reference does
bits = 10
counters = ["c73", "fa"]
bits_out = 5

[column16]
width = 16
column = 16
bits = 16
counters = ["c73", "c73"]
passed = 2
bits_out = 8

[stage_counts]
# the reference reports 5 stages with its compressors and 7 conventional for 16 x 16; compared, not required
reference_16_compressor = 5
reference_16_conventional = 7
