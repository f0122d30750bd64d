"""Column tables that the post-script tests write as testbench records."""

import numpy as np


def write_table(path, names, columns):
    data = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
