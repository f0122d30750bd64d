"""Held pump settled from EN low: the end state that seeds the loop testbench."""

import os

import measure

RAW = "held_end.raw"


def read_raw(path):
    """Names and last values of every voltage vector in an ascii rawfile."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    count = points = None
    names = []
    for index, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for entry in lines[index + 1:index + 1 + count]:
                fields = entry.split()
                name = fields[1]
                if name.startswith("v(") and name.endswith(")"):
                    name = name[2:-1]
                names.append((name, fields[2]))
        elif line.startswith("Values:"):
            values = [field for row in lines[index + 1:] for field in row.split()]
            break
    else:
        raise measure.MeasureError(f"{path} has no values")
    if not count or not points or len(names) != count:
        raise measure.MeasureError(f"{path} has a header that cannot be read")

    # Each point is its index followed by one value for each vector
    width = count + 1
    if len(values) != width * points:
        raise measure.MeasureError(f"{path} holds {len(values)} fields, not {width * points}")
    last = values[-count:]
    return {name: float(value) for (name, kind), value in zip(names, last) if kind == "voltage"}


def body():
    state = read_raw(os.path.join(os.environ.get("SIGNOFF_DIR", "."), RAW))
    measure.report("vout_v", state["vout"])
    measure.report("vfb_error_mv", 1e3 * (state["xea.vfb"] - state["vref"]))
    measure.report("nodes", len(state))


if __name__ == "__main__":
    measure.main(body)
