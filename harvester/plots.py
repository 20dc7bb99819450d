"""Datasheet plots from a sign-off run's typical-corner runs."""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from harvester.results import typical_rf_figures

OUT = pathlib.Path(__file__).resolve().parents[1] / "doc" / "plots"


def power_split(spec, out):
    labels, rows = [], []
    for label, figures in typical_rf_figures(spec.parent).items():
        labels.append(label)
        rows.append([figures["p_loss_imn_uw"], figures["p_loss_rec_uw"], figures["p_out_dc_uw"]])
    rows = np.array(rows)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    bottom = np.zeros(len(labels))
    for column, name in enumerate(("P_LOSS,IMN", "P_LOSS,REC", "P_OUT,DC")):
        axes.bar(labels, rows[:, column], bottom=bottom, label=name, width=0.5)
        bottom += rows[:, column]
    axes.set_ylabel("uW of the 100 uW available")
    axes.set_title("Power split at -10 dBm, tt (rectifier and clamp extracted)")
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out / "power_split.png")
    plt.close(figure)


def startup(spec, out):
    run = next((spec / "startup").glob("tt_*"))
    data = np.loadtxt(run / "startup.data", skiprows=1)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(data[:, 1], data[:, 2], label="VREF")
    axes.plot(data[:, 1], data[:, 3], label="READY")
    axes.set_xlabel("VSTORE (V), 1 s ramp from 0 V")
    axes.set_ylabel("V")
    axes.set_xlim(0, 1.2)
    axes.set_title("Reference start-up, tt (reference schematic, clamp extracted)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "startup.png")
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    spec = pathlib.Path(argv[0] if argv else "build/signoff/harvester/spec")
    OUT.mkdir(parents=True, exist_ok=True)
    power_split(spec, OUT)
    startup(spec, OUT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
