#!/usr/bin/env python3
"""Derlo loop gain plot for the datasheet."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "plots" / "loop"
    folder = run / "spec" / "loop" / "tt"
    files = sorted(folder.glob("loop_ph*_*.txt"))
    if not files:
        raise SystemExit(f"plot_loop: no loop gain files under {folder}")

    # plot gain and phase at each drive state and level
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5.5, 4.6), dpi=110, sharex=True)
    for path in files:
        data = np.loadtxt(path, skiprows=1)
        label = path.stem.replace("loop_ph", "ph=").replace("_", ", level ") + " VDD"
        gain.semilogx(data[:, 0], data[:, 1], lw=1, label=label)
        phase.semilogx(data[:, 0], data[:, 2], lw=1)
    gain.axhline(0, color="grey", lw=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.set_ylim(-40, 100)
    gain.grid(alpha=0.3)
    gain.legend(fontsize=6, ncol=2)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3)
    gain.set_title("Integrator loop, tt, extracted op-amp", fontsize=10)
    figure.tight_layout()
    out = ROOT / "doc" / "loop_gain.png"
    figure.savefig(out)
    print(f"plot_loop: wrote {out.relative_to(ROOT)} from {len(files)} points")


if __name__ == "__main__":
    main()
