import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

UI = 62.5e-12


def eye(run, out, title):
    """Far-end eye of a lane run: two UIs of the received waveform, folded on the sampling phase."""
    data = np.load(Path(run) / "eye.npz")
    t, v = data["t"], data["v"]
    start, phase, bits = float(data["start"]), float(data["phase"]), int(data["bits"])
    centre = start + phase
    step = 0.25e-12
    grid = np.arange(-UI, UI, step)
    fig, ax = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    for k in range(bits - 1):
        times = centre + k * UI + grid
        ax.plot(grid * 1e12, np.interp(times, t, v) * 1e3, color="tab:blue", lw=0.4, alpha=0.35)
    ax.axvline(0, color="k", lw=0.6, ls=":")
    ax.set_xlabel("time from the sampling phase (ps)")
    ax.set_ylabel("differential voltage (mV)")
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="plots for the datasheet")
    parser.add_argument("--eye", required=True, help="run folder of a lane, holding eye.npz")
    parser.add_argument("--title", default="far-end eye, tt, schematic transistors")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    eye(args.eye, args.out, args.title)


if __name__ == "__main__":
    main()
