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
def binary(tmp_path_factory):
    work = tmp_path_factory.mktemp("model")
    path = work / "model.vvp"
    print("model tests: compiling the model in Icarus", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(ROOT / "model" / "derlo_osc.sv"),
                    str(ROOT / "model" / "derlo_osc_meter.sv")], check=True)
    return path


def param_text(**changes):
    return "".join(f"{k} = {v!r}\n" for k, v in dict(IDEAL, **changes).items())


def run_file(binary, path, text):
    """Run the model on a parameter file holding text; return the finished process."""
    path.write_text(text)
    print(f"model tests: running the model on {path.name}", flush=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+derlo_params={path}"],
                          capture_output=True, text=True)


def stops(result, *words):
    """True when the run failed and its message holds every word."""
    message = result.stdout + result.stderr
    return result.returncode != 0 and all(word in message for word in words)


@pytest.fixture(scope="module")
def model(binary, tmp_path_factory):
    work = tmp_path_factory.mktemp("runs")

    def run(**changes):
        result = run_file(binary, work / "params.txt", param_text(**changes))
        assert result.returncode == 0, result.stdout + result.stderr
        return {m.group(1): float(m.group(2))
                for m in map(FIGURE.match, result.stdout.splitlines()) if m}

    return run


def test_ideal_period_is_2rc(model):
    found = model()
    assert found["model_period_us"] == pytest.approx(10.0, abs=1e-5)
    assert found["model_duty_pct"] == pytest.approx(50.0, abs=1e-3)
    assert found["model_turn_share_pct"] == pytest.approx(0.0, abs=1e-6)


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


def test_turn_steps_and_their_share(model):
    # 16.5 mV at each turn against 0.33 V/us slopes is 50 ns a turn
    found = model(v_turn_hi_v=16.5e-3, v_turn_lo_v=16.5e-3)
    assert found["model_period_us"] == pytest.approx(10.1, abs=1e-5)
    assert found["model_turn_share_pct"] == pytest.approx(100 * 0.1 / 10.1, abs=1e-4)

    # the lower turn alone, with the sign kept
    found = model(v_turn_lo_v=-16.5e-3)
    assert found["model_period_us"] == pytest.approx(9.95, abs=1e-5)
    assert found["model_turn_share_pct"] == pytest.approx(-100 * 0.05 / 9.95, abs=1e-4)


def test_comments_and_blank_lines_are_read(binary, tmp_path):
    result = run_file(binary, tmp_path / "params.txt", "# from the block runs\n\n" + param_text())
    assert result.returncode == 0, result.stdout + result.stderr


def test_unknown_parameter_stops_the_model(binary, tmp_path):
    result = run_file(binary, tmp_path / "params.txt", param_text() + "unknown_term = 1\n")
    assert stops(result, "params.txt line 20", "unknown key unknown_term")


def test_garbled_line_stops_the_model(binary, tmp_path):
    text = param_text().replace("t_loop_hi_ns = 0.0", "t_loop_hi_ns = twelve")
    result = run_file(binary, tmp_path / "params.txt", text)
    assert stops(result, "params.txt line 12", "t_loop_hi_ns = twelve")


def test_trailing_text_stops_the_model(binary, tmp_path):
    result = run_file(binary, tmp_path / "params.txt", param_text().replace("vdd = 3.3", "vdd = 3.3 V"))
    assert stops(result, "params.txt line 1", "vdd = 3.3 V")


def test_missing_key_stops_the_model(binary, tmp_path):
    text = param_text().replace("gain_db = 300.0\n", "")
    result = run_file(binary, tmp_path / "params.txt", text)
    assert stops(result, "params.txt has no key gain_db")


def test_empty_file_stops_the_model(binary, tmp_path):
    result = run_file(binary, tmp_path / "params.txt", "")
    assert stops(result, "params.txt has no key vdd", "params.txt has no key t_release_ns")


def test_repeated_key_stops_the_model(binary, tmp_path):
    result = run_file(binary, tmp_path / "params.txt", param_text() + "vdd = 3.0\n")
    assert stops(result, "params.txt line 20", "vdd again")


def test_missing_file_stops_the_model(binary, tmp_path):
    print("model tests: running the model on a file that is not there", flush=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+derlo_params={tmp_path / 'none.txt'}"],
                            capture_output=True, text=True)
    assert stops(result, "cannot open", "none.txt")


def test_no_parameter_file_stops_the_model(binary):
    print("model tests: running the model without +derlo_params", flush=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert stops(result, "+derlo_params")
