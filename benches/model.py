"""Emrip model bench: block characterisation, the real-number model and the transistor pump."""

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "post"))

import common  # noqa: E402
import measure  # noqa: E402
import model_fit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Divider of the error amplifier as designed, which the model takes and does not measure
R_TOP = 3.45e6
R_MIDDLE = 4.0e3
R_BOTTOM = 543e3

# Amplifier's input step for gm, as model_ota.sp applies it
VFB_STEP = 2e-3

# Transistor pump: the load edge, the settling before its window and the window
LOAD_EDGE = 2.51e-6
SETTLE = 1.5e-6
WINDOW = 1.49e-6

# Model runs: settling and window at each load
MODEL_RUNS = {"100ua": (100e-6, 12e-6, 8e-6), "0ua": (0.0, 15e-6, 60e-6)}

# Lines of an ngspice log that void a run
FATAL = re.compile(r"(^|\s)error( on line|:)|timestep too small|transient op|aborted|unable to find|"
                   r"could not find|cannot open|no such file", re.IGNORECASE)


def say(text):
    print(f"model bench: {text}", flush=True)


def deck(name):
    """Write a deck beside the run with the header, netlist and project paths filled in."""
    folder = measure.run_dir()
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        text = handle.read()
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value or not os.path.isfile(value):
            raise measure.MeasureError(f"{key} is not set to a file")
        text = text.replace(f"${key}", value)
    text = text.replace("$ROOT", ROOT)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def ngspice(name):
    """Run one deck in ngspice and fail on any error in its log."""
    path = deck(name)
    log = os.path.join(measure.run_dir(), f"{name}.log")
    say(f"running {name}")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=measure.run_dir(), stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        lines = [line.strip() for line in handle if FATAL.search(line)]
    if result.returncode != 0 or lines:
        detail = lines[0] if lines else f"exit status {result.returncode}"
        raise measure.MeasureError(f"{name} failed: {detail} (see {log})")


def table(name):
    return common.data(name)


def characterise_ota():
    """Amplifier gm, output resistance and balance, V-I curve, mode thresholds and floor."""
    ngspice("model_ota")
    op = table("model_ota_op.txt")
    if measure.column(op, "v(ena)")[0] < 0.9 * measure.env_float("SIGNOFF_VDD"):
        raise measure.MeasureError("ENA did not rise in the amplifier's operating point")
    linear = table("model_ota_linear.txt")
    raised = table("model_ota_gm.txt")
    skip = table("model_ota_skip.txt")
    eaout = linear["scale"]
    if not (np.array_equal(eaout, raised["scale"]) and np.array_equal(eaout, skip["scale"])):
        raise measure.MeasureError("the three EAOUT sweeps differ")

    # Take the amplifier from its output current, which the EAOUT source sinks
    ota = model_fit.ota_figures(eaout, measure.column(linear, "i(veaout)"),
                                measure.column(raised, "i(veaout)"), VFB_STEP)

    # Take I_SUM from the four-fold copy into ISUM_P, drive path and mode path
    drive = -measure.column(linear, "i(visum_p)") / 4.0
    mode_linear = -measure.column(linear, "i(visum_m)")
    mode_skip = -measure.column(skip, "i(visum_m)")
    vi = model_fit.fit_vi(eaout, drive)

    # Refer both thresholds to the drive path through the mode path's EAOUT
    falling = -float(np.median(measure.column(linear, "i(viref_m)"))) / 4.0
    rising = -float(np.median(measure.column(skip, "i(viref_m)"))) / 4.0
    eaout_fall = model_fit.crossing(eaout[::-1], mode_linear[::-1], falling)
    eaout_rise = model_fit.crossing(eaout[::-1], mode_skip[::-1], rising)
    isum_fall = float(np.interp(eaout_fall, eaout, drive))
    isum_rise = float(np.interp(eaout_rise, eaout, drive))

    # Take the floor where EAOUT asks for least, and the clamp from the extra EAOUT current
    floor = float(np.min(-measure.column(skip, "i(visum_p)") / 4.0))
    shunt = measure.column(linear, "i(veaout)") - measure.column(skip, "i(veaout)")
    clamp = model_fit.clamp_figures(eaout, shunt)
    return {
        "ota_gm": ota["gm"], "ota_ro": ota["ro"], "ota_eaout": ota["eaout"],
        "vi_eaout": vi["eaout"], "vi_isum": vi["isum"], "vi_slope": vi["slope"],
        "vi_curve": vi["curve"], "isum_full": float(np.max(drive)), "isum_floor": floor,
        "isum_fall": isum_fall, "isum_rise": isum_rise, "clamp_current": clamp["current"],
        "eaout_clamp": clamp["eaout"], "clamp_width": clamp["width"],
    }


