"""Tests of the rawfile reader that seeds the loop testbench."""

import pytest

import held_settle
import measure

RAW = """Title: * run at tt
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vout)\tvoltage
\t2\tv(xea.vfb)\tvoltage
\t3\ti(vmeter)\tcurrent
Values:
 0\t2.49e-05
\t2.19
\t0.2999
\t1e-4
 1\t2.5e-05
\t2.1927
\t0.30008
\t2e-4
"""


def test_last_point_of_each_voltage(tmp_path):
    path = tmp_path / "held_end.raw"
    path.write_text(RAW)
    state = held_settle.read_raw(str(path))
    assert state == {"vout": pytest.approx(2.1927), "xea.vfb": pytest.approx(0.30008)}


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "held_end.raw"
    path.write_text(RAW[:RAW.rindex("\t0.30008")])
    with pytest.raises(measure.MeasureError):
        held_settle.read_raw(str(path))


def test_file_without_values_fails(tmp_path):
    path = tmp_path / "held_end.raw"
    path.write_text(RAW[:RAW.index("Values:")])
    with pytest.raises(measure.MeasureError):
        held_settle.read_raw(str(path))


def test_seed_names_no_drawn_coordinates():
    # The extraction names an unlabelled net by its drawn coordinates, so a seed on such a net
    # stops ngspice's operating point as soon as a device of the power stage moves
    import os
    path = os.path.join(os.path.dirname(__file__), "..", "benches", "held_guess.spice")
    with open(path) as handle:
        seeds = [line for line in handle if line.startswith(".nodeset")]
    assert seeds
    assert not [line for line in seeds if "xps.net_" in line]
