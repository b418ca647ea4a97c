"""Known-answer tests of tools/osc_extract.py on synthetic ngspice-style waveforms."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import osc_extract as ox

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "osc_extract.py"
VDD = 3.3
T_EN = 1e-6      # EN rises here
PERIOD = 10e-6
R_OHM, C_F = 50e3, 100e-12   # 4*k*R*C = 2*R*C = 10 us
OSC_HEADER = ("time", "v(clk)", "v(en)", "v(sum)", "v(vg)", "i(vidd)")


def uneven_grid(t_end, seed=0, extra=()):
    """Time points with random steps of 5 to 50 ns, plus the given points, up to t_end."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-9, 50e-9, size=int(t_end / 5e-9) + 1)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.union1d(t[t < t_end], np.append(np.asarray(extra, float), t_end))
    return t[(t >= 0) & (t <= t_end)]


def ramps(edges, tr, vdd):
    """Breakpoints of a wave that starts low and toggles at each edge time with ramps of tr."""
    bp_t, bp_v = [0.0], [0.0]
    level = 0.0
    for e in edges:
        bp_t += [e - tr / 2, e + tr / 2]
        bp_v += [level, vdd - level]
        level = vdd - level
    return np.array(bp_t), np.array(bp_v)


def clock_edges(period, duty, n_rises, t_en=T_EN):
    """Alternating rise and fall times: first rise a quarter period after EN."""
    rises = t_en + period / 4 + period * np.arange(n_rises)
    falls = rises + duty * period
    return np.column_stack((rises, falls)).ravel()[:-1]  # end on a rise


def make_clock(period=PERIOD, duty=0.5, n_rises=8, tr=10e-9, vdd=VDD, t_end=None,
               dense=0.0, seed=0):
    """Time grid, CLK and EN for a square CLK; dense adds 1 ns points within each CLK ramp."""
    edges = clock_edges(period, duty, n_rises)
    clk_t, clk_v = ramps(edges, tr, vdd)
    en_t, en_v = ramps([T_EN], 10e-9, vdd)
    extra = [clk_t, en_t]
    if dense:
        extra += [np.arange(e - tr / 2, e + tr / 2, dense) for e in edges]
    if t_end is None:
        t_end = edges[-1] + period / 2
    t = uneven_grid(t_end, seed, np.concatenate(extra))
    return t, np.interp(t, clk_t, clk_v), np.interp(t, en_t, en_v)


def write_table(path, header, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as f:
        f.write(" ".join(header) + "\n")
        np.savetxt(f, rows, fmt="% .15e")


def write_osc(directory, t, clk, en, summing=None, vg=None, idd=None, vdd=VDD):
    vg = np.full_like(t, vdd / 2) if vg is None else vg
    summing = vg if summing is None else summing
    idd = np.full_like(t, 100e-6) if idd is None else idd
    write_table(directory / "osc_wave.txt", OSC_HEADER, (t, clk, en, summing, vg, idd))
    (directory / "osc_ideal.txt").write_text(f"r_ohm = {R_OHM!r}\nc_f = {C_F!r}\nvdd_v = {vdd!r}\n")


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                          env=env)


def parse_figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines())}


@pytest.mark.parametrize("duty", [0.5, 0.4])
def test_square_clock(tmp_path, duty):
    t, clk, en = make_clock(duty=duty)
    write_osc(tmp_path, t, clk, en)
    f = ox.osc_figures(tmp_path)
    assert f["period_us"] == pytest.approx(10.0, abs=1e-6)
    assert f["duty_pct"] == pytest.approx(100 * duty, abs=1e-6)
    assert f["first_period_us"] == pytest.approx(12.5, abs=1e-6)   # T/4 + T


def test_one_settled_period_is_enough(tmp_path):
    t, clk, en = make_clock(duty=0.4, n_rises=3)
    write_osc(tmp_path, t, clk, en)
    f = ox.osc_figures(tmp_path)
    assert f["period_us"] == pytest.approx(10.0, abs=1e-6)
    assert f["duty_pct"] == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("period, error_pct", [(10.05e-6, 0.5), (9.9e-6, -1.0), (10e-6, 0.0)])
