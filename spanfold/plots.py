# =============================================================================
# plots.py        Ramp and linearity plots as PNG files
# =============================================================================

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import numpy as np  # noqa: E402

from spanfold.codes import ideal_codes  # noqa: E402


def plot_ramp(vd, codes, path, title="Ramp transfer"):
    """Write output code against input Vd, with the ideal staircase."""
    vd = np.asarray(vd, dtype=float)
    figure, axes = plt.subplots(figsize=(7, 4.5))
    axes.step(vd * 1e3, ideal_codes(vd), where="post", color="0.7",
              label="ideal")
    axes.plot(vd * 1e3, codes, ".", markersize=2, label="measured")
    axes.set_xlabel("Vd (mV)")
    axes.set_ylabel("code")
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path


def plot_linearity(linearity, path, title="Linearity"):
    """Write DNL against code and INL against threshold from a Linearity."""
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5))
    top.bar(linearity.dnl_codes, linearity.dnl, width=0.8)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"{title}   peak DNL {linearity.dnl_peak:.3f}  "
                  f"INL {linearity.inl_peak:.3f} LSB")
    bottom.plot(linearity.inl_thresholds, linearity.inl, ".-")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code / threshold")
    for axes in (top, bottom):
        axes.axhline(0.0, color="0.5", linewidth=0.8)
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path
