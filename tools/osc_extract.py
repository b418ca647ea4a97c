#!/usr/bin/env python3
"""Derlo oscillator figures from ngspice waveforms (wrdata, wr_singlescale, wr_vecnames).

    osc_extract.py osc [DIR]     DIR/osc_wave.txt, DIR/osc_ideal.txt
    osc_extract.py supply [DIR]  DIR/supply_3.0.txt, supply_3.3.txt, supply_3.6.txt

DIR defaults to $SIGNOFF_DIR. Figures go to stdout as "name = number". On any
failure one line goes to stderr, no figure is printed, and the exit status is 2.

Definitions:
  edge          CLK crossing of vdd/2 with hysteresis: a rise counts once CLK has
                been below 0.3*vdd since the previous rise, a fall once CLK has
                been above 0.7*vdd since the previous fall; the time is linearly
                interpolated between samples. EN rising is the first such rise of EN.
  vdd           osc: vdd_v of osc_ideal.txt; supply: the voltage in the file name.
  first period  from EN rising to the second CLK rise after it (the first rise
                comes a quarter period after release).
  settled       the whole rise-to-rise periods from the second rise after EN on;
                at least one is needed. period is their mean; duty is the mean
                high time (rise to the next fall) over the mean period.
  idd           trapezoidal mean of idd over the settled span.
  eps, offset   means of sum - vg over the settled span's CLK-high time (the triangle
                falls) and over its CLK-low time (it rises): eps is half the first less
                the second, the op-amp's input error while slewing; offset is half their
                sum, the part common to both ramps, so an offset is never booked as eps.
  period error  100*(period/(4*k*R*C) - 1), k = 0.5.
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

K = 0.5  # ideal period = 4*K*R*C
OSC_COLUMNS = ("time", "clk", "en", "sum", "vg", "idd")
SUPPLY_COLUMNS = ("time", "clk", "en")
SUPPLY_VDDS = ("3.0", "3.3", "3.6")
IDEAL_NAMES = ("r_ohm", "c_f", "vdd_v")


class ExtractError(Exception):
    """The files cannot give the figures; the message names the file and the cause."""


def read_table(path, columns):
    """Columns of a wrdata table as a dict of arrays, checked row by row."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise ExtractError(f"{path}: cannot read: {e}") from None
    rows = []
    first = True
    for n, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(f) for f in fields]
        except ValueError:
            if first:  # the header of vector names
                first = False
                continue
            raise ExtractError(f"{path}: line {n}: not a row of numbers: {line.strip()[:60]!r}") from None
        first = False
        if len(values) != len(columns):
            raise ExtractError(f"{path}: line {n}: {len(values)} columns, expected {len(columns)} "
                               f"({' '.join(columns)})")
        if not all(math.isfinite(x) for x in values):
            raise ExtractError(f"{path}: line {n}: value is NaN or infinite")
        rows.append(values)
    if len(rows) < 2:
        raise ExtractError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise ExtractError(f"{path}: time goes backwards")
    return {name: data[:, i] for i, name in enumerate(columns)}


def read_ideal(path):
    """The `name = value` lines of osc_ideal.txt: r_ohm, c_f, vdd_v, each positive."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise ExtractError(f"{path}: cannot read: {e}") from None
    values = {}
    for n, line in enumerate(lines, 1):
        if not line.strip():
            continue
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        try:
            values[m.group(1)] = float(m.group(2))
        except (AttributeError, ValueError):
            raise ExtractError(f"{path}: line {n}: not 'name = number': {line.strip()[:60]!r}") from None
    for name in IDEAL_NAMES:
        if name not in values:
            raise ExtractError(f"{path}: no {name}")
        if not (math.isfinite(values[name]) and values[name] > 0):
            raise ExtractError(f"{path}: {name} = {values[name]} is not a positive number")
    return values


def _upward(t, v, level, arm):
    """Times where v crosses level upward, each counted only after an arming sample."""
    candidates = np.flatnonzero((v[:-1] < level) & (v[1:] >= level)) + 1
    arms_before = np.concatenate(([0], np.cumsum(arm)))  # arming samples at indices < k
    times = []
    last = 0
    for i in candidates:
        if arms_before[i] > arms_before[last]:
            t0, t1, v0, v1 = t[i - 1], t[i], v[i - 1], v[i]
            times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
            last = i
    return np.array(times)


def find_edges(t, v, vdd):
    """Rising and falling crossings of vdd/2 with the 0.3/0.7*vdd hysteresis."""
    mid = 0.5 * vdd
    rises = _upward(t, v, mid, v < 0.3 * vdd)
    falls = _upward(t, -v, -mid, v > 0.7 * vdd)  # a fall of v is a rise of -v
    return rises, falls


def settled_periods(path, t, clk, en, vdd):
    """EN rise, first period end and the settled periods' starts, ends and high times."""
    en_rises, _ = find_edges(t, en, vdd)
    if len(en_rises) == 0:
        raise ExtractError(f"{path}: EN never rises through vdd/2 = {vdd / 2:g} V")
    t_en = en_rises[0]
    rises, falls = find_edges(t, clk, vdd)
    if len(rises) == 0 and len(falls) == 0:
        raise ExtractError(f"{path}: no CLK edge at all")
    rises = rises[rises > t_en]
    if len(rises) < 3:
        raise ExtractError(f"{path}: too few CLK edges: {len(rises)} rises after EN, "
                           f"need 3 (first period and one settled period)")
    starts, ends = rises[1:-1], rises[2:]
    j = np.searchsorted(falls, starts, side="right")
    if np.any(j >= len(falls)) or np.any(falls[np.minimum(j, len(falls) - 1)] >= ends):
        raise ExtractError(f"{path}: a settled CLK period has no falling edge")
    return {"t_en": t_en, "first_end": rises[1], "starts": starts, "ends": ends,
            "high": falls[j] - starts}


