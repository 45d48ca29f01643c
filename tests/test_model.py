"""The model's charge-transfer law, its parameter fit, and the figures that the command benches read."""
import os
import re
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import characterise  # noqa: E402
import run as flow  # noqa: E402
import seqbench  # noqa: E402


def model_level(tmp_path, params, *args):
    """Mean VNEG of the model testbench over its window."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = str(tmp_path / "model.vvp")
    define = ",".join(f".{key}({value})" for key, value in params.items())
    subprocess.run(["iverilog", "-g2012", f"-DNEGPUMP_PARAMS={define}", "-o", image,
                    os.path.join(ROOT, "model", "negpump_tb.sv"), os.path.join(ROOT, "model", "negpump.sv"),
                    os.path.join(ROOT, "rtl", "seq.sv")], check=True)
    result = subprocess.run(["vvp", "-n", image] + list(args), capture_output=True, text=True, timeout=120)
    found = re.findall(r"^vout_mean_v = (\S+)$", result.stdout, flags=re.M)
    assert len(found) == 1, result.stdout
    return float(found[0])


# trips out of reach and no divider load, so the series chain runs free
FREE = {"TRIP_D": -40.0, "R_DIV": 1e18, "ALPHA_A": 0.1, "ALPHA_B": 0.1, "C_A": 3e-12, "C_B": 3e-12, "I_PAR": 0.0}


def test_series_open_circuit_is_six_stages_of_plate_swing(tmp_path):
    print("model test: series chain unloaded settles at -6 x 3.3 V / 1.1 = -18.0 V")
    level = model_level(tmp_path, FREE, "+deep=1", "+iload=0", "+t_end=150000", "+t_from=140000")
    assert level == pytest.approx(-18.0, abs=0.1)


def test_series_output_resistance_is_six_over_f_c(tmp_path):
    print("model test: 10 uA lifts the free chain by 6 / (20 MHz x 3 pF) x 10 uA = 1.0 V")
    level = model_level(tmp_path, FREE, "+deep=1", "+iload=10e-6", "+t_end=150000", "+t_from=140000")
    assert level == pytest.approx(-17.0, abs=0.1)


def test_pump_fit_known_answer_in_both_orders():
    print("model test: Voc -3 V and 20 kOhm from (-1 V, 100 uA) and (-2 V, 50 uA), either order")
    assert characterise.line_through(-1.0, 100e-6, -2.0, 50e-6) == pytest.approx((-3.0, 20e3))
    assert characterise.line_through(-2.0, 50e-6, -1.0, 100e-6) == pytest.approx((-3.0, 20e3))


def test_pump_fit_fails_on_equal_currents():
    print("model test: two equal currents give no line")
    with pytest.raises(SystemExit):
        characterise.line_through(-1.0, 100e-6, -2.0, 100e-6)


def test_slack_read_and_garbled_report_fails():
    print("flow test: one worst slack read; none or two fail")
    assert flow.slack("worst slack max 36.35\nworst slack min 0.10\n", "max") == 36.35
    assert flow.slack("worst slack max 36.35\nworst slack min -0.10\n", "min") == -0.10
    with pytest.raises(SystemExit):
        flow.slack("worst slack max 1.0\n", "min")
    with pytest.raises(SystemExit):
        flow.slack("worst slack min 1.0\nworst slack min 2.0\n", "min")


def test_derate_is_the_smaller_side_in_both_orders():
    print("flow test: derate 5 % from 0.95 / 1.05, 3 % from 0.97 / 1.05 and from 0.95 / 1.03; none fails")
    assert flow.derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n") == pytest.approx(5)
    assert flow.derate("set_timing_derate -early 0.97\nset_timing_derate -late 1.05\n") == pytest.approx(3)
    assert flow.derate("set_timing_derate -late 1.03\nset_timing_derate -early 0.95\n") == pytest.approx(3)
    with pytest.raises(SystemExit):
        flow.derate("set_clock_uncertainty 0.25 clk\n")


def test_bench_figure_read_and_missing_figure_fails(tmp_path):
    print("seqbench test: a printed count is read; a bench that prints none fails")
    assert seqbench.simulate("known", ["tests/cases/prints_failures.sv"], tmp_path, ["failures"]) == [3]
    with pytest.raises(SystemExit):
        seqbench.simulate("silent", ["tests/cases/prints_nothing.sv"], tmp_path, ["failures"])
