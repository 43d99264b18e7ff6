"""Output noise density from 10 Hz to 100 MHz on the model, beside the transistors', at tt.

python3 -m athryx.spectrum CELLS OUT.png

CELLS is a netlist of the leaf cells (make spectrum gives it the extracted conveyor).
The model's noise sources are fitted from ccii_noise and buffer_ac at the same corner.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import model  # noqa: E402
from .benches import figure, search  # noqa: E402
from .deck import CONTROL_SETTINGS, ROOT, bench_text, run  # noqa: E402
from .spicedata import read_wrdata, vector  # noqa: E402
from .sweep import grid_corner  # noqa: E402

SWEEP = "dec 20 10 100meg"
BANDS = {"1k_10meg": (1e3, 10e6), "10_100meg": (10, 100e6)}


def control(name):
    return "\n".join([CONTROL_SETTINGS, f"noise v(out) vinput {SWEEP}", "setplot previous",
                      f"wrdata {name}.txt onoise_spectrum"])


def integrated(freq, density, low, high):
    band = (freq >= low) & (freq <= high)
    return float(np.sqrt(np.trapezoid(density[band] ** 2, freq[band])))


def main(arguments):
    if len(arguments) != 2 or not Path(arguments[0]).is_file():
        print("usage: python3 -m athryx.spectrum CELLS OUT.png", file=sys.stderr)
        return 2
    cells, out = Path(arguments[0]).resolve(), Path(arguments[1])
    corner = grid_corner(("tt", 1.8, 27, "typical"), cells, ROOT / "build" / "spectrum")

    conveyors, buffer = model.fitted(corner)
    best, _, _ = search(corner, "spectrum")
    (transistor_path,) = run(corner, "transistors",
                             bench_text("filter_noise", corner, code=best, control=control("transistors")))
    filtered = model.model_corner(corner)
    (model_path,) = run(filtered, "model", model.model_text(
        "filter_noise", filtered, best, conveyors, buffer, control=control("model")))

    curves = {}
    for label, path in (("transistors", transistor_path), ("model", model_path)):
        data = read_wrdata(path)
        curves[label] = (vector(data, "frequency", path), vector(data, "onoise_spectrum", path))
    figure("best_code", best)
    for label, (freq, density) in curves.items():
        for band, (low, high) in BANDS.items():
            figure(f"vn_{label}_{band}_uvrms", 1e6 * integrated(freq, density, low, high))
        for at in (100.0, 10e3, 1e6):
            figure(f"density_{label}_{at:g}hz_nv", 1e9 * float(np.interp(at, freq, density)))

    plt.figure(figsize=(6.4, 4.0), dpi=100)
    for label, (freq, density) in curves.items():
        plt.loglog(freq, density * 1e9, label=label)
    plt.xlabel("frequency (Hz)")
    plt.ylabel("output noise (nV/sqrt(Hz))")
    plt.title(f"output noise density at tt, trim code {best}")
    plt.grid(True, which="both", alpha=0.3)
    plt.legend()
    plt.tight_layout()
    plt.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
