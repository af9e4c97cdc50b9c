Comparison with the kit
=======================

The bench ``versus_kit`` is not built yet, and its rows stand in
``signoff/pending``. It will measure each cell after extraction beside its kit
reference at both corners and print the delay, energy and leakage ratios that
the specification bounds. Two rules from the second review of the plan bind
its design.

Every input on both sides is driven through the kit's sg13g2_buf_1, and the
ramp of 60 ps is applied to the buffer's input. Delay is taken from the
buffer's input, and the buffers' supply energy is counted on both sides. An
ideal source would otherwise supply, free of delay and energy, the charge that
a transmission-gate input draws through a source or drain, and a cell could
print ratios below 1.0 while being slower in a tree.

The project's cell is searched for its slowest side states at the bench's own
ramp and load, as the kit composition is. States found at the middle grid
point of characterisation are not reused, because another state can be the
slowest at a different slew and load. For the same reason, characterisation
re-times the slowest few states at the corners of the Liberty grid and keeps
the greatest delay.
