#!/usr/bin/env python3
"""Model bench: the real-number model's parameters from transistor runs at one corner,
the model's power from them, and one transistor harvest at the same corner to compare."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.getcwd()
TOP_NETLIST = "build/xschem/biasflip_rectifier.spice"
KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
MODEL_SOURCES = ["tb/model_bench.sv", "model/biasflip_rectifier.sv", "rtl/flip_sequencer.sv"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable figure line: {line.strip()}")
    return values


def need(values, name, source):
    if name not in values:
        raise BenchError(f"{source} printed no {name}")
    return values[name]


def subckt_names(text):
    return {line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")}


def top_subckts(top_text, cells):
    """The top netlist's own subcircuits, without those that the cell netlist supplies."""
    kept, block, skip = [], [], False
    for line in top_text.splitlines():
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            block, skip = [line], line.split()[1] in cells
        elif lowered.startswith(".ends"):
            block.append(line)
            if not skip:
                kept.extend(block)
            block = []
        elif block:
            block.append(line)
    return "\n".join(kept)


def set_params(text, params):
    """Replaces name=value on the deck's .param lines; every name must be found."""
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param\b.*?\b{name}=)(\S+)", re.MULTILINE | re.IGNORECASE)
        text, count = pattern.subn(rf"\g<1>{value}", text, count=1)
        if count != 1:
            raise BenchError(f"the deck has no .param {name}")
    return text


def deck(bench, params, header, netlist):
    with open(bench) as handle:
        lines = handle.read().splitlines()
    with open(netlist) as handle:
        cells = subckt_names(handle.read())
    with open(TOP_NETLIST) as handle:
        top = top_subckts(handle.read(), cells)

    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            if words[1] == TOP_NETLIST:
                out.append(top)
                continue
            if words[1].startswith(("build/xschem/", "build/rtl/")):
                continue
            line = f".include {os.path.join(ROOT, words[1])}"
        out.append(line)
    return set_params("\n".join(out) + "\n", params)


def ngspice(name, text, folder):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*Error", run.stdout + run.stderr, re.MULTILINE):
        raise BenchError(f"ngspice failed on {name}, see {name}.log")
    return figures(run.stdout)


def model(parameters, folder, tag):
    binary = os.path.join(folder, f"model_{tag}.vvp")
    defines = [f"-Pmodel_bench.{name}={value}" for name, value in parameters.items()]
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", *defines, "-o", binary,
         *MODEL_SOURCES, f"{KIT_VERILOG}/primitives.v", f"{KIT_VERILOG}/sky130_fd_sc_hd.v"],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError("iverilog failed on the model: " + compile_run.stderr.strip()[-500:])
    run = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    if run.returncode != 0 or "Error" in run.stdout:
        raise BenchError("the model run failed: " + run.stdout.strip()[-500:])
    return figures(run.stdout)


def fit_loop_resistance(target_ratio, parameters, folder):
    """Loop resistance at which the model's first flip at CODE 8 gives the measured ratio."""
    low, high = 0.0, 60.0
    for step in range(16):
        middle = 0.5 * (low + high)
        ratio = need(model({**parameters, "LOOP_RES": middle, "CODE": 8, "CYCLES": 0},
                           folder, f"fit{step}"), "flip_ratio", "the model")
        if ratio > target_ratio:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    vstore = os.environ.get("SIGNOFF_VSTORE")
    if not (header and netlist and folder and vstore):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VSTORE must be set")
    try:
        code = int(float(os.environ.get("SIGNOFF_CODE", "8")))
    except ValueError:
        raise BenchError("SIGNOFF_CODE is not a number")

    # the parameters always come from CODE 8; the harvest and the model run at the code asked

    runs = {
        "single_flip": deck("tb/single_flip.spice", {"code": 8, "polarity": 1}, header, netlist),
        "bridge_drop": deck("tb/model_bridge_drop.spice", {}, header, netlist),
        "supply": deck("tb/model_supply.spice", {}, header, netlist),
        "harvest": deck("tb/harvest.spice", {"code": code}, header, netlist),
    }
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = {name: pool.submit(ngspice, name, text, folder) for name, text in runs.items()}
        results = {name: job.result() for name, job in jobs.items()}

    flip_ratio = need(results["single_flip"], "flip_ratio", "single_flip")
    detect_delay_us = need(results["single_flip"], "flip_lag_us", "single_flip")
    bridge_drop = need(results["bridge_drop"], "bridge_drop_v", "bridge_drop")
    supply_ua = need(results["supply"], "supply_ua", "supply")
    transistor_power = need(results["harvest"], "power_uw", "harvest")

    parameters = {
        "VSTORE": float(vstore),
        "BRIDGE_DROP": bridge_drop,
        "DETECT_DELAY": detect_delay_us * 1.0e3,
        "SUPPLY_CURRENT": supply_ua * 1.0e-6,
    }
    loop_res = fit_loop_resistance(flip_ratio, parameters, folder)
    result = model({**parameters, "LOOP_RES": loop_res, "CODE": code}, folder, "power")
    model_power = need(result, "power_uw", "the model")

    print(f"code = {code}")
    print(f"flip_ratio = {flip_ratio:.5f}")
    print(f"loop_res_ohm = {loop_res:.3f}")
    print(f"model_flip_ratio = {need(result, 'flip_ratio', 'the model'):.5f}")
    print(f"bridge_drop_v = {bridge_drop:.4f}")
    print(f"detect_delay_us = {detect_delay_us:.3f}")
    print(f"supply_ua = {supply_ua:.4f}")
    print(f"transistor_power_uw = {transistor_power:.4f}")
    print(f"model_power_uw = {model_power:.4f}")
    print(f"power_error_pct = {100.0 * abs(model_power - transistor_power) / transistor_power:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
