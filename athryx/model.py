"""The model filter: the conveyors and the buffer as fitted Verilog-A models, the kit's
resistors and banks kept.
"""

import re
import sys

import numpy as np

from . import fit
from . import measure
from .benches import figure, responses, search, tian_file_pair
from .deck import ROOT, Corner, SimulationError, bench_text, parent_cells, run
from .spicedata import read_wrdata

NO_POLE_HZ = 1e11

# conveyor of each instance that holds one, as (parent, instance in the top cell)
CONVEYOR_PLACES = {
    "ccii1": ("integrator", "xintegrator1"),
    "ccii2": ("integrator", "xintegrator2"),
    "ccii3": ("invamp", "xinvamp"),
}


def _value(value):
    return f"{NO_POLE_HZ if np.isinf(value) else value:.9g}"


def model_cells(ccii_parameters, buffer_parameters):
    """Model cards and the wrapper subcircuits that take the conveyors' and buffer's pins.

    IBA, IBB and IB are left open, because the models need no bias and the model
    filter has no bias cell.
    """
    lines = []
    for conveyor, parameters in ccii_parameters.items():
        card = " ".join(f"{name}={_value(value)}" for name, value in parameters.items())
        lines += [
            f".model ccii_{conveyor}_card ccii_model {card}",
            f".subckt ccii_{conveyor} VDD VSS Y X XS Z IBA IBB",
            f"nconveyor VDD VSS Y X Z ccii_{conveyor}_card",
            ".ends",
        ]
    card = " ".join(f"{name}={_value(value)}" for name, value in buffer_parameters.items())
    lines += [
        f".model buffer_card buffer_model {card}",
        ".subckt buffer_fitted VDD VSS INP OUT FB IB",
        "nbuffer VDD VSS INP FB OUT buffer_card",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def _subckt(text, name):
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*\n?", text, re.S | re.M | re.I)
    if not match:
        raise SimulationError(f"no subckt {name} in the parent cells")
    return match


def _renamed(body, old, new, cell, model):
    """A parent subckt under a new name, its conveyor instance on the model's wrapper."""
    body = re.sub(rf"^\.subckt {old}\b", f".subckt {new}", body, flags=re.M | re.I)
    count = 0
    lines = []
    for line in body.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x") and cell in tokens[1:]:
            index = tokens.index(cell)
            tokens[index] = model
            line = " ".join(tokens)
            count += 1
        lines.append(line)
    if count != 1:
        raise SimulationError(f"{old} has {count} instances of {cell}, not one")
    return "\n".join(lines) + "\n"


def model_parents(parents):
    """The parents with each conveyor, the buffer and the bias replaced for the model filter.

    integrator is written once for each of its two conveyors, so that each
    instance carries its own fitted conveyor.
    """
    copies = []
    top = _subckt(parents, "athryx_lpf").group(0)
    for conveyor, (parent, instance) in CONVEYOR_PLACES.items():
        body = _subckt(parents, parent).group(0)
        copies.append(_renamed(body, parent, f"{parent}_{conveyor}", "ccii", f"ccii_{conveyor}"))
        top = _retarget(top, instance, parent, f"{parent}_{conveyor}")
    top = _retarget(top, "xbuffer", "buffer", "buffer_fitted")
    lines = [line for line in top.splitlines() if not line.lower().startswith("xbias ")]
    if len(lines) != len(top.splitlines()) - 1:
        raise SimulationError("athryx_lpf has no single bias instance")
    return "".join(copies) + "\n".join(lines) + "\n"


def _retarget(top, instance, cell, new_cell):
    """One instance line of the top cell pointed at another cell."""
    lines = top.splitlines()
    hits = [i for i, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(hits) != 1 or cell not in lines[hits[0]].split():
        raise SimulationError(f"athryx_lpf has no instance {instance} of {cell}")
    tokens = lines[hits[0]].split()
    tokens[tokens.index(cell)] = new_cell
    lines[hits[0]] = " ".join(tokens)
    return "\n".join(lines) + "\n"


# block benches

BLOCK_DECKS = ("ccii_zx", "ccii_ac", "ccii_noise", "buffer_ac")
MODELS = ROOT / "build" / "models"
RESPONSE_LOW_HZ = 100e3
RESPONSE_HIGH_HZ = 10e6


def block_outputs(bench):
    conveyors = [conveyor[-1] for conveyor in CONVEYOR_PLACES]
    return {
        "ccii_zx": [f"zx_ccii{k}_{condition}.txt" for k in conveyors for condition in ("zero", "plus", "minus")],
        "ccii_ac": [f"ports_ccii{k}_{port}.txt" for k in conveyors for port in "xyz"],
        "ccii_noise": [f"noise_ccii{k}_{port}.txt" for k in conveyors for port in "xz"],
        "buffer_ac": ["buffer_v.txt", "buffer_i.txt", "buffer_zout.txt", "buffer_noise.txt"],
    }[bench]


# fits

PARAMETER_FIGURES = {
    "alpha0": ("alpha0", 1),
    "alpha_pole_hz": ("alpha_pole_mhz", 1e-6),
    "rx": ("rx_ohm", 1),
    "lx": ("lx_uh", 1e6),
    "ai0": ("ai0", 1),
    "ai_pole_hz": ("ai_pole_mhz", 1e-6),
    "gzy": ("gzy_us", 1e6),
    "czy": ("czy_pf", 1e12),
    "czy_pole_hz": ("czy_pole_mhz", 1e-6),
    "gzo": ("gzo_us", 1e6),
    "czo": ("czo_pf", 1e12),
    "cy": ("cy_ff", 1e15),
    "vn_white": ("vn_white_nv", 1e9),
    "vn_corner_hz": ("vn_corner_khz", 1e-3),
    "in_white": ("in_white_pa", 1e12),
    "in_corner_hz": ("in_corner_khz", 1e-3),
    "gain0": ("gain0", 1),
    "ugf_hz": ("ugf_mhz", 1e-6),
    "p2_hz": ("p2_mhz", 1e-6),
    "rout": ("rout_kohm", 1e-3),
}


def fitted(corner):
    """Run the block benches at the corner and fit every conveyor and the buffer."""
    for bench in BLOCK_DECKS:
        run(corner, bench, bench_text(bench, corner), block_outputs(bench))
    return fit_folder(corner.folder)


def fit_folder(folder, noise=True):
    """Every conveyor's and the buffer's parameters from the block benches' files in folder.

    Without noise the models stay silent, and ccii_noise need not have run.
    """
    conveyors = {}
    for conveyor in fit.CONVEYORS:
        conveyors[conveyor] = fit.ccii_parameters(folder, folder, conveyor)
        if noise:
            conveyors[conveyor].update(fit.ccii_noise_parameters(folder, conveyor))
    freq, loop = tian_file_pair(folder / "buffer_v.txt", folder / "buffer_i.txt")
    buffer = fit.buffer_parameters(folder, freq, loop)
    if not noise:
        return conveyors, buffer
    path = folder / "buffer_noise.txt"
    noise = read_wrdata(path)
    buffer["vn_white"], buffer["vn_corner_hz"] = fit.white_and_flicker(
        noise["frequency"], fit.vector_of(noise, "inoise_spectrum", path))
    return conveyors, buffer


def print_parameters(conveyors, buffer):
    """Every fitted parameter as the model takes it, and each conveyor's Zx at 2 MHz."""
    worst = 0.0
    for conveyor, parameters in conveyors.items():
        for name, value in parameters.items():
            label, scale = PARAMETER_FIGURES[name]
            figure(f"{conveyor}_{label}", float(_value(value)) * scale)
        zx = abs(parameters["rx"] + 2j * np.pi * 2e6 * parameters["lx"])
        figure(f"{conveyor}_zx_2mhz_ohm", zx)
        worst = max(worst, zx)
    figure("zx_2mhz_ohm", worst)
    figure("lx_ratio_ccii1_ccii3", conveyors["ccii1"]["lx"] / conveyors["ccii3"]["lx"])
    for name, value in buffer.items():
        label, scale = PARAMETER_FIGURES[name]
        figure(f"buffer_{label}", float(_value(value)) * scale)


# model filter

def model_corner(corner):
    """A folder beside the corner's for the model filter's runs, with the models loaded."""
    for name in ("ccii", "buffer"):
        if not (MODELS / f"{name}.osdi").is_file():
            raise SimulationError(f"no {MODELS / name}.osdi: run make model")
    model = Corner.__new__(Corner)
    model.name, model.vdd = corner.name, corner.vdd
    model.header, model.netlist = corner.header, corner.netlist
    model.folder = corner.folder / "model"
    model.folder.mkdir(exist_ok=True)
    init = (corner.folder / ".spiceinit").read_text()
    (model.folder / ".spiceinit").write_text(
        init + "".join(f"osdi {MODELS / name}.osdi\n" for name in ("ccii", "buffer")))
    return model


def model_netlist(corner, conveyors, buffer):
    """The corner's leaf cells, for the kit's banks, and the fitted models' wrappers."""
    return f".include {corner.netlist}\n" + model_cells(conveyors, buffer)


def model_text(bench, corner, code, conveyors, buffer, control=None):
    """A whole-filter deck at the code with the fitted models in place of the transistors."""
    return bench_text(bench, corner, code=code, netlist=model_netlist(corner, conveyors, buffer),
                      parents=model_parents(parent_cells()), control=control)


def response_error_db(freq, model, transistors):
    """Largest gain difference, model against transistors, over the compared band."""
    band = (freq >= RESPONSE_LOW_HZ) & (freq <= RESPONSE_HIGH_HZ)
    if np.count_nonzero(band) < 2:
        raise measure.MeasureError("no points between 100 kHz and 10 MHz")
    return float(np.max(np.abs(20 * np.log10(np.abs(model[band]) / np.abs(transistors[band])))))


def bench(corner):
    conveyors, buffer = fitted(corner)
    print_parameters(conveyors, buffer)

    # transistors: the search's AC at the best code is filter_ac.sp's own sweep
    best, _, response_by_code = search(corner, "model")
    freq, transistors = response_by_code[best]
    (path,) = run(corner, "filter_noise", bench_text("filter_noise", corner, code=best))
    vn_transistors = read_wrdata(path)["onoise_total"][0]

    # model
    model = model_corner(corner)
    (path,) = run(model, "filter_ac", model_text("filter_ac", model, best, conveyors, buffer))
    model_freq, response = responses({best: path})[best]
    if model_freq.shape != freq.shape or not np.allclose(model_freq, freq):
        raise measure.MeasureError("the model's sweep is not the transistors'")
    (path,) = run(model, "filter_noise", model_text("filter_noise", model, best, conveyors, buffer))
    vn_model = read_wrdata(path)["onoise_total"][0]

    fc_transistors = measure.cutoff(freq, transistors)
    fc_model = measure.cutoff(freq, response)
    figure("best_code", best)
    figure("fc_transistors_mhz", fc_transistors / 1e6)
    figure("fc_model_mhz", fc_model / 1e6)
    figure("fc_error_pct", 100 * abs(fc_model - fc_transistors) / fc_transistors)
    figure("gain_100k_transistors_db", measure.gain_db(freq, transistors, 100e3))
    figure("gain_100k_model_db", measure.gain_db(freq, response, 100e3))
    figure("response_error_db", response_error_db(freq, response, transistors))
    figure("vn_transistors_uvrms", vn_transistors * 1e6)
    figure("vn_model_uvrms", vn_model * 1e6)
    figure("noise_error_pct", 100 * abs(vn_model - vn_transistors) / vn_transistors)


def main(arguments):
    if arguments:
        print("usage: python3 -m athryx.model", file=sys.stderr)
        return 2
    bench(Corner("model"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
