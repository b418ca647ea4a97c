#!/usr/bin/env python3
"""Derlo model sweeps: period error against temperature, and offset spreads."""
import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
TAPS = re.compile(r"point ph=(\d): tap shares ([-+0-9.eE]+) and ([-+0-9.eE]+)")
SAMPLES = 200
SEED = 1


def figures(path):
    found = {}
    if path.exists():
        for line in path.read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def read_params(path):
    params = {}
    for line in path.read_text().splitlines():
        key, value = line.split("=")
        params[key.strip()] = float(value)
    return params


def temperature_table(run):
    """One row a temperature from the model bench's runs at tt."""
    rows = []
    for folder in sorted((run / "spec" / "model").glob("tt_temp_*"),
                         key=lambda p: float(p.name.split("_")[-1])):
        temp = float(folder.name.split("_")[-1])
        found = figures(folder / "command.log")
        row = {"temp_c": temp, "eps_mv": None, "vos_op_mv": None, "rz_c_ns": None}
        for key in ("model_period_error_pct", "model_duty_pct", "transistor_period_error_pct",
                    "model_match_pct", "t_loop_hi_ns", "t_loop_lo_ns"):
            row[key] = found.get(key)
        params = folder / "model_params.txt"
        if params.exists():
            p = read_params(params)
            row["eps_mv"] = 1e3 * p["eps_v"]
            row["vos_op_mv"] = 1e3 * p["vos_op_v"]
            row["rz_c_ns"] = 1e9 * p["rz_ohm"] * p["c_f"]
        row["status"] = "ok" if row["model_period_error_pct"] is not None else "failed: see " + str(folder.relative_to(ROOT) / "command.log")
        print(f"model sweep: {temp:6.1f} C {row['status']}", flush=True)
        rows.append(row)
    if not rows:
        raise SystemExit(f"model sweep: no temperature runs under {run}")
    return rows


def sample_folders(run, bench):
    """Sample folders of one bench at tt, in sample order."""
    return sorted((run / "spec" / bench).glob("tt_sample_*"), key=lambda p: int(p.name.split("_")[-1]))


def rc_deviations(run):
    """Relative deviations of derlo_rc's R and C from their sample means."""
    values = []
    for folder in sample_folders(run, "model_rc"):
        found = figures(folder / "run.log")
        if "r_kohm" not in found or "c_pf" not in found:
            print(f"model sweep: R and C sample {folder.name} has no figures, left out", flush=True)
            continue
        values.append([found["r_kohm"], found["c_pf"]])
    if len(values) < 10:
        raise SystemExit(f"model sweep: only {len(values)} R and C samples under {run}")
    values = np.array(values)
    return values / values.mean(axis=0) - 1


def transistor_samples(run):
    """Period error and duty of the whole oscillator per mismatch sample at tt."""
    rows = []
    for folder in sample_folders(run, "osc"):
        found = {}
        for log in sorted(folder.glob("*.log")):
            found.update(figures(log))
        number = int(folder.name.split("_")[-1])
        if "period_error_pct" not in found or "duty_pct" not in found:
            print(f"model sweep: transistor sample {number} has no period, counted as failed", flush=True)
            rows.append({"sample": number, "period_error_pct": None, "duty_pct": None})
            continue
        rows.append({"sample": number, "period_error_pct": found["period_error_pct"],
                     "duty_pct": found["duty_pct"]})
    if not rows:
        raise SystemExit(f"model sweep: no transistor samples under {run}")
    return rows


def mismatch_offsets(run):
    """Per-sample offsets of the op-amp, the ladder's taps and the comparator at tt."""
    samples = []
    for folder in sorted((run / "spec" / "vos").glob("tt_sample_*"), key=lambda p: int(p.name.split("_")[-1])):
        number = folder.name.split("_")[-1]
        vos_log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
        comp = figures(run / "spec" / "comp" / f"tt_sample_{number}" / "run.log")
        vos = figures(folder / "run.log")
        taps = [(float(a), float(b)) for _, a, b in TAPS.findall(vos_log)]
        if not taps or "vos_opamp_mv" not in vos or "vos_hi_mv" not in comp:
            print(f"model sweep: mismatch sample {number} has no figures, left out", flush=True)
            continue
        samples.append([vos["vos_opamp_mv"], vos["vos_ladder_mv"],
                        np.mean([t[0] for t in taps]), np.mean([t[1] for t in taps]),
                        comp["vos_hi_mv"], comp["vos_lo_mv"]])
    if len(samples) < 10:
        raise SystemExit(f"model sweep: only {len(samples)} mismatch samples under {run}")
    return np.array(samples)


def run_model(params, directory, binary):
    path = directory / "params.txt"
    path.write_text("".join(f"{k} = {v:.9g}\n" for k, v in params.items()))
    result = subprocess.run(["vvp", "-n", str(binary), f"+derlo_params={path}"],
                            capture_output=True, text=True)
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if result.returncode != 0 or "model_period_error_pct" not in found:
        return None
    return found


