import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_case(name):
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.spice"],
        cwd=CASES,
        capture_output=True,
        text=True,
        timeout=300,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return result, figures


def test_harvest_known_waveforms():
    result, figures = run_case("harvest_known")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["power_uw"] == [pytest.approx(24.0, abs=0.05)]
    assert figures["idd_ua"] == [pytest.approx(2.0, abs=0.01)]
    assert figures["flips"] == [4]
    assert figures["flip_lag_us"] == pytest.approx([10, -20, 35, 5], abs=0.01)
    assert figures["flip_ratio"] == pytest.approx([0.6, 0.7, 0.5, 0.65], abs=0.002)


def test_harvest_crossing_without_flip_prints_no_lag():
    result, figures = run_case("harvest_missing")
    assert figures["flips"] == [3]
    assert figures["flip_lag_us"] == pytest.approx([10, -20, 5], abs=0.01)
    assert figures["flip_ratio"] == pytest.approx([0.6, 0.7, 0.65], abs=0.002)
    assert "no flip at the crossing" in result.stdout


def test_harvest_short_record_fails():
    result, figures = run_case("harvest_truncated")
    assert result.returncode != 0
    assert "power_uw" not in figures
    assert "flip_ratio" not in figures


@pytest.mark.parametrize(
    "case, ratio, arm, inp_max, inn_max, vds_inn, il_open",
    [
        ("single_flip_from_n", 0.62, 80, 1.2, 0.744, 0.844, 1.5),
        ("single_flip_from_p", 0.58, 120, 0.696, 1.2, 1.2, -0.8),
    ],
)
def test_single_flip_known_waveforms(case, ratio, arm, inp_max, inn_max, vds_inn, il_open):
    result, figures = run_case(case)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["flips"] == [1]
    assert figures["flip_lag_us"] == [pytest.approx(10, abs=0.01)]
    assert figures["flip_ratio"] == [pytest.approx(ratio, abs=0.002)]
    assert figures["arm_us"] == [pytest.approx(arm, abs=0.01)]
    assert figures["lx_min_v"] == [pytest.approx(-0.45, abs=1e-3)]
    assert figures["lx_max_v"] == [pytest.approx(1.2, abs=1e-3)]
    assert figures["inp_max_v"] == [pytest.approx(inp_max, abs=1e-3)]
    assert figures["inn_max_v"] == [pytest.approx(inn_max, abs=1e-3)]
    assert figures["cs_min_v"] == [pytest.approx(-0.1, abs=1e-3)]
    assert figures["cs_max_v"] == [pytest.approx(0.55, abs=1e-3)]
    assert figures["boot_max_v"] == [pytest.approx(2.35, abs=1e-3)]
    assert figures["boot_low_v"] == [pytest.approx(1.7, abs=1e-3)]
    assert figures["il_open_ma"] == [pytest.approx(il_open, abs=1e-3)]
    assert figures["vds_lx_max_v"] == [pytest.approx(1.2, abs=1e-3)]
    assert figures["vds_inn_max_v"] == [pytest.approx(vds_inn, abs=1e-3)]
    assert figures["vdg_lx_max_v"] == [pytest.approx(1.85, abs=1e-3)]
    assert figures["vdg_inn_max_v"] == [pytest.approx(1.75, abs=1e-3)]
    assert figures["gate_open_lead_us"] == [pytest.approx(10.4, abs=0.01)]


@pytest.mark.parametrize(
    "case, pin_min, pin_over, headroom",
    [
        ("single_flip_from_n", -0.45, 0.0, -0.05),
        ("single_flip_kick_lx", -0.5, 0.55, -0.5),
        ("single_flip_kick_inp", -0.6, 0.35, -0.4),
        ("single_flip_kick_inn", -0.7, 1.8, -0.65),
    ],
)
def test_single_flip_margins(case, pin_min, pin_over, headroom):
    result, figures = run_case(case)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["pin_min_v"] == [pytest.approx(pin_min, abs=1e-3)]
    assert figures["pin_over_vstore_v"] == [pytest.approx(pin_over, abs=1e-3)]
    assert figures["switch_headroom_v"] == [pytest.approx(headroom, abs=1e-3)]


