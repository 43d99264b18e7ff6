"""Trim sweep on the model over process, supply, temperature and the RC corners.

python3 -m athryx.sweep CELLS OUT.csv [--jobs N]

CELLS is a netlist of the leaf cells (make sweep gives it the extracted conveyor). At
each point of the grid the block benches run on the transistors, the model is fitted,
and the model filter's eight trim codes are swept in one run. The point picks the code
whose cutoff is nearest 2.0 MHz, as the transistors' search does.
"""

import argparse
import csv
import itertools
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import measure, model
from .benches import CODES, TARGET_HZ, search
from .deck import ROOT, SPICEINIT, Corner, SimulationError, bench_text, parent_cells, run

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40, 27, 105)
RC_CORNERS = ("typical", "low", "high")
CUTOFF_MIN_HZ = 1.88e6
CUTOFF_MAX_HZ = 2.12e6
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
SWEEP_BENCHES = ("ccii_zx", "ccii_ac", "buffer_ac")


def header_text(process, vdd, temp, rc):
    """The kit's continuous models at one grid point, without mismatch."""
    res, cap = ("nom", "nom") if rc == "typical" else (rc, rc)
    rescap = "res_typical__cap_typical" if rc == "typical" else f"res_{rc}__cap_{rc}"
    lines = [
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{res}.spice",
        f".include {KIT}/continuous/parameters_cap_{cap}.spice",
        *(f".include {KIT}/continuous/models_{part}.spice"
          for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/{rescap}.spice",
        f".include {KIT}/rescap/{rescap}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    for line in lines:
        if line.startswith(".include") and not Path(line.split()[1]).is_file():
            raise SimulationError(f"the kit has no {line.split()[1]}")
    return "\n".join(lines) + "\n"


def point_name(process, vdd, temp, rc):
    return f"{process}_{vdd:g}v_{temp}c_rc_{rc}"


def grid_corner(point, cells, folder):
    """A corner at one grid point, run in folder with the leaf cells of cells."""
    corner = Corner.__new__(Corner)
    corner.name, corner.vdd = point_name(*point), point[1]
    corner.folder = Path(folder).resolve()
    corner.folder.mkdir(parents=True, exist_ok=True)
    (corner.folder / ".spiceinit").write_text(SPICEINIT)
    corner.header = corner.folder / "header.spice"
    corner.header.write_text(header_text(*point))
    corner.netlist = Path(cells).resolve()
    return corner


def sweep_point(point, cells, folder):
    """Fit the model at one grid point and sweep its eight codes; returns the row for the csv."""
    process, vdd, temp, rc = point
    corner = grid_corner(point, cells, Path(folder) / point_name(*point))

    for bench in SWEEP_BENCHES:
        run(corner, bench, bench_text(bench, corner), model.block_outputs(bench))
    conveyors, buffer = model.fit_folder(corner.folder, noise=False)
    filtered = model.model_corner(corner)
    best, fc_by_code, _ = search(filtered, "sweep", netlist=model.model_netlist(filtered, conveyors, buffer),
                                 parents=model.model_parents(parent_cells()))
    row = {"process": process, "vdd": vdd, "temp": temp, "rc": rc, "best_code": best,
           "fc_best_mhz": fc_by_code[best] / 1e6,
           "error_pct": 100 * (fc_by_code[best] - TARGET_HZ) / TARGET_HZ}
    for code in CODES:
        fc = fc_by_code[code]
        row[f"fc_code{code}_mhz"] = "" if fc is None else fc / 1e6
    return row


def summary(rows):
    """Lines of text on the best codes' cutoffs over the grid."""
    worst = max(rows, key=lambda row: abs(row["error_pct"]))
    outside = [row for row in rows if not CUTOFF_MIN_HZ <= row["fc_best_mhz"] * 1e6 <= CUTOFF_MAX_HZ]
    picks = {code: sum(1 for row in rows if row["best_code"] == code) for code in CODES}
    lines = [
        f"points: {len(rows)}",
        f"worst best-code cutoff error: {worst['error_pct']:+.2f}% at "
        f"{point_name(worst['process'], worst['vdd'], worst['temp'], worst['rc'])}",
        f"points outside 1.88 to 2.12 MHz: {len(outside)}",
        "codes picked: " + ", ".join(f"{code}: {count}" for code, count in picks.items()),
    ]
    lines += [f"outside: {point_name(row['process'], row['vdd'], row['temp'], row['rc'])} "
              f"{row['fc_best_mhz']:.4f} MHz" for row in outside]
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m athryx.sweep")
    parser.add_argument("cells")
    parser.add_argument("out")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--folder", default=str(ROOT / "build" / "sweep"))
    options = parser.parse_args(arguments)
    if not Path(options.cells).is_file():
        print(f"no leaf-cell netlist {options.cells}", file=sys.stderr)
        return 2

    points = list(itertools.product(PROCESSES, SUPPLIES, TEMPERATURES, RC_CORNERS))
    with ProcessPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(sweep_point, point, options.cells, options.folder) for point in points]
        rows = []
        failures = []
        for point, future in zip(points, futures):
            try:
                rows.append(future.result())
            except (SimulationError, measure.MeasureError) as error:
                failures.append(f"{point_name(*point)}: {error}")

    with open(options.out, "w", newline="") as handle:
        handle.write("# generated by python3 -m athryx.sweep (make sweep), do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]) if rows else ["process"])
        writer.writeheader()
        writer.writerows(rows)
    for line in summary(rows) if rows else []:
        print(line)
    for line in failures:
        print(f"failed: {line}")
    return 1 if failures or not rows else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
