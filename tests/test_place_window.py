"""Tests of the mode-window placement."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "place_window.py"
SPEC = importlib.util.spec_from_file_location("place_window", SCRIPT)
place_window = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(place_window)

HEADER = "mode,point,process,vdd_v,temp_c,load_ua,dn_v,dp_v,vout_v,at_floor,run\n"


def need(load, base, slope):
    """A straight-line need in V for a load in uA."""
    return base + slope * load


def mapping(tmp_path, extra=""):
    """A made-up mapping: linear needs 0.20 V + 1 mV/uA, skip 0.24 V + 1 mV/uA at tt and 27 C,
    and at ff_hot 0.19 V + 1 mV/uA and 0.23 V + 0.5 mV/uA. The P rail needs 10 mV less."""
    lines = [HEADER.strip(), "# a comment line is skipped"]
    for point, process, temp, (linear_base, skip_base, skip_slope) in (
            ("tt", "tt", 27, (0.20, 0.24, 1e-3)), ("ff_hot", "ff", 70, (0.19, 0.23, 0.5e-3))):
        for load in (10, 20, 45, 75, 100):
            for mode, base, slope in (("linear", linear_base, 1e-3), ("skip", skip_base, skip_slope)):
                drive = need(load, base, slope)
                lines.append(f"{mode},{point},{process},1.5,{temp},{load},{drive:.6f},{drive - 0.01:.6f},"
                             f"2.192,0,made up")
    path = tmp_path / "mapping.csv"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def laws(floor_tt=0.29, minimum_tt=0.23, floor_ff=0.29):
    floor = place_window.Law({"ss": 0.30, "tt": floor_tt, "ff": floor_ff}, 0.0)
    minimum = place_window.Law({"ss": 0.24, "tt": minimum_tt, "ff": 0.23}, 0.0)
    return floor, minimum


def by_point(results, point, rail):
    return next(result for result in results if result["point"] == point and result["rail"] == rail)


def test_known_loads_at_tt(tmp_path):
    rows = place_window.read_mapping(mapping(tmp_path))
    floor, minimum = laws()
    results = place_window.place(rows, floor, minimum, band=0.02)
    tt = by_point(results, "tt", "dn")
    # 0.23 V linear: 30 uA; 0.29 V skip: 50 uA; 0.31 V skip: 70 uA
    assert tt["l_f"] == pytest.approx(30.0)
    assert tt["l_b"] == pytest.approx(50.0)
    assert tt["l_t"] == pytest.approx(70.0)
    assert tt["l_f_margin"] == pytest.approx(30.0 - 12.5)
    assert tt["l_b_margin"] == pytest.approx(50.0 - 1.25 * 30.0)
    assert tt["l_t_margin"] == pytest.approx(83.0 - 70.0)
    # the P rail needs 10 mV less, so each load is 10 uA higher
    tt_p = by_point(results, "tt", "dp")
    assert (tt_p["l_f"], tt_p["l_b"], tt_p["l_t"]) == pytest.approx((40.0, 60.0, 80.0))


def test_the_skip_slope_sets_the_band_at_ff(tmp_path):
    rows = place_window.read_mapping(mapping(tmp_path))
    floor, minimum = laws(floor_ff=0.25)
    results = place_window.place(rows, floor, minimum, band=0.02)
    ff = by_point(results, "ff_hot", "dn")
    # 0.25 V at 0.5 mV/uA from 0.23 V: 40 uA, and the band's 20 mV adds another 40 uA
    assert ff["l_b"] == pytest.approx(40.0)
    assert ff["l_t"] == pytest.approx(80.0)
    assert ff["l_f"] == pytest.approx(40.0)
    assert ff["l_b_margin"] == pytest.approx(40.0 - 50.0)


def test_the_temperature_slope_moves_the_level(tmp_path):
    rows = place_window.read_mapping(mapping(tmp_path))
    floor = place_window.Law({"ss": 0.30, "tt": 0.29, "ff": 0.25}, 1.0)
    minimum = place_window.Law({"ss": 0.24, "tt": 0.23, "ff": 0.23}, 0.0)
    ff = by_point(place_window.place(rows, floor, minimum, band=0.0), "ff_hot", "dn")
    # 43 K at 1 mV/K lifts the floor to 0.293 V: (0.293 - 0.23) / 0.5 mV/uA
    assert ff["floor_v"] == pytest.approx(0.293)
    assert ff["l_b"] == pytest.approx(126.0)
    assert "B" in ff["extrapolated"]


def test_an_offset_moves_the_loads_the_right_way(tmp_path):
    rows = place_window.read_mapping(mapping(tmp_path))
    floor, minimum = laws()
    raised = by_point(place_window.place(rows, floor, minimum, 0.02, offset=0.005), "tt", "dn")
    assert raised["l_f"] == pytest.approx(35.0)
    assert raised["l_t"] == pytest.approx(75.0)


def test_worst_is_the_lowest_in_either_order(tmp_path):
    first = [{"point": "a", "rail": "dn", "l_t_margin": 3.0}, {"point": "b", "rail": "dp", "l_t_margin": -2.0}]
    assert place_window.worst(first, "l_t_margin") == (-2.0, "b dp")
    assert place_window.worst(first[::-1], "l_t_margin") == (-2.0, "b dp")


def test_three_sigma_takes_the_worse_sign(tmp_path):
    rows = place_window.read_mapping(mapping(tmp_path))
    floor, minimum = laws(floor_ff=0.22)
    spread = place_window.at_three_sigma(rows, floor, minimum, 0.02, 0.004)
    # -12 mV lowers L_F to 18 uA on the N rail at tt, and +12 mV raises L_T to 92 uA on its
    # P rail, which needs 10 mV less
    assert spread["l_f_margin"][0] == pytest.approx(18.0 - 12.5)
    assert spread["l_f_margin"][1] == "tt dn, -3 sigma"
    assert spread["l_t_margin"][0] == pytest.approx(83.0 - 92.0)
    assert spread["l_t_margin"][1] == "tt dp, +3 sigma"


def test_rows_at_the_floor_are_left_out(tmp_path):
    extra = "skip,low,tt,1.5,27,10,0.300,0.290,2.230,1,made up\n"
    extra += "skip,low,tt,1.5,27,20,0.260,0.250,2.192,0,made up\n"
    extra += "skip,low,tt,1.5,27,40,0.280,0.270,2.192,0,made up\n"
    rows = place_window.read_mapping(mapping(tmp_path, extra))
    loads, drives = place_window.need_curve(rows, "low", "skip", "dn")
    assert loads.tolist() == [20, 40]


def test_the_command_prints_the_rules(tmp_path, capsys):
    code = place_window.main([str(mapping(tmp_path)), "--floor", "0.30,0.29,0.29", "--band", "0.5"])
    out = capsys.readouterr().out
    assert "L_T <= 83.0 uA" in out
    assert code in (0, 1)


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    ("mode,point,load_ua\nlinear,tt,10\n", "header"),
    (HEADER + "linear,tt,tt,1.5,27,ten,0.2,0.2,2.19,0,x\n", "not a number"),
    (HEADER + "linear,tt,tt,1.5,27,10,0.2,0.2,2.19,0\n", "fields"),
    (HEADER + "hold,tt,tt,1.5,27,10,0.2,0.2,2.19,0,x\n", "mode"),
    (HEADER + "linear,tt,nokit,1.5,27,10,0.2,0.2,2.19,0,x\n", "process"),
    (HEADER + "linear,tt,tt,1.5,27,10,nan,0.2,2.19,0,x\n", "finite"),
])
def test_garbled_mapping_fails(tmp_path, text, message):
    path = tmp_path / "mapping.csv"
    path.write_text(text)
    with pytest.raises(place_window.PlacementError, match=message):
        place_window.read_mapping(path)


def test_missing_mapping_fails_loudly(tmp_path, capsys):
    assert place_window.main([str(tmp_path / "none.csv")]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_a_need_that_falls_with_load_fails(tmp_path):
    extra = ("linear,odd,tt,1.5,27,10,0.25,0.24,2.19,0,x\n"
             "linear,odd,tt,1.5,27,20,0.22,0.21,2.19,0,x\n")
    rows = place_window.read_mapping(mapping(tmp_path, extra))
    with pytest.raises(place_window.PlacementError, match="does not rise"):
        place_window.place(rows, *laws(), band=0.02)
