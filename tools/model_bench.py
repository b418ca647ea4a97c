#!/usr/bin/env python3
"""Derlo model bench."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class BenchError(Exception):
    pass


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def write_spiceinit(directory):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        osdi = kit / f"{name}.osdi"
        if not osdi.exists():
            raise BenchError(f"{osdi} is missing")
        lines.append(f"osdi {osdi}")
    (directory / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(directory, name, deck, params=None, needs=(), replace=None):
    """Run one block deck with the corner's header and netlist; return its figures."""
    text = (ROOT / deck).read_text()
    for old, new in (replace or {}).items():
        if text.count(old) != 1:
            raise BenchError(f"{deck}: '{old}' is not there exactly once")
        text = text.replace(old, new)
    body = text.splitlines()
    lines = [body[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value:.9g}")
    for line in body[1:]:
        if line.lower().startswith((".include blocks/", ".include benches/")):
            line = ".include " + str(ROOT / line.split()[1])
        lines.append(line)
    path = directory / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    print(f"model bench: running {deck} as {path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {result.returncode}, see {name}.log")
    for line in (result.stdout + result.stderr).splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "timestep too small" in line:
            raise BenchError(f"{deck}: {line.strip()}")
    found = figures(result.stdout)
    missing = [key for key in needs if key not in found]
    if missing:
        raise BenchError(f"{deck}: no {', '.join(missing)} in its output")
    return found


def run_model(directory, params):
    """Write the parameter file, run the model in Icarus and return its figures."""
    param_file = directory / "model_params.txt"
    param_file.write_text("".join(f"{key} = {value:.9g}\n" for key, value in params.items()))
    binary = directory / "model.vvp"
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                               str(ROOT / "model" / "derlo_osc.sv"),
                               str(ROOT / "model" / "derlo_osc_meter.sv")],
                              capture_output=True, text=True)
    if compile_.returncode != 0:
        raise BenchError("iverilog: " + compile_.stderr.strip())
    print("model bench: running the model in Icarus", flush=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+derlo_params={param_file}"],
                            cwd=directory, capture_output=True, text=True)
    (directory / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model run failed: {result.stdout.strip()} {result.stderr.strip()}")
    found = figures(result.stdout)
    needs = ("model_period_us", "model_period_error_pct", "model_duty_pct", "model_first_period_us",
             "model_turn_share_pct")
    missing = [key for key in needs if key not in found]
    if missing:
        raise BenchError(f"the model printed no {', '.join(missing)}")
    return found


def model_params(directory, loop):
    """Block runs at this corner, and the model's parameters from them and the loop delay."""
    release = run_deck(directory, "release", "benches/model/release.sp",
                       needs=("r_ohm", "c_pf", "rz_ohm", "t_release_ns"))
    r_ohm = release["r_ohm"]
    c_f = release["c_pf"] * 1e-12
    half_period = r_ohm * c_f

    # turn the integrator a quarter period after its release, as the oscillator does
    t_release = 1e-6 + release["t_release_ns"] * 1e-9
    integrator = run_deck(directory, "integrator", "benches/model/integrator.sp",
                          params={"trel": t_release, "t1": t_release + half_period / 2,
                                  "thalf": half_period, "rbare": r_ohm},
                          needs=("eps_mv", "vos_op_mv", "tap_hi", "tap_vg", "tap_lo",
                                 "rsw_p_ohm", "rsw_n_ohm", "s_up_v_us", "s_dn_v_us",
                                 "turn_hi_mv", "turn_lo_mv"))
    comparator = run_deck(directory, "comp", "benches/comp.sp", needs=("vos_hi_mv", "vos_lo_mv"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    slope = vdd / (2 * half_period)

    # the DC gain where the triangle's mean sits, mid-rail
    gain = run_deck(directory, "gain", "benches/gain.sp", needs=("gain_min_db",),
                    replace={"foreach fr 0.2 0.35 0.5 0.65 0.8": "foreach fr 0.5"})

    # the oscillator times each turn from the tap's crossing, so its loop delay holds the
    # comparator's static offset as a time; take that part out, the model adds it as a voltage
    slope_v_per_ns = slope * 1e-9
    # the op-amp's settling at each turn: the step that the integrator run saw, less the 2 eps
    # step and Rz's head start, which the model books apart
    eps = integrator["eps_mv"] * 1e-3
    head_start = c_f * (integrator["s_up_v_us"] + integrator["s_dn_v_us"]) * 1e6 * release["rz_ohm"]
    v_turn_hi = integrator["turn_hi_mv"] * 1e-3 - (2 * eps - head_start)
    v_turn_lo = integrator["turn_lo_mv"] * 1e-3 - (2 * eps - head_start)

    vos_hi = comparator["vos_hi_mv"] * 1e-3
    vos_lo = comparator["vos_lo_mv"] * 1e-3
    return {
        "vdd": vdd,
        "r_ohm": r_ohm,
        "c_f": c_f,
        "tap_hi": integrator["tap_hi"],
        "tap_vg": integrator["tap_vg"],
        "tap_lo": integrator["tap_lo"],
        "rsw_p_ohm": integrator["rsw_p_ohm"],
        "rsw_n_ohm": integrator["rsw_n_ohm"],
        "rz_ohm": release["rz_ohm"],
        "vos_cmp_hi_v": vos_hi,
        "vos_cmp_lo_v": vos_lo,
        "t_loop_hi_ns": loop["t_up_ns"] - vos_hi / slope_v_per_ns,
        "t_loop_lo_ns": loop["t_down_ns"] + vos_lo / slope_v_per_ns,
        "vos_op_v": integrator["vos_op_mv"] * 1e-3,
        "gain_db": gain["gain_min_db"],
        "eps_v": eps,
        "v_turn_hi_v": v_turn_hi,
        "v_turn_lo_v": v_turn_lo,
        "t_release_ns": release["t_release_ns"],
    }


def transistor_oscillator(directory):
    """The whole oscillator on transistors, as the osc bench runs it: period and loop delay."""
    found = run_deck(directory, "osc", "benches/osc.sp",
                     needs=("r_kohm", "c_pf", "t_up_ns", "t_down_ns", "t_loop_share_pct"))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "osc_extract.py"), "osc", str(directory)],
                            capture_output=True, text=True)
    (directory / "osc_extract.log").write_text(result.stdout + result.stderr)
    found.update(figures(result.stdout))
    if result.returncode != 0 or "period_us" not in found:
        raise BenchError("the transistor oscillator gave no period: " + result.stderr.strip())
    return found


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    write_spiceinit(directory)

    # the transistors first: their run gives the loop delay at each turn
    transistors = transistor_oscillator(directory)
    params = model_params(directory, transistors)
    for key, value in params.items():
        print(f"model bench: {key} = {value:.6g}", flush=True)
    model = run_model(directory, params)
    for key, value in model.items():
        print(f"{key} = {value:.6g}")
    print(f"t_loop_hi_ns = {params['t_loop_hi_ns']:.4g}")
    print(f"t_loop_lo_ns = {params['t_loop_lo_ns']:.4g}")

    # compare with the transistors on the period
    match = 100 * abs(model["model_period_us"] / transistors["period_us"] - 1)
    print(f"transistor_period_us = {transistors['period_us']:.6g}")
    print(f"transistor_period_error_pct = {transistors['period_error_pct']:.4g}")
    print(f"transistor_loop_share_pct = {transistors['t_loop_share_pct']:.4g}")
    print(f"model_match_pct = {match:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        sys.exit(1)
