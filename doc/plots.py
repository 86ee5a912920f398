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


def main(run_dir):
    w = read_raw(os.path.join(run_dir, "conv_start.raw"))
    t = w["time"] * 1e6
    out = os.path.dirname(os.path.abspath(__file__))

    m = (t >= 6.5) & (t <= 14.0)
    fig, ax = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
    ax[0].plot(t[m], w["v(xadc.topp)"][m], label="topp")
    ax[0].plot(t[m], w["v(xadc.topn)"][m], label="topn")
    ax[0].set_ylabel("V")
    ax[0].legend(loc="upper right", fontsize=8)
    ax[1].plot(t[m], 1e3 * (w["v(xadc.topp)"][m] - w["v(xadc.topn)"][m]))
    ax[1].set_ylabel("topp-topn (mV)")
    ax[2].plot(t[m], w["v(xadc.sclk)"][m], label="sclk")
    ax[2].plot(t[m], w["v(xadc.sarq)"][m], label="sar q")
    ax[2].plot(t[m], w["v(xadc.p1t)"][m], label="p1t", lw=0.8)
    ax[2].set_ylabel("V")
    ax[2].set_xlabel("time (us)")
    ax[2].legend(loc="upper right", fontsize=8)
    fig.suptitle("Calibration: sample (7 us) and coarse SAR (8-13 us); schematic, tt 3.3 V 27 C", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "conv_start_sar.png"), dpi=90)

    m = (t >= 13.5) & (t <= t[-1])
    fig, ax = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
    ax[0].plot(t[m], 1e3 * (w["v(xadc.y1p)"][m] - w["v(xadc.y1n)"][m]))
    ax[0].set_ylabel("y1 (mV)")
    ax[1].plot(t[m], 1e3 * (w["v(xadc.y2p)"][m] - w["v(xadc.y2n)"][m]))
    ax[1].set_ylabel("y2 (mV)")
    ax[2].plot(t[m], w["v(xadc.q)"][m], label="q")
    ax[2].plot(t[m], w["v(xadc.p2t)"][m], label="p2t", lw=0.8)
    ax[2].set_ylabel("V")
    ax[2].set_xlabel("time (us)")
    ax[2].legend(loc="upper right", fontsize=8)
    fig.suptitle("Calibration, first fine cycles (k forced to 15, 0 V): schematic, tt 3.3 V 27 C", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "conv_start_fine.png"), dpi=90)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    sys.exit(main(sys.argv[1]))
