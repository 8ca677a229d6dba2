# ----------------------------------------------------------------------------------------------------------
# plots.py   datasheet plots: the tt pulse and the PSD at five corners
# ----------------------------------------------------------------------------------------------------------
#
# python3 doc/plots.py DATA DOC: reads the CSVs of doc/spectra.tcl from DATA, writes numir_pulse_tt.png and
# numir_psd_corners.png into DOC.

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
PSD_LIMIT = -41.3


def read(path):
    with open(path, newline="") as f:
        rows = list(csv.reader(f))
    if len(rows) < 3:
        sys.exit(f"plots: {path} is empty")
    return [float(r[0]) for r in rows[1:]], [float(r[1]) for r in rows[1:]]


def main(data, doc):
    # pulse at tt, both V_CON levels
    fig, ax = plt.subplots(figsize=(7, 3.2), dpi=110)
    drawn = 0
    for level, label in (("high", "V_CON high (1.1 V)"), ("low", "V_CON low (0.2 V)")):
        path = os.path.join(data, f"pulse_tt_{level}.csv")
        if os.path.exists(path):
            t, v = read(path)
            ax.plot(t, v, label=label, linewidth=1.2)
            drawn += 1
    if not drawn:
        sys.exit("plots: no tt pulse")
    ax.set_xlim(-1.0, 1.0)
    ax.set_xlabel("time from the energy centroid (ns)")
    ax.set_ylabel("ANT (mV)")
    ax.grid(alpha=0.3)
    ax.legend(loc="upper right", fontsize=8)
    ax.set_title("Judged pulse at ANT, tt, background removed", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(doc, "numir_pulse_tt.png"))
    plt.close(fig)

    # PSD at V_CON high, every corner with a record
    fig, ax = plt.subplots(figsize=(7, 3.6), dpi=110)
    drawn = 0
    for corner in CORNERS:
        path = os.path.join(data, f"psd_{corner}_high.csv")
        if os.path.exists(path):
            f, p = read(path)
            ax.plot(f, p, label=corner, linewidth=1.1)
            drawn += 1
    if not drawn:
        sys.exit("plots: no spectrum")
    ax.axhline(PSD_LIMIT, color="k", linestyle="--", linewidth=0.9, label="-41.3 dBm/MHz")
    ax.axvspan(3.1, 10.6, color="0.9", zorder=0)
    ax.set_xlim(0, 15)
    ax.set_ylim(-100, -30)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("PSD (dBm/MHz)")
    ax.grid(alpha=0.3)
    ax.legend(loc="upper right", fontsize=7, ncol=2)
    ax.set_title("PSD of the judged pulse at 200 MHz, V_CON high (shaded: 3.1-10.6 GHz)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(doc, "numir_psd_corners.png"))
    plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/plots.py DATA DOC")
    main(sys.argv[1], sys.argv[2])
