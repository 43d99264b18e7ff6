"""Curves and the electrical-characteristics table of the datasheet.

python3 -m athryx.datasheet record RUN_LABEL
python3 -m athryx.datasheet plots
python3 -m athryx.datasheet table RUN_LABEL [SPEC_FOLDER ...]

record runs the datasheet's benches with signoff sim, at most four at once, writes
doc/datasheet_figures.csv and then the plots. plots draws the PNGs in doc/ from the last
record in build/datasheet. table writes doc/datasheet_table.rst from the rows of
signoff/athryx.toml with the values of a signoff run (by default build/signoff/athryx/spec,
each SPEC_FOLDER holding a values.csv and the run folders) and from the record's figures.
"""

import csv
import datetime
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, results
from .benches import CODES, responses
from .distortion import OUT_VPP, label as amplitude_label
from .spicedata import read_wrdata, vector

CONFIG = "signoff/athryx.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RECORD = Path("build/datasheet")
DOC = Path("doc")
FIGURES = DOC / "datasheet_figures.csv"
TABLE = DOC / "datasheet_table.rst"
WORKERS = 4
SAMPLES = 30
FIGURE_COLUMNS = ["bench", "figure", "where", "value", "source", "run"]
# benches whose figures come from the fitted model, or compare it with the transistors
MODEL_BENCHES = ("model",)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
# signoff sim's verdict on a row that its bench measured
ROW_VERDICT = re.compile(r"^row \w+, (met|missed) on ")

# one signoff sim each, longest first; each runs its corners or samples one after another
JOBS = (
    ("thd_amplitude", "tt", 0),
    ("filter_noise", ",".join(CORNERS), 0),
    ("filter_psrr", ",".join(CORNERS), 0),
    ("filter_ac", ",".join(CORNERS), 0),
    ("filter_offset", "tt", SAMPLES),
    ("ccii_zx", "tt", 0),
)

# figures of the record that no row of the configuration judges: figure, parameter, conditions, unit
RECORD_ROWS = [
    ("filter_psrr.psrr_1k_db", "supply rejection at 1 kHz", "VDD to OUT, IN quiet, best trim code", "dB"),
    ("filter_psrr.psrr_100k_db", "supply rejection at 100 kHz", "VDD to OUT, IN quiet, best trim code", "dB"),
    ("filter_psrr.psrr_1m_db", "supply rejection at 1 MHz", "VDD to OUT, IN quiet, best trim code", "dB"),
    ("filter_psrr.psrr_10m_db", "supply rejection at 10 MHz", "VDD to OUT, IN quiet, best trim code", "dB"),
    ("filter_psrr.psrr_100m_db", "supply rejection at 100 MHz", "VDD to OUT, IN quiet, best trim code", "dB"),
    ("filter_psrr.psrr_worst_db", "supply rejection, worst", "largest gain VDD to OUT, 1 kHz to 100 MHz", "dB"),
    ("filter_psrr.psrr_worst_mhz", "frequency of the worst supply rejection", "1 kHz to 100 MHz", "MHz"),
] + [
    (f"filter_psrr.vcm_{label}_db", f"VCM to OUT at {text}", "VCM pin to OUT, VDD and IN quiet, best trim code", "dB")
    for label, text in (("1k", "1 kHz"), ("100k", "100 kHz"), ("1m", "1 MHz"), ("10m", "10 MHz"), ("100m", "100 MHz"))
] + [
    ("filter_psrr.vcm_worst_db", "VCM to OUT, largest", "largest gain VCM pin to OUT, 1 kHz to 100 MHz", "dB"),
    ("filter_psrr.vcm_worst_mhz", "frequency of the largest VCM to OUT", "1 kHz to 100 MHz", "MHz"),
    ("filter_offset.offset_mv", "output offset", "V(OUT) - V(IN), IN at VCM through 1 kohm, 30 mismatch samples at tt",
     "mV"),
    ("thd_amplitude.vcm_400mvpp_ma", "VCM return current",
     "peak at 200 kHz with 0.4 Vpp at OUT, best trim code, tt, from the ac point", "mA"),
    ("thd_amplitude.class_a_vpp", "class-A output swing",
     "least swing at OUT at which a stage's peak signal current at 200 kHz equals its standing current, tt",
     "Vpp"),
] + [
    (f"thd_amplitude.thd_{amplitude_label(vpp)}_db", f"THD at {vpp:g} Vpp", "200 kHz at OUT, best trim code, tt",
     "dB")
    for vpp in OUT_VPP
]

