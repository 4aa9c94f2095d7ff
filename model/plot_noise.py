#!/usr/bin/env python3
# =============================================================================
# plot_noise.py   Output phase noise by source at 1000 MHz
# =============================================================================

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
import noise  # noqa: E402

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

ROOT        = Path(__file__).resolve().parents[1]
OUTPUT      = ROOT / "build/phase_noise_nominal.png"
TARGET      = 1000e6
RATIO       = 20
CODE        = 16
OFFSETS     = np.logspace(3, math.log10(25e6), 400)
FLOOR_DB    = -200


def plot(path, params, title, band=None, code=CODE, ratio=RATIO):
    if band is None:
        band = loop.nominal_band(params, TARGET)
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(10, 4.2))
    for axis, fractional in zip(axes, (False, True)):
        parts = noise.spectra(params, band, code, ratio, OFFSETS, fractional)
        jitter = noise.jitter(params, band, code, ratio, fractional) * 1e12
        total = sum(parts.values())
        for source in noise.SOURCES:
            if np.any(parts[source] > 0):
                axis.semilogx(OFFSETS, 10 * np.log10(np.maximum(parts[source], 10 ** (FLOOR_DB / 10))),
                              label=noise.LABELS[source])
        axis.semilogx(OFFSETS, 10 * np.log10(total), "k", linewidth=2, label="total")
        axis.axvspan(OFFSETS[0], 10e3, color="0.9")
        mode = "fractional, window on" if fractional else "integer, window off"
        axis.set_title(f"{mode}: {jitter:.1f} ps rms, 10 kHz to 25 MHz", fontsize=9)
        axis.set_xlabel("offset (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.set_ylim(-180, -60)
    axes[0].set_ylabel("phase noise (dBc/Hz)")
    axes[1].legend(fontsize=7, loc="lower left")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="GRIFO phase noise by source at 1000 MHz")
    parser.add_argument("output", nargs="?", default=str(OUTPUT))
    arguments = parser.parse_args(argv)
    params = loop.nominal()
    title = (f"GRIFO output phase noise at 1000 MHz from the model, with the plan's nominal loop at typical "
             f"(not fitted)\nband {loop.nominal_band(params, TARGET)}, code {CODE}, N = {RATIO}, "
             f"ring -92 dBc/Hz at 1 MHz, beta {params['beta']} /rad, modulator dithered")
    plot(arguments.output, params, title)
    print(f"note: wrote {arguments.output}")


if __name__ == "__main__":
    main()
