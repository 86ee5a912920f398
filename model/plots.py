import re
import sys
from pathlib import Path

import numpy as np


# RUN FOLDERS
def run_folders(spec_dir):
    folders = sorted(path.parent for path in Path(spec_dir).glob("*/inl.txt"))
    if not folders:
        raise SystemExit(f"plots: no run folder with inl.txt under {spec_dir}")
    return folders


def printed(folder, name):
    found = re.findall(rf"^{name} = (\S+)$", (folder / "command.log").read_text(), re.M)
    if len(found) != 1:
        raise SystemExit(f"plots: {folder}/command.log prints {name} {len(found)} times")
    return float(found[0])


# PLOTS
def worst_seeds(folders):
    # the seed with the largest |INL| at each corner; folders are named CORNER_sample_N
    worst = {}
    for folder in folders:
        if "_sample_" not in folder.name:
            continue
        corner = folder.name.split("_sample_")[0]
        inl = printed(folder, "inl_lsb")
        if corner not in worst or inl > worst[corner][0]:
            worst[corner] = (inl, folder)
    if not worst:
        raise SystemExit("plots: no seeded run folder (CORNER_sample_N)")
    return [folder for _, folder in sorted(worst.values(), key=lambda pair: pair[1].name)]


def inl_plot(plt, folders, path):
    figure, axes = plt.subplots(figsize=(8, 4))
    for folder in worst_seeds(folders):
        data = np.loadtxt(folder / "inl.txt")
        axes.plot(data[:, 0], data[:, 1], linewidth=0.6, label=folder.name.replace("_sample_", ", seed "))
    axes.set_xlabel("input (V)")
    axes.set_ylabel("INL (LSB), end-point line")
    axes.set_title("rouse-zoom INL on the model, worst seed at each corner")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=150)


def offset_histogram(plt, folders, path):
    figure, axes = plt.subplots(figsize=(6, 4))
    seeded = [folder for folder in folders if "_sample_" in folder.name]
    k15 = [printed(folder, "offset_cal_k15_uv") for folder in seeded]
    k16 = [printed(folder, "offset_cal_k16_uv") for folder in seeded]
    axes.hist([k15, k16], bins=20, label=["k forced to 15", "k forced to 16"])
    axes.set_xlabel("offset after calibration at 0 V (uV)")
    axes.set_ylabel("runs")
    axes.set_title("calibrated offset on the model, 20 seeds a corner")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=150)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 model/plots.py SPEC_DIR OUT_DIR (SPEC_DIR: signoff's spec/model folder)")
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise SystemExit("plots: matplotlib is not installed; no PNG written") from None
    folders = run_folders(argv[0])
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    inl_plot(plt, folders, out / "model_inl.png")
    offset_histogram(plt, folders, out / "model_offset.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
