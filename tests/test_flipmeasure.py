import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import flipmeasure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8
T0 = 300e-6
FREQ = 225.0
PERIOD = 1 / FREQ


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [
        "Title: synthetic",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(table.tobytes())


def pulse_train(time, edges, width, high):
    signal = np.zeros_like(time)
    for edge in edges:
        signal[(time >= edge) & (time < edge + width)] = high
    return signal


def harvest_case(lags_us, ratios, power_w=25e-6, idd_a=2e-6):
    """Flips at the given lags, CP swinging from +-1.2 V to -+ratio*1.2 V at each one."""
    flips = [T0 + k * PERIOD / 2 + lag * 1e-6 for k, lag in enumerate(lags_us)]
    width = 1.6e-6
    time = np.unique(np.concatenate([
        np.linspace(0, flips[-1] + 200e-6, 40001),
        *[np.array([f - 1e-7, f - 2e-9, f + 2e-9, f + width - 2e-9, f + width + 2e-9, f + width + 1e-7])
          for f in flips],
    ]))
    switch = pulse_train(time, flips, width, VDD)
    cp = np.full_like(time, 1.2)
    sign = 1.0
    for flip, ratio in zip(flips, ratios):
        sign = -sign
        cp[time >= flip + width / 2] = sign * 1.2 * ratio
        cp[time >= flip + width + 50e-6] = sign * 1.2
    vstore = np.full_like(time, 1.2)
    return {
        "time": time,
        "v(sw_on)": switch,
        "v(inp)": np.where(cp > 0, cp, 0.0),
        "v(inn)": np.where(cp < 0, -cp, 0.0),
        "v(vstore)": vstore,
        "i(vist)": np.full_like(time, power_w / 1.2),
        "i(vidd)": np.full_like(time, idd_a),
    }


def figures(mode, vectors, tmp_path, **options):
    path = tmp_path / "case.raw"
    write_raw(path, vectors)
    arguments = [mode, str(path), "--t0", str(options.pop("t0", T0)), "--vdd", str(VDD)]
    for key, value in options.items():
        arguments += [f"--{key}", str(value)]
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "flipmeasure.py"), *arguments],
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return result.returncode, values


def test_harvest_known_answers(tmp_path):
    code, values = figures("harvest", harvest_case([10, -20, 30, 5, 12], [0.6, 0.5, 0.7, 0.65, 0.6]),
                           tmp_path, cycles=2)
    assert code == 0
    assert values["flips"] == [4]
    assert values["power_uw"][0] == pytest.approx(25.0, rel=1e-3)
    assert values["idd_ua"][0] == pytest.approx(2.0, rel=1e-3)
    assert values["flip_lag_us"] == pytest.approx([10, -20, 30, 5], abs=0.01)
    assert values["flip_ratio"] == pytest.approx([0.6, 0.5, 0.7, 0.65], abs=1e-3)


def test_harvest_missed_crossing_gives_a_failing_lag(tmp_path):
    vectors = harvest_case([10, -20, 30, 5, 12], [0.6] * 5)
    gone = (vectors["time"] > T0 + PERIOD - 1e-3) & (vectors["time"] < T0 + PERIOD + 1e-3)
    vectors["v(sw_on)"][gone] = 0.0
    code, values = figures("harvest", vectors, tmp_path)
    assert code == 0
    assert max(values["flip_lag_us"]) > 1000


def test_unreversed_flip_gives_a_negative_ratio(tmp_path):
    vectors = harvest_case([10, -20, 30, 5, 12], [-0.2, 0.6, 0.6, 0.6, 0.6])
    code, values = figures("harvest", vectors, tmp_path)
    assert code == 0
    assert values["flip_ratio"][0] == pytest.approx(-0.2, abs=1e-3)


def test_power_sign_follows_the_current(tmp_path):
    code, values = figures("harvest", harvest_case([10, 10, 10, 10, 10], [0.6] * 5, power_w=-2.4e-6),
                           tmp_path)
    assert code == 0
    assert values["power_uw"][0] == pytest.approx(-2.4, rel=1e-3)


def single_case(polarity, arm_delay):
    time = np.linspace(0, 500e-6, 50001)
    flip = 210e-6
    switch = pulse_train(time, [flip], 1.6e-6, VDD)
    cp = np.where(time < flip + 0.8e-6, 1.2, -0.66) * polarity
    held = np.where((time > flip + 1.6e-6 + arm_delay), 0.0, VDD)
    return {
        "time": time,
        "v(sw_on)": switch,
        "v(inp)": np.where(cp > 0, cp, 0.0),
        "v(inn)": np.where(cp < 0, -cp, 0.0),
        "v(det_p)": held if polarity > 0 else np.full_like(time, VDD),
        "v(det_n)": held if polarity < 0 else np.full_like(time, VDD),
    }, flip


@pytest.mark.parametrize("polarity", [1, -1])
def test_single_flip_known_answers(tmp_path, polarity):
    vectors, flip = single_case(polarity, 100e-6)
    code, values = figures("single_flip", vectors, tmp_path, t0=200e-6, polarity=polarity)
    assert code == 0
    assert values["flips"] == [1]
    assert values["flip_ratio"][0] == pytest.approx(0.55, abs=1e-3)
    assert values["flip_lag_us"][0] == pytest.approx(10, abs=0.01)
    assert values["arm_us"][0] == pytest.approx(101.6, abs=0.05)


def test_single_flip_counts_a_double_flip(tmp_path):
    vectors, flip = single_case(1, 100e-6)
    vectors["v(sw_on)"] += pulse_train(vectors["time"], [flip + 20e-6], 1.6e-6, VDD)
    code, values = figures("single_flip", vectors, tmp_path, t0=200e-6, polarity=1)
    assert code == 0
    assert values["flips"] == [2]


def test_missing_vector_fails(tmp_path):
    vectors = harvest_case([10, 10, 10, 10, 10], [0.6] * 5)
    del vectors["i(vidd)"]
    code, values = figures("harvest", vectors, tmp_path)
    assert code != 0
    assert values == {}


def test_truncated_raw_fails():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "flipmeasure.py"), "harvest",
                             os.path.join(CASES, "truncated.raw"), "--t0", str(T0), "--vdd", str(VDD)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "flipmeasure.py"), "harvest",
                             str(tmp_path / "absent.raw"), "--t0", str(T0), "--vdd", str(VDD)],
                            capture_output=True, text=True)
    assert result.returncode != 0