def characterise_switches():
    """S2 and S3 against their drive, their drive against I_SUM, and S1 and S4."""
    ngspice("model_switch")
    vdd = measure.env_float("SIGNOFF_VDD")
    ut = model_fit.thermal_voltage(measure.env_float("SIGNOFF_TEMP"))
    found = {}
    for switch, drive_node, sign in (("s2", "v(xps.ndrv)", -1.0), ("s3", "v(xps.pdrv)", 1.0)):
        data = table(f"model_switch_{switch}.txt")
        voltage = data["scale"]
        current = sign * measure.column(data, "i(bcb)")
        drive = measure.column(data, drive_node)
        isum = 1e-6 * measure.column(data, "v(level)")
        gate = drive if switch == "s2" else vdd - drive
        fit = model_fit.fit_switch(gate, voltage, current, ut)
        levels = np.unique(np.round(isum, 12))
        gates = [float(np.median(gate[np.isclose(isum, level)])) for level in levels]
        slope, offset = model_fit.fit_line(levels, gates)
        side = "n" if switch == "s2" else "p"
        found.update({f"{switch}_k": fit["k"], f"{switch}_threshold": fit["threshold"],
                      f"{switch}_slope": fit["slope"], f"{switch}_lambda": fit["lambda"],
                      f"{switch}_fit_rms": fit["rms"], f"r_{side}": slope,
                      f"{side}drv_offset": offset})
    for switch, name in (("s1", "r_s1"), ("s4", "r_s4")):
        data = table(f"model_switch_{switch}.txt")
        if measure.column(data, "v(ready)")[0] < 0.5 * measure.env_float("SIGNOFF_VLOGIC"):
            raise measure.MeasureError(f"READY is low in the {switch} operating point")
        current = abs(float(measure.column(data, "i(bct)")[0]))
        if current <= 0:
            raise measure.MeasureError(f"{switch} carries no current")
        found[name] = 0.02 / current
    found["thermal_voltage"] = ut
    return found


def characterise_quiescent():
    """Supply current from VIN and draw from VOUT at rest in skip mode."""
    ngspice("model_quiescent")
    data = table("model_quiescent.txt")
    time = data["scale"]
    start, stop = 2.5e-6, time[-1]
    if measure.mean(time, measure.column(data, "v(linear)"), start, stop) > 0.5 * measure.env_float("SIGNOFF_VLOGIC"):
        raise measure.MeasureError("the pump rests in linear mode at no load")
    vin_current = -measure.mean(time, measure.column(data, "i(vin)"), start, stop)
    vout_current = -measure.mean(time, measure.column(data, "i(vvout)"), start, stop)
    divider = 2.21 / (R_TOP + R_MIDDLE + R_BOTTOM)
    return {"iq_vin": vin_current, "iq_vout": max(0.0, vout_current - divider)}


def run_pump():
    """The transistor pump at 100 uA, judged by the regulation testbench's steady rule."""
    text = open(os.path.join(ROOT, "circuit", "emrip.spice")).read().replace("$ROOT", ROOT)
    with open(os.path.join(measure.run_dir(), "emrip.spice"), "w") as handle:
        handle.write(text)
    ngspice("model_pump")
    data = table("model_pump.txt")
    time = data["scale"]
    stop = time[-1]
    start = max(LOAD_EDGE + SETTLE, stop - WINDOW)
    if stop - start < WINDOW - 1e-9:
        raise measure.MeasureError(f"the pump run ends {stop * 1e6:.2f} us, before its window")
    figures = common.steady_reference(data, start, stop, True)
    if figures["failed"]:
        raise measure.MeasureError(f"the transistor window {start * 1e6:.2f} to {stop * 1e6:.2f} us "
                                   f"fails {', '.join(figures['failed'])} "
                                   f"({common.steady_summary(figures)})")
    return {"vout": figures["level_v"], "eaout": measure.mean(time, measure.column(data, "v(xemrip.eaout)"), start, stop)}


