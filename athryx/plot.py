"""Magnitude response of every trim code from a filter_ac run folder.

python3 -m athryx.plot RUN_FOLDER OUTPUT.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .benches import CODES, responses


def draw_codes(axes, folder):
    """Gain of every trim code from the search files of a filter_ac run folder."""
    response_by_code = responses({code: folder / f"ac_code{code}.txt" for code in CODES})
    for code, (freq, response) in response_by_code.items():
        axes.semilogx(freq, 20 * np.log10(np.abs(response)), linewidth=1, label=f"code {code}")
    axes.axhline(-3.0103, color="gray", linewidth=0.5)
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain IN to OUT (dB)")
    axes.legend(fontsize=7, ncol=2)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m athryx.plot RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = Path(arguments[0]), Path(arguments[1])
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.grid(True, which="both", linewidth=0.3)
    draw_codes(axes, folder)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
