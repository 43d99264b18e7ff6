"""Figures from the data that a block bench's deck wrote: python3 -m athryx.post BENCH.

Runs in $SIGNOFF_DIR when signoff calls it, else in the current folder.
"""

import os
import sys
from pathlib import Path

from . import measure
from .benches import figure, tian_file_pair
from .spicedata import read_wrdata

CONVEYORS = ("ccii1", "ccii2", "ccii3")
ZX_CONDITIONS = ("zero", "plus", "minus")


def x_impedance_file(path):
    """Frequency and complex Zx of one zx file: v(X) with R in place, then the lone R."""
    data = read_wrdata(path)
    names = [name for name in data if name not in ("scale", "frequency")]
    if len(names) != 2:
        raise measure.MeasureError(f"{path}: expected v(X) and the lone R's node, found {names}")
    return data["frequency"], measure.x_impedance(data[names[0]], data[names[1]])


def x_impedances(path, frequencies):
    """|Zx| at each frequency from one zx file."""
    freq, zx = x_impedance_file(path)
    return [abs(measure.at_frequency(freq, zx, f)) for f in frequencies]


def ccii_zx(folder):
    """|Zx| of every conveyor under each standing X current, and the worst of them."""
    worst = {"2mhz": 0.0, "200k": 0.0}
    for conveyor in CONVEYORS:
        own = 0.0
        for condition in ZX_CONDITIONS:
            at_200k, at_2m = x_impedances(folder / f"zx_{conveyor}_{condition}.txt", (200e3, 2e6))
            figure(f"zx_2mhz_{conveyor}_{condition}_ohm", at_2m)
            own = max(own, at_2m)
            worst["2mhz"] = max(worst["2mhz"], at_2m)
            worst["200k"] = max(worst["200k"], at_200k)
        figure(f"zx_2mhz_{conveyor}_ohm", own)
    figure("zx_2mhz_ohm", worst["2mhz"])
    figure("zx_200k_ohm", worst["200k"])


def buffer_ac(folder):
    freq, gain = tian_file_pair(folder / "buffer_v.txt", folder / "buffer_i.txt")
    ugf, margin = measure.phase_margin(freq, gain)
    figure("pm_buffer_deg", margin)
    figure("ugf_buffer_mhz", ugf / 1e6)


POSTS = {"ccii_zx": ccii_zx, "buffer_ac": buffer_ac}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in POSTS:
        print(f"usage: python3 -m athryx.post {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    POSTS[arguments[0]](folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