# record figures taken at a row's own conditions, which take that row's limit
ROW_LIMITS = {"thd_amplitude.thd_400mvpp_db": "thd"}

CAPTIONS = {
    "response_codes": "Athryx response at every trim code, tt",
    "response_corners": "Athryx response at the best trim code over the corners",
    "noise_density": "Athryx output noise density, transistors at tt",
    "thd_amplitude": "Athryx THD at 200 kHz against output swing, tt",
    "zx": "Conveyor X-port impedance with no dc current at X, tt",
    "psrr": "Athryx supply rejection, VDD to OUT",
    "offset": "Athryx output offset over 30 mismatch samples, tt",
}


class DatasheetError(Exception):
    pass


# record

def job_folder(bench):
    return RECORD / bench


def run_folders(bench):
    """Every run folder of a bench's record, by its place (tt, tt_sample_3)."""
    spec = job_folder(bench) / "spec" / bench
    if not spec.is_dir():
        raise DatasheetError(f"{spec} is missing: run python3 -m athryx.datasheet record first")
    return {folder.name: folder for folder in sorted(spec.iterdir()) if folder.is_dir()}


def sim_failed(status, output):
    """Whether a signoff sim run failed the record. signoff sim exits 1 when a row of the
    bench is missed as well as when a run breaks. A missed row is the sign-off's verdict and
    leaves every figure in place, so exit 1 passes only where the output gives a verdict on
    at least one row and every row line reads met or missed; a row not measured, a line of
    another form or any other non-zero exit fails."""
    if status == 0:
        return False
    rows = [line for line in output.splitlines() if line.startswith("row ")]
    return status != 1 or not rows or not all(ROW_VERDICT.match(line) for line in rows)


def simulate(job):
    bench, corners, samples = job
    command = ["signoff", "sim", CONFIG, bench, "--corner", corners, "--samples", str(samples),
               "-j", "1", "--out", str(job_folder(bench))]
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    log = RECORD / f"{bench}.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return bench, sim_failed(result.returncode, result.stdout + result.stderr), time.monotonic() - start, log


def printed_figures(log):
    """The "name = value" lines of a run's log; an unreadable value fails."""
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError as error:
            raise DatasheetError(f"{log}: unparsed figure line: {line}") from error
    return figures