@pytest.mark.parametrize(
    "case, after, switch",
    [
        ("single_flip_from_n", 3.3212, -3.196),
        ("single_flip_from_p", 2.9065, 3.196),
    ],
)
def test_single_flip_energy_known_waveforms(case, after, switch):
    result, figures = run_case(case)
    assert result.returncode == 0, result.stdout + result.stderr
    inductor = 0.02 ** 2 * 4.29 * 1.598e-6 * 1e9
    storage = 1.2 * 0.1e-3 * 1.599e-6 * 1e9
    assert figures["e_cp_before_nj"] == [pytest.approx(8.64, abs=1e-3)]
    assert figures["e_cp_after_nj"] == [pytest.approx(after, abs=1e-3)]
    assert figures["e_inductor_nj"] == [pytest.approx(inductor, abs=0.02)]
    assert figures["e_switch_nj"] == [pytest.approx(switch, abs=0.02)]
    assert figures["e_storage_nj"] == [pytest.approx(storage, abs=1e-3)]
    rest = 8.64 + storage - after - inductor - switch
    assert figures["e_rest_nj"] == [pytest.approx(rest, abs=0.04)]


def test_single_flip_short_record_fails():
    result, figures = run_case("single_flip_truncated")
    assert result.returncode != 0
    assert "flips" not in figures


def test_single_flip_late_in_record_fails():
    result, figures = run_case("single_flip_late")
    assert result.returncode != 0
    assert "flips" not in figures
    assert "too late in the record" in result.stdout


def test_single_flip_comparator_low_when_hold_off_ends():
    result, figures = run_case("single_flip_armed_early")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["arm_us"] == [pytest.approx(9, abs=0.01)]


def test_single_flip_arming_after_record_prints_no_arm():
    result, figures = run_case("single_flip_not_armed")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["flips"] == [1]
    assert figures["flip_ratio"] == [pytest.approx(0.62, abs=0.002)]
    assert "arm_us" not in figures
    assert "failed" not in result.stdout
    assert "not seen low before the record ends" in result.stdout


def test_crossing_flips_known_waveforms():
    result, figures = run_case("crossing_flips_known")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["flips"] == [5]
    assert figures["crossing1_flips"] == [1]
    assert figures["crossing2_flips"] == [1]
    assert figures["crossing3_flips"] == [2]
    assert figures["crossing4_flips"] == [1]
    assert figures["late_crossing_errors"] == [1]
    assert figures["flip1_lag_us"] == [pytest.approx(50, abs=0.01)]
    assert figures["flip2_us"] == [pytest.approx(2502.222, abs=0.01)]
    assert figures["flip2_lag_us"] == [pytest.approx(-20, abs=0.01)]
    assert figures["flip3_lag_us"] == [pytest.approx(35, abs=0.01)]
    assert figures["flip4_lag_us"] == [pytest.approx(600, abs=0.01)]
    assert figures["flip5_lag_us"] == [pytest.approx(5, abs=0.01)]
    assert figures["flip2_ratio"] == [pytest.approx(0.6, abs=0.002)]
    assert figures["flip3_ratio"] == [pytest.approx(0.7, abs=0.002)]
    assert figures["flip4_ratio"] == [pytest.approx(0.5, abs=0.002)]
    assert figures["flip5_ratio"] == [pytest.approx(0.65, abs=0.002)]
    assert "flip1_ratio" not in figures
    assert "closing 1 at" in result.stdout


def test_crossing_flips_short_record_fails():
    result, figures = run_case("crossing_flips_truncated")
    assert result.returncode != 0
    assert "flips" not in figures
    assert "late_crossing_errors" not in figures


@pytest.mark.parametrize(
    "case, fall, in_flip, in_hold",
    [
        ("en_fall_flip", 200.8, 1, 0),
        ("en_fall_hold", 205, 0, 1),
        ("en_fall_after", 300, 0, 0),
    ],
)
def test_en_fall_state_known_waveforms(case, fall, in_flip, in_hold):
    result, figures = run_case(case)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["en_fall_us"] == [pytest.approx(fall, abs=0.01)]
    assert figures["en_rise_us"] == [pytest.approx(fall + 50, abs=0.01)]
    assert figures["en_fall_in_flip"] == [in_flip]
    assert figures["en_fall_in_hold"] == [in_hold]


def test_en_fall_state_without_en_edge_fails():
    result, figures = run_case("en_fall_missing")
    assert result.returncode != 0
    assert "en_fall_in_flip" not in figures