def span_integral(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1], y interpolated at both ends."""
    inside = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inside], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return trapezoid(ys, ts)


def span_mean(t, y, t0, t1):
    """Trapezoidal mean of y over [t0, t1]."""
    return span_integral(t, y, t0, t1) / (t1 - t0)


def spans_mean(t, y, spans):
    """Mean of y over the union of the (t0, t1) spans."""
    total = sum(t1 - t0 for t0, t1 in spans)
    return sum(span_integral(t, y, t0, t1) for t0, t1 in spans) / total


def osc_figures(directory):
    wave_path, ideal_path = directory / "osc_wave.txt", directory / "osc_ideal.txt"
    ideal = read_ideal(ideal_path)
    w = read_table(wave_path, OSC_COLUMNS)
    s = settled_periods(wave_path, w["time"], w["clk"], w["en"], ideal["vdd_v"])
    period = np.mean(s["ends"] - s["starts"])
    t0, t1 = s["starts"][0], s["ends"][-1]
    falls = s["starts"] + s["high"]
    error = w["sum"] - w["vg"]
    falling = spans_mean(w["time"], error, list(zip(s["starts"], falls)))
    rising = spans_mean(w["time"], error, list(zip(falls, s["ends"])))
    return {
        "period_us": period * 1e6,
        "period_error_pct": 100 * (period / (4 * K * ideal["r_ohm"] * ideal["c_f"]) - 1),
        "duty_pct": 100 * np.mean(s["high"]) / period,
        "first_period_us": (s["first_end"] - s["t_en"]) * 1e6,
        "idd_ua": span_mean(w["time"], w["idd"], t0, t1) * 1e6,
        "eps_mv": (falling - rising) / 2 * 1e3,
        "sum_offset_mv": (falling + rising) / 2 * 1e3,
    }


def supply_figures(directory):
    periods = {}
    for vdd in SUPPLY_VDDS:
        path = directory / f"supply_{vdd}.txt"
        w = read_table(path, SUPPLY_COLUMNS)
        s = settled_periods(path, w["time"], w["clk"], w["en"], float(vdd))
        periods[vdd] = np.mean(s["ends"] - s["starts"])
    figures = {f"period_{vdd.replace('.', 'p')}_us": p * 1e6 for vdd, p in periods.items()}
    spread = max(periods.values()) - min(periods.values())
    figures["period_change_pct"] = 100 * spread / periods["3.3"]
    return figures


COMMANDS = {"osc": osc_figures, "supply": supply_figures}


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) not in (1, 2) or args[0] not in COMMANDS:
        print("usage: osc_extract.py {osc|supply} [DIR]", file=sys.stderr)
        return 2
    directory = args[1] if len(args) == 2 else os.environ.get("SIGNOFF_DIR")
    try:
        if not directory:
            raise ExtractError("no DIR given and SIGNOFF_DIR is not set")
        figures = COMMANDS[args[0]](Path(directory))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ExtractError(f"{directory}: {name} is not finite")
    except ExtractError as e:
        print(f"osc_extract: error: {e}", file=sys.stderr)
        return 2
    # Printed only once every figure is known: never a partial set.
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