def spread(base, offsets, rc, work):
    """Model runs with offsets drawn from the mismatch runs' covariance, about zero."""
    binary = work / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "derlo_osc.sv"),
                    str(ROOT / "model" / "derlo_osc_meter.sv")], check=True)
    covariance = np.cov(offsets, rowvar=False)
    rng = np.random.default_rng(SEED)
    draws = rng.multivariate_normal(np.zeros(offsets.shape[1]), covariance, SAMPLES)

    # draw R and C apart from the offsets: their runs share no devices with the vos and comp runs
    rc_covariance = np.cov(rc, rowvar=False)
    rc_draws = rng.multivariate_normal(np.zeros(2), rc_covariance, SAMPLES)

    # judge every sample against the nominal 2RC, as the transistor bench does, so that R's and
    # C's own mismatch shows in the period error
    ideal_us = 2e6 * base["r_ohm"] * base["c_f"]
    rows = []
    for n, (d, (dr, dc)) in enumerate(zip(draws, rc_draws)):
        params = dict(base)
        params["vos_op_v"] += 1e-3 * d[0]
        params["tap_vg"] += 1e-3 * d[1] / params["vdd"]
        params["tap_hi"] += d[2]
        params["tap_lo"] += d[3]
        params["vos_cmp_hi_v"] += 1e-3 * d[4]
        params["vos_cmp_lo_v"] += 1e-3 * d[5]
        params["r_ohm"] *= 1 + dr
        params["c_f"] *= 1 + dc
        found = run_model(params, work, binary)
        rows.append({"sample": n + 1, "vos_op_mv": d[0], "vos_ladder_mv": d[1],
                     "tap_hi_shift": d[2], "tap_lo_shift": d[3], "vos_cmp_hi_mv": d[4],
                     "vos_cmp_lo_mv": d[5], "r_shift_pct": 100 * dr, "c_shift_pct": 100 * dc,
                     "period_error_pct": 100 * (found["model_period_us"] / ideal_us - 1) if found else None,
                     "duty_pct": found["model_duty_pct"] if found else None})
        if (n + 1) % 50 == 0:
            print(f"model sweep: {n + 1} of {SAMPLES} spread samples", flush=True)
    return rows, covariance, rc_covariance


def write_csv(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0].keys()))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: ("" if v is None else (f"{v:.6g}" if isinstance(v, float) else v))
                             for k, v in row.items()})


