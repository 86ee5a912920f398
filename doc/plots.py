"""Makes the datasheet's waveform plots from the conv_start bench (make plots).

Reads conv_start.raw (ngspice binary raw file) from the bench's run folder and writes
  doc/conv_start_sar.png   top plates through the calibration's sample and coarse SAR
  doc/conv_start_fine.png  y1, y2 and q through the first fine cycles
The PNGs are generated files: rerun `make plots` after a change to the circuit.
Usage: python3 doc/plots.py RUN_FOLDER
"""
import os
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_raw(path):
    with open(path, "rb") as f:
        data = f.read()
    i = data.find(b"Binary:\n")
    if i < 0:
        raise SystemExit(f"plots: {path} is not a binary ngspice raw file")
    head = data[:i].decode().splitlines()
    nvar = int(next(l for l in head if l.startswith("No. Variables")).split(":")[1])
    npts = int(next(l for l in head if l.startswith("No. Points")).split(":")[1])
    k = next(j for j, l in enumerate(head) if l.startswith("Variables:"))
    names = [head[k + 1 + j].split()[1] for j in range(nvar)]
    arr = np.frombuffer(data[i + 8:i + 8 + 8 * nvar * npts], dtype=np.float64).reshape(npts, nvar)
    return {n: arr[:, j] for j, n in enumerate(names)}


def figure(t, mask, panels, title, path):
    """panels: a list of (ylabel, [(values, label or None, line width), ...]), one axis each."""
    fig, axes = plt.subplots(len(panels), 1, figsize=(7, 5), sharex=True)
    for ax, (ylabel, traces) in zip(axes, panels):
        for y, label, lw in traces:
            ax.plot(t[mask], y[mask], label=label, lw=lw)
        ax.set_ylabel(ylabel)
        if any(label for _, label, _ in traces):
            ax.legend(loc="upper right", fontsize=8)
    axes[-1].set_xlabel("time (us)")
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def main(run_dir):
    w = read_raw(os.path.join(run_dir, "conv_start.raw"))
    t = w["time"] * 1e6
    out = os.path.dirname(os.path.abspath(__file__))
    topd = 1e3 * (w["v(xadc.topp)"] - w["v(xadc.topn)"])
    y1 = 1e3 * (w["v(xadc.y1p)"] - w["v(xadc.y1n)"])
    y2 = 1e3 * (w["v(xadc.y2p)"] - w["v(xadc.y2n)"])
    figure(t, (t >= 6.5) & (t <= 14.0),
           [("V", [(w["v(xadc.topp)"], "topp", 1.5), (w["v(xadc.topn)"], "topn", 1.5)]),
            ("topp-topn (mV)", [(topd, None, 1.5)]),
            ("V", [(w["v(xadc.sclk)"], "sclk", 1.5), (w["v(xadc.sarq)"], "sar q", 1.5),
                   (w["v(xadc.p1t)"], "p1t", 0.8)])],
           "Calibration: sample (7 us) and coarse SAR (8-13 us); schematic, tt 3.3 V 27 C",
           os.path.join(out, "conv_start_sar.png"))
    figure(t, t >= 13.5,
           [("y1 (mV)", [(y1, None, 1.5)]),
            ("y2 (mV)", [(y2, None, 1.5)]),
            ("V", [(w["v(xadc.q)"], "q", 1.5), (w["v(xadc.p2t)"], "p2t", 0.8)])],
           "Calibration, first fine cycles (k forced to 16, 0 V): schematic, tt 3.3 V 27 C",
           os.path.join(out, "conv_start_fine.png"))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    sys.exit(main(sys.argv[1]))