def run_figures(folder):
    """Figures of one run: a command's log, or a deck's log and its post script's."""
    logs = [folder / name for name in ("command.log", "run.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder} holds no command.log or run.log")
    figures = {}
    for log in logs:
        figures.update(printed_figures(log))
    return figures


def collect(label):
    rows = []
    for bench, corners, samples in JOBS:
        folders = run_folders(bench)
        expected = ([f"tt_sample_{n}" for n in range(1, samples + 1)] if samples
                    else corners.split(","))
        missing = [where for where in expected if where not in folders]
        if missing:
            raise DatasheetError(f"{bench} left no run folder for {', '.join(missing)}")
        for where in expected:
            figures = run_figures(folders[where])
            if not figures:
                raise DatasheetError(f"{bench} at {where} printed no figures")
            source = results.run_source(folders[where])
            rows += [(bench, name, where, value, source, label) for name, value in figures.items()]
    return rows


def write_figures(rows, header):
    with FIGURES.open("w", newline="") as handle:
        handle.write(header + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(FIGURE_COLUMNS)
        for bench, name, where, value, source, label in rows:
            writer.writerow([bench, name, where, f"{value:.6g}", source, label])


def read_figures(path=FIGURES):
    """The record's figures as {bench.figure: [(where, value, source, run)]}."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path} is missing: run python3 -m athryx.datasheet record first")
    with open(path, newline="") as handle:
        lines = list(csv.reader(line for line in handle if not line.startswith("#")))
    if not lines or lines[0] != FIGURE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(FIGURE_COLUMNS)}")
    figures = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(FIGURE_COLUMNS) or not all(line):
            raise DatasheetError(f"{path}: line {number} does not hold {len(FIGURE_COLUMNS)} fields: {line}")
        bench, name, where, value, source, run = line
        try:
            figures.setdefault(f"{bench}.{name}", []).append((where, float(value), source, run))
        except ValueError as error:
            raise DatasheetError(f"{path}: unreadable value on line {number}: {line}") from error
    return figures


def record(label):
    RECORD.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True, check=True).stdout.strip()
    started = datetime.datetime.now(datetime.timezone.utc)
    start = time.monotonic()
    failed = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for bench, broken, seconds, log in pool.map(simulate, JOBS):
            print(f"{bench}: {'FAILED' if broken else 'done'} in {seconds / 60:.1f} min ({log})")
            if broken:
                failed.append(bench)
    if failed:
        raise DatasheetError(f"signoff sim failed for {', '.join(failed)}")
    minutes = (time.monotonic() - start) / 60
    rows = collect(label)
    when = started.strftime("%Y-%m-%d %H:%M UTC")
    state = f"{commit} with local changes" if dirty else commit
    header = (f"# generated by python3 -m athryx.datasheet record {label} ({when}, commit {state}, "
              f"{minutes:.1f} min), do not edit")
    write_figures(rows, header)
    print(f"wrote {FIGURES}: run {label}, {when}, commit {state}, {minutes:.1f} min")
    for name in [key for key, _, _, _ in RECORD_ROWS]:
        bench, figure = name.split(".")
        values = [f"{where} {value:.4g}" for b, f, where, value, _, _ in rows if (b, f) == (bench, figure)]
        print(f"{name}: {', '.join(values[:6])}{' ...' if len(values) > 6 else ''}")
    plots()


# plots

def new_axes():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.grid(True, which="both", linewidth=0.3)
    return plt, figure, axes


def save(plt, figure, axes, name):
    axes.set_title(CAPTIONS[name], fontsize=10)
    figure.tight_layout()
    path = DOC / f"{name}.png"
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def plot_response_codes():
    from .plot import draw_codes
    plt, figure, axes = new_axes()
    draw_codes(axes, run_folders("filter_ac")["tt"])
    save(plt, figure, axes, "response_codes")


def best_codes(bench, figures):
    return {where: int(value) for where, value, _, _ in figures[f"{bench}.best_code"]}


def plot_response_corners(figures):
    folders = run_folders("filter_ac")
    codes = best_codes("filter_ac", figures)
    plt, figure, axes = new_axes()
    for corner in CORNERS:
        freq, response = responses({0: folders[corner] / "filter_ac.txt"})[0]
        axes.semilogx(freq, 20 * np.log10(np.abs(response)), linewidth=1,
                      label=f"{corner}, code {codes[corner]}")
    axes.axhline(-3.0103, color="gray", linewidth=0.5)
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain IN to OUT (dB)")
    axes.legend(fontsize=7)
    save(plt, figure, axes, "response_corners")


def plot_noise(figures):
    path = run_folders("filter_noise")["tt"] / "filter_noise_spectrum.txt"
    data = read_wrdata(path)
    freq = vector(data, "frequency", path)
    density = vector(data, "onoise_spectrum", path)
    total = dict((where, value) for where, value, _, _ in figures["filter_noise.vn_uvrms"])["tt"]
    plt, figure, axes = new_axes()
    axes.loglog(freq, density * 1e9, linewidth=1, label=f"{total:.1f} uVrms, 1 kHz to 10 MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.legend(fontsize=8)
    save(plt, figure, axes, "noise_density")


def plot_thd(figures):
    def at_tt(name):
        return dict((where, value) for where, value, _, _ in figures[f"thd_amplitude.{name}"])["tt"]

    swing = [at_tt(f"out_{amplitude_label(vpp)}_vpp") for vpp in OUT_VPP]
    thd = [at_tt(f"thd_{amplitude_label(vpp)}_db") for vpp in OUT_VPP]
    limit = at_tt("class_a_vpp")
    plt, figure, axes = new_axes()
    axes.plot(swing, thd, marker="o", linewidth=1, label="THD, harmonics 2 to 5")
    for order, style in ((2, "--"), (3, ":")):
        hd = [at_tt(f"hd{order}_{amplitude_label(vpp)}_db") for vpp in OUT_VPP]
        axes.plot(swing, hd, style, linewidth=1, label=f"HD{order}")
    axes.axvline(limit, color="red", linewidth=0.8, label=f"class-A limit {limit:.2f} Vpp")
    axes.set_xlabel("output swing (Vpp)")
    axes.set_ylabel("distortion (dB)")
    axes.legend(fontsize=8)
    save(plt, figure, axes, "thd_amplitude")


def plot_zx():
    folder = run_folders("ccii_zx")["tt"]
    plt, figure, axes = new_axes()
    for conveyor, style in (("ccii1", "-"), ("ccii2", "-"), ("ccii3", "--")):
        path = folder / f"zx_{conveyor}_zero.txt"
        data = read_wrdata(path)
        names = [name for name in data if name not in ("scale", "frequency")]
        if len(names) != 2:
            raise DatasheetError(f"{path}: expected v(X) and the lone R's node, found {names}")
        zx = measure.x_impedance(data[names[0]], data[names[1]])
        axes.loglog(data["frequency"], np.abs(zx), style, linewidth=1, label=conveyor)
    axes.axvline(2e6, color="gray", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Zx| (ohm)")
    axes.legend(fontsize=8)
    save(plt, figure, axes, "zx")


def plot_psrr():
    folders = run_folders("filter_psrr")
    plt, figure, axes = new_axes()
    for corner in CORNERS:
        path = folders[corner] / "filter_psrr.txt"
        data = read_wrdata(path)
        gain = vector(data, "v(out)", path) / vector(data, "v(vdd)", path)
        axes.semilogx(vector(data, "frequency", path), 20 * np.log10(np.abs(gain)), linewidth=1, label=corner)
    axes.set_xlim(1e3, 1e8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain VDD to OUT (dB)")
    axes.legend(fontsize=8)
    save(plt, figure, axes, "psrr")


def plot_offset(figures):
    values = [value for _, value, _, _ in figures["filter_offset.offset_mv"]]
    if len(values) != SAMPLES:
        raise DatasheetError(f"filter_offset holds {len(values)} samples, not {SAMPLES}")
    plt, figure, axes = new_axes()
    axes.hist(values, bins=12, edgecolor="black", linewidth=0.5)
    axes.grid(False)
    axes.set_xlabel("V(OUT) - V(IN) (mV)")
    axes.set_ylabel("samples")
    axes.text(0.02, 0.95, f"mean {np.mean(values):.2f} mV, sigma {np.std(values, ddof=1):.2f} mV",
              transform=axes.transAxes, fontsize=8, va="top")
    save(plt, figure, axes, "offset")


def plots():
    figures = read_figures()
    plot_response_codes()
    plot_response_corners(figures)
    plot_noise(figures)
    plot_thd(figures)
    plot_zx()
    plot_psrr()
    plot_offset(figures)


# table

def spread(entries):
    """Least, typical and greatest value of (where, value, ...) entries.

    The typical value is the one at tt, or the mean of the tt samples where a row has only
    those.
    """
    if not entries:
        raise DatasheetError("no values")
    values = [entry[1] for entry in entries]
    at_tt = [entry[1] for entry in entries if entry[0] == "tt"]
    samples = [entry[1] for entry in entries if entry[0].replace("_", " ").startswith("tt sample")]
    typical = at_tt[0] if at_tt else (float(np.mean(samples)) if samples else None)
    return min(values), typical, max(values)


def number(value):
    return "" if value is None else f"{value:.4g}"


TT_ONLY = "tt only"


def cells(entries):
    """Min, typ and max cells of (where, value, ...) entries. A figure measured at tt alone
    has no range over the corners, so its min and max cells say so instead of repeating it."""
    low, typical, high = spread(entries)
    if all(entry[0] == "tt" for entry in entries):
        return TT_ONLY, number(typical), TT_ONLY
    return number(low), number(typical), number(high)


def limit_of(row):
    return results.limit_text(row) if row is not None else "none"


def signoff_lines(label, folders, config=CONFIG):
    rows, _ = results.rows_of(config)
    values, places = {}, {}
    for folder in folders:
        for name, entries in results.read_values(Path(folder) / "values.csv").items():
            values.setdefault(name, []).extend(entries)
            places.setdefault(name, []).extend([Path(folder)] * len(entries))
    lines = []
    for row in rows:
        if row.get("stretch"):
            continue
        entries = values.get(row["name"])
        if not entries:
            lines.append([row["name"], row.get("about", ""), "", "", "", row.get("unit", ""), limit_of(row),
                          "not run", label])
            continue
        sources = set()
        for (where, _, netlist), folder in zip(entries, places[row["name"]]):
            if netlist == "schematic":
                bench = row["figure"].split(".")[0]
                netlist = results.run_source(folder / bench / results.folder_of(where))
            sources.add(netlist)
        source = "; ".join(sorted(sources))
        if row["figure"].split(".")[0] in MODEL_BENCHES:
            source = f"model against transistors ({source})"
        lines.append([row["name"], row.get("about", ""), *cells(entries), row.get("unit", ""), limit_of(row),
                      source, label])
    return lines


def record_lines(figures, config=CONFIG):
    rows = [row for row in results.rows_of(config)[0] if not row.get("samples") and not row.get("stretch")]
    judged = {row["figure"]: row for row in rows}
    named = {row["name"]: row for row in rows}
    lines = []
    for name, parameter, conditions, unit in RECORD_ROWS:
        entries = figures.get(name)
        if not entries:
            raise DatasheetError(f"the record holds no {name}")
        sources = "; ".join(sorted({entry[2] for entry in entries}))
        runs = ", ".join(sorted({entry[3] for entry in entries}))
        lines.append([parameter, conditions, *cells(entries), unit,
                      limit_of(judged.get(name) or named.get(ROW_LIMITS.get(name))), sources, runs])
    return lines


def rst_text(cell):
    """A cell's text with the characters that reStructuredText reads as markup escaped."""
    text = re.sub(r"([\\|*`])", r"\\\1", str(cell).replace("\n", " "))
    return text or "--"


def rst_table(command, lines):
    head = ["parameter", "conditions", "min", "typ (tt)", "max", "unit", "limit", "source", "run"]
    text = [f".. generated by {command}, do not edit", "", ".. list-table:: Electrical characteristics",
            "   :header-rows: 1", ""]
    for line in [head] + lines:
        cells = [rst_text(cell) for cell in line]
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(text) + "\n"


def table(label, folders, figures_path=FIGURES, output=TABLE, config=CONFIG):
    command = " ".join(["python3 -m athryx.datasheet table", label] + [str(folder) for folder in folders])
    lines = signoff_lines(label, folders, config) + record_lines(read_figures(figures_path), config)
    Path(output).write_text(rst_table(command, lines))
    return output


def main(arguments):
    usage = __doc__.split("\n\n")[1]
    if not arguments or arguments[0] not in ("record", "plots", "table"):
        print(usage, file=sys.stderr)
        return 2
    action, rest = arguments[0], arguments[1:]
    try:
        if action == "record" and len(rest) == 1:
            record(rest[0])
        elif action == "plots" and not rest:
            plots()
        elif action == "table" and rest:
            folders = rest[1:] or ["build/signoff/athryx/spec"]
            print(f"wrote {table(rest[0], folders)}")
        else:
            print(usage, file=sys.stderr)
            return 2
    except (DatasheetError, results.ResultsError, measure.MeasureError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
