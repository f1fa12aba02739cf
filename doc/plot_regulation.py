"""Plot of the converter regulating (doc/regulation_tt.png), from a raw file of the reg bench.

    python3 doc/plot_regulation.py RAW doc/regulation_tt.png "reg bench, tt_27c_3v3, schematic"
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from halver import raw  # noqa: E402


def main(path, output, caption):
    plot = raw.read(path)
    time = plot.time * 1e9
    figure, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True)

    axes[0].plot(time, plot.column("vout"), lw=0.8, label="VOUT")
    axes[0].axhline(1.3, color="grey", lw=0.5, ls="--")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=8)

    for node, label in (("xdut.ct", "CT"), ("xdut.cb", "CB"), ("xdut.m1", "M1"), ("xdut.m3", "M3")):
        axes[1].plot(time, plot.column(node), lw=0.6, label=label)
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize=8, ncol=4)

    for node, label in (("xdut.low", "LOW"), ("xdut.fire", "FIRE"), ("xdut.s1on", "S1ON")):
        axes[2].plot(time, plot.column(node), lw=0.6, label=label)
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("ns")
    axes[2].legend(loc="upper right", fontsize=8, ncol=3)

    axes[0].set_title(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=70)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
