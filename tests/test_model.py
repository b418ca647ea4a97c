"""Known-answer tests of the real-number model, model/derlo_osc.sv, in Icarus."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")

# every term that moves T switched off: the period is 2RC and the duty 50%
IDEAL = {
    "vdd": 3.3, "r_ohm": 500e3, "c_f": 10e-12, "tap_hi": 0.75, "tap_vg": 0.5, "tap_lo": 0.25,
    "rsw_p_ohm": 0.0, "rsw_n_ohm": 0.0, "rz_ohm": 0.0, "vos_cmp_hi_v": 0.0, "vos_cmp_lo_v": 0.0,
    "t_loop_hi_ns": 0.0, "t_loop_lo_ns": 0.0, "vos_op_v": 0.0, "gain_db": 300.0, "eps_v": 0.0,
    "v_turn_hi_v": 0.0, "v_turn_lo_v": 0.0, "t_release_ns": 1000.0,
}


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    work = tmp_path_factory.mktemp("model")
    binary = work / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "derlo_osc.sv"),
                    str(ROOT / "model" / "derlo_osc_meter.sv")], check=True)

    def run(**changes):
        params = dict(IDEAL, **changes)
        path = work / "params.txt"
        path.write_text("".join(f"{k} = {v!r}\n" for k, v in params.items()))
        result = subprocess.run(["vvp", "-n", str(binary), f"+derlo_params={path}"],
                                capture_output=True, text=True, check=True)
        return {m.group(1): float(m.group(2))
                for m in map(FIGURE.match, result.stdout.splitlines()) if m}

    return run


def test_ideal_period_is_2rc(model):
    found = model()
    assert found["model_period_us"] == pytest.approx(10.0, abs=1e-5)
    assert found["model_duty_pct"] == pytest.approx(50.0, abs=1e-3)


def test_loop_delay_adds_four_times(model):
    found = model(t_loop_hi_ns=10.0, t_loop_lo_ns=10.0)
    assert found["model_period_us"] == pytest.approx(10.040, abs=1e-5)


def test_rz_takes_four_rz_c(model):
    found = model(rz_ohm=1.5e3)
    assert found["model_period_us"] == pytest.approx(10.0 - 4 * 1.5e3 * 10e-12 * 1e6, abs=1e-5)


def test_duty_follows_the_virtual_ground(model):
    found = model(tap_vg=0.51)
    assert found["model_duty_pct"] == pytest.approx(51.0, abs=1e-3)


def test_common_comparator_offset_moves_nothing(model):
    found = model(vos_cmp_hi_v=5e-3, vos_cmp_lo_v=5e-3)
    assert found["model_period_us"] == pytest.approx(10.0, abs=1e-5)
    assert found["model_duty_pct"] == pytest.approx(50.0, abs=1e-3)


def test_offset_difference_changes_the_swing(model):
    found = model(vos_cmp_hi_v=5e-3, vos_cmp_lo_v=-5e-3)
    assert found["model_period_us"] == pytest.approx(10.0 * (1 + 10e-3 / 1.65), abs=1e-5)


def test_first_rise_a_quarter_period_after_release(model):
    found = model()
    # EN to release, a quarter period to the upper tap, then one period to the next rise
    assert found["model_first_period_us"] == pytest.approx(1.0 + 2.5 + 10.0, abs=1e-5)


def test_unknown_parameter_stops_the_model(tmp_path):
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "derlo_osc.sv"),
                    str(ROOT / "model" / "derlo_osc_meter.sv")], check=True)
    path = tmp_path / "params.txt"
    path.write_text("unknown_term = 1\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+derlo_params={path}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