def test_period_error(tmp_path, period, error_pct):
    t, clk, en = make_clock(period=period)
    write_osc(tmp_path, t, clk, en)
    assert ox.osc_figures(tmp_path)["period_error_pct"] == pytest.approx(error_pct, abs=1e-6)


def test_idd(tmp_path):
    t, clk, en = make_clock()
    phase = 2 * np.pi * t / PERIOD
    idd = 120e-6 + 30e-6 * np.sin(phase + 0.7)
    write_osc(tmp_path, t, clk, en, idd=idd)
    assert ox.osc_figures(tmp_path)["idd_ua"] == pytest.approx(120.0, rel=1e-4)


@pytest.mark.parametrize("high_mv, low_mv, eps, offset", [
    (2.0, -4.0, 3.0, -1.0),     # sum above vg while CLK is high, below while low
    (4.0, -2.0, 3.0, 1.0),      # the same error with the offset of the other sign
    (-4.0, 2.0, -3.0, -1.0),    # a slewing error of the wrong sign stays negative
    (5.0, 5.0, 0.0, 5.0),       # a pure offset is no slewing error
])
def test_eps_and_offset(tmp_path, high_mv, low_mv, eps, offset):
    t, clk, en = make_clock(tr=1e-9, dense=0.2e-9)
    vg = VDD / 2 + 0.4 * np.sin(2 * np.pi * t / PERIOD)
    summing = vg + np.where(clk > VDD / 2, high_mv, low_mv) * 1e-3
    write_osc(tmp_path, t, clk, en, summing, vg)
    f = ox.osc_figures(tmp_path)
    assert f["eps_mv"] == pytest.approx(eps, abs=2e-3)
    assert f["sum_offset_mv"] == pytest.approx(offset, abs=2e-3)


def test_span_mean_is_exact_for_a_ramp():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    y = 2.0 * t
    assert ox.span_mean(t, y, 0.5, 3.5) == pytest.approx(4.0)


@pytest.mark.parametrize("noise", [0.0, 0.02])
def test_slow_and_noisy_edges(tmp_path, noise):
    n_rises = 8
    t, clk, en = make_clock(tr=200e-9, dense=1e-9, n_rises=n_rises)
    clk = clk + np.random.default_rng(1234).normal(0.0, noise, t.size)
    rises, falls = ox.find_edges(t, clk, VDD)
    assert len(rises) == n_rises and len(falls) == n_rises - 1
    if noise:
        # The noise does cross vdd/2 several times per edge; hysteresis keeps one.
        above = clk >= VDD / 2
        assert np.count_nonzero(above[1:] & ~above[:-1]) > n_rises
    write_osc(tmp_path, t, clk, en)
    f = ox.osc_figures(tmp_path)
    assert f["period_us"] == pytest.approx(10.0, abs=2e-3)
    assert f["duty_pct"] == pytest.approx(50.0, abs=0.1)
    assert f["first_period_us"] == pytest.approx(12.5, abs=5e-3)


def test_edge_at_last_sample(tmp_path):
    edges = clock_edges(PERIOD, 0.5, 8)
    t, clk, en = make_clock(t_end=edges[-1])
    clk[-1] = VDD / 2                       # the last rise lands on the last sample
    rises, _ = ox.find_edges(t, clk, VDD)
    assert len(rises) == 8
    assert rises[-1] == pytest.approx(t[-1], abs=1e-15)
    write_osc(tmp_path, t, clk, en)
    f = ox.osc_figures(tmp_path)
    assert f["period_us"] == pytest.approx(10.0, abs=1e-6)


def test_command_line_osc(tmp_path):
    t, clk, en = make_clock(period=10.05e-6)
    write_osc(tmp_path, t, clk, en)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    for args in (("osc", str(tmp_path)), ("osc",)):     # DIR given, and from $SIGNOFF_DIR
        result = run(*args, env=env)
        assert result.returncode == 0, result.stderr
        f = parse_figures(result.stdout)
        assert list(f) == ["period_us", "period_error_pct", "duty_pct", "first_period_us",
                           "idd_ua", "eps_mv", "sum_offset_mv"]
        assert f["period_us"] == pytest.approx(10.05, abs=1e-4)
        assert f["period_error_pct"] == pytest.approx(0.5, abs=1e-4)
        assert f["idd_ua"] == pytest.approx(100.0, abs=1e-4)
        assert f["eps_mv"] == pytest.approx(0.0, abs=1e-9)


