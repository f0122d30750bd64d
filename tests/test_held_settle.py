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


def generator():
    """The seed generator, which lives beside the testbenches."""
    import os
    import sys
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
    import make_held_guess
    return make_held_guess


def test_ota_seed_names_only_its_own_nodes():
    # A seed on a net that the ota testbench lacks stops ngspice before the first analysis
    import os
    make_held_guess = generator()
    path = os.path.join(os.path.dirname(__file__), "..", "benches", "ota_guess.spice")
    with open(path) as handle:
        names = [line.split("v(", 1)[1].split(")", 1)[0] for line in handle if line.startswith(".nodeset")]
    assert names
    for name in names:
        if "." in name:
            assert name.startswith(make_held_guess.OTA_BLOCKS) and name.count(".") == 1
        else:
            assert name in make_held_guess.OTA_NETS


def test_ota_names_keep_block_nodes_and_shared_nets():
    make_held_guess = generator()
    names = ["eaout", "vout", "xea.comp", "xea.xcc.1", "xps.ndrv", "xvi.sum_d", "clk"]
    assert make_held_guess.ota_names(names) == ["xea.comp", "xvi.sum_d", "eaout"]
