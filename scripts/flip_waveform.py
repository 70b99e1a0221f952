#!/usr/bin/env python3
"""Generates doc/flip_waveform.png: one flip of a transistor single_flip run at tt_25C_1v80,
re-run from the deck that `make flip-waveform` had signoff write, with its waveforms kept."""

import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RECORD = "build/records/flip_waveform"
RUN = os.path.join(RECORD, "spec/single_flip/tt_25C_1v80_code_8_polarity_1_vstore_1.4")
SIGNALS = ["v(inp)", "v(inn)", "v(lx)", "v(xdut.on_lx)", "v(xdut.on_inn)"]


def main():
    with open(os.path.join(RUN, "run.sp")) as handle:
        deck = handle.read()
    deck, count = re.subn(r"^(tran .*)$", r"\1\nwrdata waves.txt " + " ".join(SIGNALS), deck, count=1,
                          flags=re.MULTILINE)
    if count != 1:
        raise RuntimeError("no tran line in the signoff deck")
    with open(os.path.join(RUN, "waves.sp"), "w") as handle:
        handle.write(deck)

    environment = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(os.path.join(RECORD, "spice")))
    run = subprocess.run(["ngspice", "-b", "waves.sp"], cwd=RUN, env=environment, capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError("ngspice failed: " + run.stdout[-400:])

    columns = [[] for _ in range(len(SIGNALS) + 1)]
    with open(os.path.join(RUN, "waves.txt")) as handle:
        for line in handle:
            values = [float(word) for word in line.split()]
            if len(values) != 2 * len(SIGNALS):
                raise RuntimeError("waves.txt: unexpected line")
            columns[0].append(values[0])
            for index in range(len(SIGNALS)):
                columns[index + 1].append(values[2 * index + 1])

    time = columns[0]
    start = next(t for t, gate in zip(time, columns[4]) if gate > 0.9)
    window = [index for index, t in enumerate(time) if start - 1e-6 <= t <= start + 4e-6]
    micro = [1e6 * (time[index] - start) for index in window]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(micro, [columns[1][i] - columns[2][i] for i in window], label="CP (INP - INN)")
    top.plot(micro, [columns[3][i] for i in window], label="LX", linewidth=0.8)
    top.set_ylabel("V")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    top.set_title("tt_25C_1v80, CODE 8, VSTORE 1.4 V, comparator extracted,\nother blocks schematic (make flip-waveform)", fontsize=9)
    bottom.plot(micro, [columns[4][i] for i in window], label="ON_LX")
    bottom.plot(micro, [columns[5][i] for i in window], label="ON_INN", linestyle="--")
    bottom.set_xlabel("time from the first gate (us)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig("doc/flip_waveform.png")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError, StopIteration) as error:
        print(f"flip waveform: {error}", file=sys.stderr)
        sys.exit(1)
