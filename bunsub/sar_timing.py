"""Reset and strobe times of the benches that calibrate from the operating point."""

# Reset is released after the LO, the clock and the comparator have run for
# 175 ns. An earlier release lets the first decision see the comparator's
# kickback and the reference gates still settling from the LO's start.
RST_RISE = 175e-9
T_END = 570e-9

# comparator decisions that the SAR keeps: falling CLK edges ahead of the
# rising edges that take bits 4, 3, 2, 1 and 0
STROBES = {4: 175e-9, 3: 275e-9, 2: 375e-9, 1: 425e-9, 0: 475e-9}
