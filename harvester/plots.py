"""Datasheet plots from a sign-off run's typical-corner runs, and the application's S11."""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from harvester import sweep_s11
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
    """VREF, READY and PGOOD against VSTORE on the 1 ms and 1 s ramps at tt."""
    figure, panels = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100, sharey=True)
    for axes, tramp, label in zip(panels, ("0.001", "1.0"), ("1 ms", "1 s")):
        data = np.loadtxt(spec / "startup" / f"tt_tramp_{tramp}" / "startup.data", skiprows=1)
        rising = data[:, 0] <= float(tramp)
        for column, name in ((2, "VREF"), (3, "READY"), (4, "PGOOD")):
            axes.plot(data[rising, 1], data[rising, column], label=name)
        axes.set_xlabel(f"VSTORE (V), {label} ramp from 0 V")
        axes.set_xlim(0, 1.2)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("V")
    panels[0].legend(fontsize=8)
    figure.suptitle("Power-up at tt (reference, divider, detector schematics, clamp extracted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "startup.png")
    plt.close(figure)


def s11(out):
    """S11 of the application around each band, the chip held as the parallel R and C of its
    impedance at the band centre. Away from the centre the curve assumes that the chip's
    parallel R and C stay fixed, because the large-signal impedance is measured only there."""
    found = sweep_s11.curves()
    sweep_s11.describe(found)
    figure, panels = plt.subplots(1, 2, figsize=(5, 3.2), dpi=100, sharey=True)
    for axes, (centre, curve) in zip(panels, found.items()):
        axes.plot(curve["freqs"] / 1e9, curve["s11_db"])
        axes.axhline(sweep_s11.LIMIT_DB, color="grey", linestyle="--", linewidth=0.8)
        axes.axvline(centre / 1e9, color="grey", linestyle=":", linewidth=0.8)
        if curve["edges"] is not None:
            axes.axvspan(*(edge / 1e9 for edge in curve["edges"]), color="tab:green", alpha=0.15)
        axes.plot(centre / 1e9, curve["centre_db"], "o", color="tab:blue", markersize=3)
        axes.annotate(f"{curve['centre_db']:.1f} dB", (centre / 1e9, curve["centre_db"]),
                      textcoords="offset points", xytext=(-4, -12), ha="right", fontsize=8)
        axes.set_title(f"{centre / 1e6:g} MHz" if centre < 1e9 else f"{centre / 1e9:g} GHz", fontsize=9)
        axes.set_xlabel("frequency (GHz)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("S11 (dB)")
    figure.suptitle("S11 at the 50 ohm port, tt, -10 dBm\n"
                    "chip R, C and inductor R (Q 10) held at the band centre", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "s11.png")
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    OUT.mkdir(parents=True, exist_ok=True)
    # s11 needs no run folder
    if argv[:1] == ["s11"]:
        s11(OUT)
        return 0
    spec = pathlib.Path(argv[0] if argv else "build/signoff/harvester/spec")
    power_split(spec, OUT)
    startup(spec, OUT)
    s11(OUT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