def plot(temps, spread_rows, transistors, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # period error against temperature
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    ok = [r for r in temps if r["model_period_error_pct"] is not None]
    axis.plot([r["temp_c"] for r in ok], [r["model_period_error_pct"] for r in ok], "o-", label="model")
    tr = [r for r in temps if r["transistor_period_error_pct"] is not None]
    axis.plot([r["temp_c"] for r in tr], [r["transistor_period_error_pct"] for r in tr], "s--",
              label="transistors")
    axis.axhline(0, color="grey", lw=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("period error (%)")
    axis.set_title("Period error against 2RC, tt, 3.3 V")
    axis.set_ylim(-0.6, 0.6)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "period_vs_temperature.png")
    plt.close(figure)

    # period error and duty over the offset samples, the transistor samples beside them
    good = [r for r in spread_rows if r["period_error_pct"] is not None]
    measured = [r for r in transistors if r["period_error_pct"] is not None]
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.0), dpi=110)
    for axis, key, label in ((left, "period_error_pct", "period error (%)"), (right, "duty_pct", "duty (%)")):
        axis.hist([r[key] for r in good], bins=20, density=True, color="C0", alpha=0.6,
                  label=f"model, {len(good)}")
        axis.hist([r[key] for r in measured], bins=10, density=True, histtype="step", color="C3",
                  lw=1.5, label=f"transistors, {len(measured)}")
        axis.set_xlabel(label)
    left.set_ylabel("density")
    left.legend(fontsize=7)
    figure.suptitle("Mismatch spread at tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "offset_spread.png")
    plt.close(figure)


def main():
    build = (Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "sweep").resolve()

    # name the commit before this script rewrites doc/sweep, which would mark the tree dirty
    commit = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"],
                            capture_output=True, text=True).stdout.strip() or "unknown"
    out = ROOT / "doc" / "sweep"
    out.mkdir(parents=True, exist_ok=True)
    work = build / "spread"
    work.mkdir(parents=True, exist_ok=True)

    temps = temperature_table(build / "temperature")
    write_csv(out / "temperature.csv", temps)

    base_folder = build / "typical" / "spec" / "model" / "tt"
    base = read_params(base_folder / "model_params.txt")
    offsets = mismatch_offsets(build / "mismatch")
    rc = rc_deviations(build / "mismatch")
    spread_rows, covariance, rc_covariance = spread(base, offsets, rc, work)
    write_csv(out / "spread.csv", spread_rows)
    transistors = transistor_samples(build / "transistors")
    write_csv(out / "transistors.csv", transistors)
    plot(temps, spread_rows, transistors, out)

    # summary statistics
    good = np.array([[r["period_error_pct"], r["duty_pct"]] for r in spread_rows if r["period_error_pct"] is not None])
    failed = SAMPLES - len(good)
    measured = np.array([[r["period_error_pct"], r["duty_pct"]] for r in transistors
                         if r["period_error_pct"] is not None])
    transistor_failed = len(transistors) - len(measured)
    if len(good) < 2 or len(measured) < 2:
        raise SystemExit("model sweep: too few good samples for a spread")
    sigma = np.sqrt(np.diag(covariance))
    rc_sigma = 100 * np.sqrt(np.diag(rc_covariance))

    # results page
    lines = [
        "# Model sweeps",
        "",
        "Generated by `tools/model_sweep.py` (`make sweep`); do not edit by hand.",
        f"This script ran at commit {commit} (a -dirty suffix means uncommitted changes in the",
        "tree), on the runs under build/sweep, which `make sweep` makes before it.",
        "",
        "## Period error against temperature",
        "",
        "The process is tt and VDD is 3.3 V. Each temperature has its own block runs and its own run",
        "of the whole oscillator on transistors (`signoff sim signoff/derlo.toml model --corner tt",
        "--at temp=...`).",
        "",
        "| temp (C) | model period error (%) | transistor period error (%) | model match (%) | model duty (%) | status |",
        "|---|---|---|---|---|---|",
    ]
    fmt = lambda v, f="{:.3f}": "" if v is None else f.format(v)
    for r in temps:
        lines.append(f"| {r['temp_c']:.0f} | {fmt(r['model_period_error_pct'])} | "
                     f"{fmt(r['transistor_period_error_pct'])} | {fmt(r['model_match_pct'])} | "
                     f"{fmt(r['model_duty_pct'])} | {r['status']} |")
    lines += [
        "",
        "## Offset spread",
        "",
        f"The model runs {SAMPLES} times at tt (seed {SEED}) with its typical block-run parameters",
        "and a random offset of each term drawn about zero. The offsets of the op-amp, the ladder",
        f"and the comparator come from the covariance of {len(offsets)} mismatch samples of the vos",
        f"and comp benches. R and C come from {len(rc)} mismatch samples of derlo_rc's own R and C",
        "(the model_rc bench), are drawn apart from the offsets and scale the model's R and C.",
        "Every sample's period error is taken against the nominal 2RC of the typical run, so R's",
        "and C's own mismatch counts in it. The mismatch runs are `signoff sim signoff/derlo.toml",
        "vos comp model_rc --corner tt --samples 30`.",
        "",
        "| offset | sigma |",
        "|---|---|",
        f"| op-amp (mV) | {sigma[0]:.3f} |",
        f"| ladder centre tap (mV) | {sigma[1]:.3f} |",
        f"| upper tap share | {sigma[2]:.2e} |",
        f"| lower tap share | {sigma[3]:.2e} |",
        f"| comparator, upper threshold (mV) | {sigma[4]:.3f} |",
        f"| comparator, lower threshold (mV) | {sigma[5]:.3f} |",
        f"| R (%) | {rc_sigma[0]:.3f} |",
        f"| C (%) | {rc_sigma[1]:.4f} |",
        "",
        "The table below puts the model's spread beside that of the whole oscillator on",
        f"transistors over the {len(measured)} of {len(transistors)} mismatch samples at tt that gave a",
        "period (`signoff sim signoff/derlo.toml osc --corner tt --samples 30`). Note that a sigma",
        "from 30 samples is itself uncertain by about 13% (one sigma).",
        "",
        "| figure | model mean | model sigma | model min to max | transistor mean | transistor sigma | transistor min to max |",
        "|---|---|---|---|---|---|---|",
    ]
    for column, name in ((0, "period error (%)"), (1, "duty (%)")):
        m, t = good[:, column], measured[:, column]
        lines.append(f"| {name} | {m.mean():.3f} | {m.std(ddof=1):.3f} | {m.min():.3f} to {m.max():.3f} | "
                     f"{t.mean():.3f} | {t.std(ddof=1):.3f} | {t.min():.3f} to {t.max():.3f} |")
    lines += [
        "",
        f"Failed runs: {failed} of {SAMPLES} model runs and {transistor_failed} of {len(transistors)}"
        " transistor samples.",
    ]
    if transistor_failed:
        missed = ", ".join(str(r["sample"]) for r in transistors if r["period_error_pct"] is None)
        lines += [
            "",
            f"The transistor samples that gave no period ({missed}) are left out of the statistics",
            "above. Their logs are under build/sweep/transistors/spec/osc.",
        ]
    (out / "results.md").write_text("\n".join(lines) + "\n")
    print(f"model sweep: wrote {out.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
