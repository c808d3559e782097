"""QA rules on tables"""

import math


def table_faults(name, values, is_slew):
    """Faults of one 7x7 table: non-finite entries, non-positive slews, a fall with load."""
    faults = []
    for i, row in enumerate(values):
        for j, value in enumerate(row):
            if not math.isfinite(value):
                faults.append(f"{name}[{i}][{j}] is not finite")
            elif is_slew and value <= 0:
                faults.append(f"{name}[{i}][{j}] = {value:g} is not positive")
        for j in range(1, len(row)):
            if math.isfinite(row[j - 1]) and math.isfinite(row[j]) and row[j] < row[j - 1]:
                faults.append(f"{name}[{i}] falls with load from {row[j - 1]:g} to {row[j]:g} at column {j}")
    return faults


def overlap_faults(setup, hold, data_slews, clock_slews):
    """Grid points where setup plus hold is negative."""
    faults = []
    for i, data_slew in enumerate(data_slews):
        for j, clock_slew in enumerate(clock_slews):
            total = setup[i][j] + hold[i][j]
            if not math.isfinite(total) or total < 0:
                faults.append(f"data slew {data_slew:g} ps, clock slew {clock_slew:g} ps "
                              f"({setup[i][j]:g} + {hold[i][j]:g} ps)")
    return faults