def compile_model():
    folder = measure.run_dir()
    target = os.path.join(folder, "emrip_model.vvp")
    sources = [os.path.join(ROOT, "model", "emrip_model_bench.sv"),
               os.path.join(ROOT, "model", "emrip_model.sv"),
               os.path.join(ROOT, "rtl", "emrip_controller.sv"),
               os.path.join(ROOT, "rtl", "emrip_phase_select.sv")]
    say("compiling the model in Icarus")
    result = subprocess.run(["iverilog", "-g2012", "-o", target, *sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return target


def run_model(program, parameters, name, iload, settle, window, initial):
    """One run of the model; returns the figures that its testbench prints."""
    vin = measure.env_float("SIGNOFF_VDD")
    arguments = [f"+{key}={value:.9g}" for key, value in {**parameters, **initial}.items()]
    arguments += [f"+vin={vin:.6g}", f"+iload={iload:.6g}", f"+settle={settle:.6g}", f"+window={window:.6g}"]
    say(f"running the model at {iload * 1e6:.0f} uA")
    result = subprocess.run(["vvp", "-n", program, *arguments], capture_output=True, text=True,
                            cwd=measure.run_dir())
    with open(os.path.join(measure.run_dir(), f"model_{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError(f"vvp failed at {iload * 1e6:.0f} uA: {result.stderr.strip()}")
    return parse_figures(result.stdout)


def parse_figures(text):
    """Figures printed as name = number."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"unreadable figure line: {line.strip()}") from None
    return figures


def model_level(figures, linear):
    """The model's steady VOUT, over the window in linear mode and whole periods in skip mode."""
    for key in ("vout_v", "first_half_v", "second_half_v", "linear_share", "bursts"):
        if key not in figures:
            raise measure.MeasureError(f"the model printed no {key}")
    if linear:
        if figures["linear_share"] < common.MODE_SHARE:
            raise measure.MeasureError(f"the model is linear for only {figures['linear_share']:.2f} of the window")
        if abs(figures["second_half_v"] - figures["first_half_v"]) * 1e3 > 1.0:
            raise measure.MeasureError("the model's window halves differ by more than 1 mV")
        return figures["vout_v"]
    if figures["linear_share"] > 1.0 - common.MODE_SHARE:
        raise measure.MeasureError("the model leaves skip mode at no load")
    if figures["bursts"] < 3 or "vout_periods_v" not in figures:
        raise measure.MeasureError(f"the model shows {figures['bursts']:.0f} bursts at no load")
    return figures["vout_periods_v"]


# Units of the parameters as printed
PRINTED = {
    "ota_gm": ("ota_gm_us", 1e6), "ota_ro": ("ota_ro_mohm", 1e-6), "ota_eaout": ("ota_eaout_v", 1.0),
    "vi_eaout": ("vi_eaout_v", 1.0), "vi_isum": ("vi_isum_ua", 1e6), "vi_slope": ("vi_slope_ua_v", 1e6),
    "vi_curve": ("vi_curve_ua_v2", 1e6), "isum_full": ("isum_full_ua", 1e6),
    "isum_floor": ("isum_floor_ua", 1e6), "isum_fall": ("isum_fall_ua", 1e6),
    "isum_rise": ("isum_rise_ua", 1e6), "clamp_current": ("clamp_current_ua", 1e6),
    "eaout_clamp": ("eaout_clamp_v", 1.0), "clamp_width": ("clamp_width_mv", 1e3),
    "s2_k": ("s2_k_ma_v2", 1e3), "s2_threshold": ("s2_threshold_v", 1.0), "s2_slope": ("s2_slope", 1.0),
    "s2_lambda": ("s2_lambda_v", 1.0), "s2_fit_rms": ("s2_fit_rms", 1.0),
    "s3_k": ("s3_k_ma_v2", 1e3), "s3_threshold": ("s3_threshold_v", 1.0), "s3_slope": ("s3_slope", 1.0),
    "s3_lambda": ("s3_lambda_v", 1.0), "s3_fit_rms": ("s3_fit_rms", 1.0),
    "r_n": ("r_n_mohm", 1e-6), "ndrv_offset": ("ndrv_offset_v", 1.0),
    "r_p": ("r_p_mohm", 1e-6), "pdrv_offset": ("pdrv_offset_v", 1.0),
    "r_s1": ("r_s1_ohm", 1.0), "r_s4": ("r_s4_ohm", 1.0), "thermal_voltage": ("thermal_voltage_mv", 1e3),
    "iq_vin": ("iq_vin_ua", 1e6), "iq_vout": ("iq_vout_ua", 1e6),
}


def body():
    say(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, VIN {measure.env_float('SIGNOFF_VDD')} V, "
        f"{measure.env_float('SIGNOFF_TEMP')} C")
    parameters = {"r_top": R_TOP, "r_middle": R_MIDDLE, "r_bottom": R_BOTTOM}
    parameters.update(characterise_ota())
    parameters.update(characterise_switches())
    parameters.update(characterise_quiescent())
    fit_only = {"s2_fit_rms", "s3_fit_rms"}
    for key, value in parameters.items():
        if key in PRINTED:
            name, scale = PRINTED[key]
            measure.report(name, value * scale)
    model_parameters = {key: value for key, value in parameters.items() if key not in fit_only}

    # Run the model at both loads
    program = compile_model()
    vin = measure.env_float("SIGNOFF_VDD")
    full = run_model(program, model_parameters, "100ua", *MODEL_RUNS["100ua"],
                     {"vout_initial": 2.195, "fly_initial": vin - 0.3, "comp_initial": parameters["vi_eaout"]})
    empty = run_model(program, model_parameters, "0ua", *MODEL_RUNS["0ua"],
                      {"vout_initial": 2.21, "fly_initial": vin - 0.02, "comp_initial": parameters["eaout_clamp"]})
    model_full = model_level(full, True)
    model_empty = model_level(empty, False)
    measure.report("model_vout_v", model_full)
    measure.report("model_vout_0ua_v", model_empty)
    measure.report("model_isum_ua", full["isum_ua"])
    measure.report("model_eaout_v", full["eaout_v"])
    measure.report("load_reg_pct", 100.0 * abs(model_empty - model_full) / model_full)

    # Run the transistor pump and compare
    pump = run_pump()
    measure.report("transistor_vout_v", pump["vout"])
    measure.report("transistor_eaout_v", pump["eaout"])
    measure.report("vout_error_mv", 1e3 * abs(model_full - pump["vout"]))


if __name__ == "__main__":
    measure.main(body)
