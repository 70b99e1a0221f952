import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_reset_test(netlist, folder):
    result = subprocess.run(
        ["make", "-s", "reset-test", f"SEQUENCER_NETLIST=tests/cases/{netlist}", f"RESET_TEST_DIR={folder}"],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(int(match.group(2)))
    return result, figures


def test_known_outputs(tmp_path):
    result, figures = run_reset_test("reset_known.v", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures == {"unknown_outputs": [0], "outputs_checked": [4]}


def test_output_from_a_flop_without_reset(tmp_path):
    result, figures = run_reset_test("reset_inn_unknown.v", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures == {"unknown_outputs": [1], "outputs_checked": [4]}
    assert "ON_INN is x" in result.stdout


# ON_LX is held low in reset and goes unknown only once RST_N rises, and CLK_REQ floats
def test_unknown_after_release_and_floating_output(tmp_path):
    result, figures = run_reset_test("reset_two_unknown.v", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures == {"unknown_outputs": [2], "outputs_checked": [4]}
    assert "ON_LX is x" in result.stdout
    assert "CLK_REQ is z" in result.stdout
    assert "ON_INN is" not in result.stdout


@pytest.mark.parametrize("netlist", ["reset_garbled.v", "reset_absent.v"])
def test_unreadable_netlist_fails(tmp_path, netlist):
    result, figures = run_reset_test(netlist, tmp_path)
    assert result.returncode != 0
    assert figures == {}
