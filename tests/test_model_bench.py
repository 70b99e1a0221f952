import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_bench  # noqa: E402

KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")


def run_stub(tmp_path, *defines):
    binary = str(tmp_path / "stub.vvp")
    subprocess.run(
        ["iverilog", "-g2012", *defines, "-o", binary,
         os.path.join(ROOT, "tb/model_bench.sv"), os.path.join(ROOT, "tests/cases/model_stub.sv")],
        check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, timeout=120)


def test_bench_power_and_ratio_known_answer(tmp_path):
    run = run_stub(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    values = model_bench.figures(run.stdout)
    assert values["power_uw"] == pytest.approx(12.0, rel=1e-3)
    assert values["flip_ratio"] == pytest.approx(0.6, abs=1e-4)
    assert values["flips"] == 4
    assert values["crossings"] == 4


def test_bench_fails_without_a_flip(tmp_path):
    run = run_stub(tmp_path, "-DNO_FLIP")
    assert run.returncode != 0
    assert "power_uw" not in run.stdout


def test_figures_read_and_garbled_line_fails():
    assert model_bench.figures("a = 1.5\nnoise\nb_2 = -3e-6\n") == {"a": 1.5, "b_2": -3e-6}
    with pytest.raises(model_bench.BenchError):
        model_bench.figures("power_uw = 1.2.3\n")


def test_missing_figure_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.need({"flip_ratio": 0.6}, "flip_lag_us", "single_flip")


def test_params_replaced_and_missing_param_fails():
    deck = ".param t0=200u polarity=1 code=8 en=1\n.param ip=40.715u\n"
    assert ".param t0=200u polarity=-1 code=15 en=1" in model_bench.set_params(deck, {"code": 15, "polarity": -1})
    with pytest.raises(model_bench.BenchError):
        model_bench.set_params(deck, {"vstore": 1.0})


def test_top_keeps_only_its_own_subcircuits():
    top = ".subckt top A B\nx1 A B cell\n.ends\n.subckt cell A B\nr1 A B 1\n.ends\n.subckt wells A\nd1 A 0 d\n.ends\n"
    kept = model_bench.top_subckts(top, {"cell"})
    assert ".subckt top" in kept and ".subckt wells" in kept
    assert ".subckt cell" not in kept
