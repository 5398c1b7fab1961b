# --------------------------------------------------------------------------------------------------
# model/plots.py: the model's plots for the datasheet
# --------------------------------------------------------------------------------------------------

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402  (after the backend is chosen)
import numpy as np  # noqa: E402


def plot_phase_noise(freqs, sources, path, title="phase noise at the output, by source (model)"):
    """L(f) in dBc/Hz of each source against offset (log), 'total' drawn bold; a PNG at path."""
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    f = np.asarray(freqs, float)
    for name, l_dbc in sources.items():
        bold = name == "total"
        ax.semilogx(f, l_dbc, label=name, lw=2.2 if bold else 1.0, color="k" if bold else None)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title, fontsize=10)
    finite = np.concatenate([np.asarray(v, float)[np.isfinite(v)] for v in sources.values()])
    if finite.size:
        ax.set_ylim(max(finite.min(), finite.max() - 90) - 5, finite.max() + 5)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_step(times, transistor, model, path, title="phase error at the PFD after a phase step"):
    """Phase error (s) at REF edges against time (s): the transistor loop and the model; a PNG at path."""
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    t = np.asarray(times, float) * 1e9
    ax.plot(t, np.asarray(transistor, float) * 1e12, "o-", ms=3, label="transistor loop")
    ax.plot(t, np.asarray(model, float) * 1e12, "s--", ms=3, label="model")
    ax.axhline(30, color="grey", lw=0.5)
    ax.axhline(-30, color="grey", lw=0.5)
    ax.set_xlabel("time after the step (ns)")
    ax.set_ylabel("DIV - REF at the PFD (ps)")
    ax.set_title(title, fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