def _replace_line(path, n, text):
    lines = path.read_text().splitlines()
    lines[n] = text
    path.write_text("\n".join(lines) + "\n")


def _no_edge(d):
    t, clk, en = make_clock()
    write_osc(d, t, np.zeros_like(t), en)


def _no_settled_period(d):
    write_osc(d, *make_clock(n_rises=2))


def _en_never_rises(d):
    t, clk, en = make_clock()
    write_osc(d, t, clk, np.zeros_like(t))


def _malformed(d):
    write_osc(d, *make_clock())
    _replace_line(d / "osc_wave.txt", 100, " 1.0e-06 3.3 abc 1.65 1.65 1e-4")


def _short_row(d):
    write_osc(d, *make_clock())
    _replace_line(d / "osc_wave.txt", 100, " 1.0e-06 3.3 0.0 1.65 1.65")


def _nan(d):
    write_osc(d, *make_clock())
    _replace_line(d / "osc_wave.txt", 100, " 1.0e-06 nan 0.0 1.65 1.65 1e-4")


def _no_ideal(d):
    write_osc(d, *make_clock())
    (d / "osc_ideal.txt").unlink()


def _bad_ideal(d):
    write_osc(d, *make_clock())
    (d / "osc_ideal.txt").write_text("r_ohm = 5e4\nc_f 1e-10\nvdd_v = 3.3\n")


@pytest.mark.parametrize("build, file, cause", [
    (_no_edge, "osc_wave.txt", "no CLK edge"),
    (_no_settled_period, "osc_wave.txt", "too few CLK edges"),
    (_en_never_rises, "osc_wave.txt", "EN never rises"),
    (_malformed, "osc_wave.txt", "line 101"),
    (_short_row, "osc_wave.txt", "5 columns"),
    (_nan, "osc_wave.txt", "NaN"),
    (_no_ideal, "osc_ideal.txt", "cannot read"),
    (_bad_ideal, "osc_ideal.txt", "line 2"),
])
def test_command_line_errors(tmp_path, build, file, cause):
    build(tmp_path)
    result = run("osc", str(tmp_path))
    assert result.returncode == 2
    assert result.stdout == ""
    message = result.stderr.strip()
    assert "\n" not in message and file in message and cause in message, message


def test_library_error_is_extract_error(tmp_path):
    _no_settled_period(tmp_path)
    with pytest.raises(ox.ExtractError, match="too few"):
        ox.osc_figures(tmp_path)


SUPPLY_PERIODS = {"3.0": 10.02e-6, "3.3": 10.00e-6, "3.6": 9.99e-6}


def write_supply(directory, skip=None):
    for i, (vdd, period) in enumerate(SUPPLY_PERIODS.items()):
        if vdd != skip:
            t, clk, en = make_clock(period=period, vdd=float(vdd), seed=i)
            write_table(directory / f"supply_{vdd}.txt", ("time", "v(clk)", "v(en)"), (t, clk, en))


def test_command_line_supply(tmp_path):
    write_supply(tmp_path)
    result = run("supply", str(tmp_path))
    assert result.returncode == 0, result.stderr
    f = parse_figures(result.stdout)
    assert list(f) == ["period_3p0_us", "period_3p3_us", "period_3p6_us", "period_change_pct"]
    assert f["period_3p0_us"] == pytest.approx(10.02, abs=1e-4)
    assert f["period_3p3_us"] == pytest.approx(10.00, abs=1e-4)
    assert f["period_3p6_us"] == pytest.approx(9.99, abs=1e-4)
    assert f["period_change_pct"] == pytest.approx(0.3, abs=1e-4)


def test_command_line_supply_missing_file(tmp_path):
    write_supply(tmp_path, skip="3.6")
    result = run("supply", str(tmp_path))
    assert result.returncode == 2
    assert result.stdout == ""
    assert "supply_3.6.txt" in result.stderr


def test_command_line_usage():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    for args in ((), ("ring",), ("osc",)):
        result = run(*args, env=env)
        assert result.returncode == 2 and result.stdout == ""
