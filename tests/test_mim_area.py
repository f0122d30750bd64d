"""MIM area of the IP against the kit's per-chip rule (design review R1)."""

import glob
import os

import pytest

import mim_area

ROOT = os.path.join(os.path.dirname(__file__), "..")
TOTAL_LIMIT_UM2 = 100_000  # the IP's share of the kit's recommended rule MIM.gR
UNIT_LIMIT_UM2 = 5_625     # the kit's rule MIM.g


def test_parser_on_sample():
    with open(os.path.join(ROOT, "tests", "cases", "mim_sample.spice")) as handle:
        found = mim_area.units(handle.read())
    assert [name for name, *_ in found] == ["XC1", "XC2", "XC3"]
    areas = [w * l * m for _, w, l, m in found]
    assert areas == pytest.approx([19600.0, 200.0, 25.0])


@pytest.mark.parametrize("line", ["XC1 a b cap_cmim w=70u", "XC1 a b cap_cmim w=7x0u l=1u",
                                  "XC1 a b cap_cmim 70u 70u"])
def test_parser_fails_on_garbled_instance(line):
    with pytest.raises(ValueError):
        mim_area.units(line)


def circuit_units():
    files = sorted(glob.glob(os.path.join(ROOT, "circuit", "*.spice")))
    assert files, "no circuit files"
    found = []
    for path in files:
        with open(path) as handle:
            found += [(os.path.basename(path), *unit) for unit in mim_area.units(handle.read())]
    return found


def test_mim_area_of_the_ip():
    found = circuit_units()
    assert found, "no cap_cmim in circuit/"
    total = sum(w * l * m for _, _, w, l, m in found)
    print(f"MIM area {total:.0f} um^2 in {len(found)} instances")
    assert total < TOTAL_LIMIT_UM2


def test_mim_units_under_the_unit_rule():
    for path, name, w, l, _ in circuit_units():
        assert w * l < UNIT_LIMIT_UM2, f"{path} {name}: {w * l:.0f} um^2"
