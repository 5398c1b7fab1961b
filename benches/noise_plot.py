#!/usr/bin/env python3
# --------------------------------------------------------------------------------------------------
# benches/noise_plot.py: a plot of the ring's phase noise by source
# --------------------------------------------------------------------------------------------------
"""Plot the ring's open-loop phase noise by source from a model-bench run's measured.json.

    python3 benches/noise_plot.py RUN_FOLDER/measured.json build/noise_tt.png
"""

import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def plot(measured, path):
    nz = measured["noise"]
    freqs = np.array(nz["freqs"])
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = np.zeros_like(freqs)
    for name, s_phi in nz["vco_sources"].items():
        s_phi = np.array(s_phi)
        total += s_phi
        ax.semilogx(freqs, 10 * np.log10(s_phi / 2), label=name)
    ax.semilogx(freqs, 10 * np.log10(total / 2), "k", lw=2, label="sum")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f), dBc/Hz at the ring's fundamental")
    ax.set_title(f"ring open loop by source, model bench, {measured['corner']} (transistors, .noise and ISF)",
                 fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    with open(sys.argv[1]) as handle:
        plot(json.load(handle), sys.argv[2])
