"""MIM area of the cap_cmim instances in SPICE files."""

import re

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[munpf]?)[a-z]*$")


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"cannot read the number {text!r}")
    if match.group(2) == "meg":
        return float(match.group(1)) * 1e6
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def units(text):
    """(instance, width_um, length_um, multiplier) of each cap_cmim."""
    found = []
    for line in logical_lines(text):
        fields = line.split()
        if not fields[0].lower().startswith("x") or "cap_cmim" not in (f.lower() for f in fields):
            continue
        params = {}
        for field in fields[fields.index(next(f for f in fields if f.lower() == "cap_cmim")) + 1:]:
            if "=" not in field:
                raise ValueError(f"{fields[0]}: cannot read {field!r}")
            key, text_value = field.split("=", 1)
            params[key.lower()] = value(text_value)
        if "w" not in params or "l" not in params:
            raise ValueError(f"{fields[0]}: cap_cmim without w and l")
        found.append((fields[0], params["w"] * 1e6, params["l"] * 1e6, params.get("m", 1.0)))
    return found
