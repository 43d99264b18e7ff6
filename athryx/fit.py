"""The conveyor's and the buffer's model parameters from their block benches' data.

Port voltages are about the AC ground and port currents flow into the port:

    V(X) = alpha_v(s) V(Y) + Zx(s) I(X),            Zx = rx + s lx
    I(Z) = Ai(s) I(X) + Yzy(s) V(Y) + Yzo(s) V(Z),  Yzo = gzo + s czo
    Yzy = gzy + s czy / (1 + s/wzy)
    I(Y) = s cy V(Y)

alpha_v and Ai have one pole each.
"""

from pathlib import Path

import numpy as np

from . import measure
from .post import x_impedance_file
from .spicedata import read_wrdata

CONVEYORS = ("ccii1", "ccii2", "ccii3")
PORT_RUNS = ("x", "y", "z")

# the band where the filter's poles sit; the fits weigh each point by its own size
FIT_LOW_HZ = 100e3
FIT_HIGH_HZ = 10e6


def port_data(path):
    """Frequency and the six port quantities (vy, vx, vz, iy, ix, iz) of one run's file."""
    data = read_wrdata(path)
    names = [name for name in data if name not in ("scale", "frequency")]
    if len(names) != 6:
        raise measure.MeasureError(f"{path}: expected three voltages and three currents, found {names}")
    return data["frequency"], [np.asarray(data[name], dtype=complex) for name in names]


def port_matrices(folder, conveyor):
    """Per-frequency solutions of the X, Z and Y equations from the x, y and z runs."""
    runs = {}
    freq = None
    for run in PORT_RUNS:
        run_freq, quantities = port_data(Path(folder) / f"ports_{conveyor}_{run}.txt")
        if freq is not None and (run_freq.shape != freq.shape or not np.allclose(run_freq, freq)):
            raise measure.MeasureError(f"{conveyor}: the port runs have different sweeps")
        freq = run_freq
        runs[run] = quantities
    vy, vx, vz, iy, ix, iz = (np.stack([runs[run][k] for run in PORT_RUNS], axis=-1) for k in range(6))

    # x equation from the x and y runs
    x_rows = np.stack([vy[:, :2], ix[:, :2]], axis=-1)
    alpha, zx = np.linalg.solve(x_rows, vx[:, :2, None])[..., 0].T

    # z equation from all three
    z_rows = np.stack([ix, vy, vz], axis=-1)
    ai, yzy, yzo = np.linalg.solve(z_rows, iz[..., None])[..., 0].T

    yy = iy[:, 1] / vy[:, 1]
    return freq, {"alpha": alpha, "zx": zx, "ai": ai, "yzy": yzy, "yzo": yzo, "yy": yy}


def complex_least_squares(columns, target):
    """Real unknowns of columns @ x = target over complex rows, each column scaled first."""
    rows = np.concatenate([columns.real, columns.imag])
    scale = np.linalg.norm(rows, axis=0)
    if np.any(scale == 0):
        raise measure.MeasureError("a fit column is all zero")
    solution, *_ = np.linalg.lstsq(rows / scale, np.concatenate([target.real, target.imag]), rcond=None)
    return solution / scale


def _band(freq):
    band = (freq >= FIT_LOW_HZ) & (freq <= FIT_HIGH_HZ)
    if np.count_nonzero(band) < 5:
        raise measure.MeasureError("fewer than five points inside the fit band")
    return band


def linear_fit(freq, values):
    """g + s c through complex values, each point weighed by its own size."""
    band = _band(freq)
    s = 2j * np.pi * freq[band]
    weight = 1 / np.abs(values[band])
    columns = np.stack([np.ones_like(s), s], axis=-1) * weight[:, None]
    gain, slope = complex_least_squares(columns, values[band] * weight)
    return gain, slope


def single_pole_fit(freq, values):
    """Gain and pole frequency of g0 / (1 + s/wp).

    g0 is the value at the sweep's first point, and 1/wp comes from g0/values - 1 = s/wp
    over the fit band. A pole in the right half plane or past 100 GHz comes back as
    infinity, so the model holds no pole there.
    """
    gain = values[0].real
    band = _band(freq)
    s = 2j * np.pi * freq[band]
    excess = gain / values[band] - 1
    (tau,) = complex_least_squares(s[:, None], excess)
    if tau <= 1 / (2 * np.pi * 100e9):
        return gain, np.inf
    return gain, 1 / (2 * np.pi * tau)


def compensation_fit(freq, values):
    """gzy, czy and the pole frequency of gzy + s czy / (1 + s/wzy).

    gzy is the real part at the sweep's first point, and the rest comes from
    1 / (values - gzy) = 1/(s czy) + 1/(czy wzy) over the fit band.
    """
    conductance = values[0].real
    band = _band(freq)
    s = 2j * np.pi * freq[band]
    inverse = 1 / (values[band] - conductance)
    weight = 1 / np.abs(inverse)
    columns = np.stack([1 / s, np.ones_like(s)], axis=-1) * weight[:, None]
    a, b = complex_least_squares(columns, inverse * weight)
    capacitance = 1 / a
    if b * capacitance <= 0 or a / b > 2 * np.pi * 100e9:
        return conductance, capacitance, np.inf
    return conductance, capacitance, a / b / (2 * np.pi)


def ccii_parameters(ports_folder, zx_folder, conveyor):
    """Every model parameter of one conveyor.

    rx and lx come from the conveyor's own ccii_zx run at no standing X current;
    the rest from its port runs.
    """
    freq, solved = port_matrices(ports_folder, conveyor)
    rx, lx = linear_fit(*x_impedance_file(Path(zx_folder) / f"zx_{conveyor}_zero.txt"))
    alpha0, alpha_pole = single_pole_fit(freq, solved["alpha"])
    ai0, ai_pole = single_pole_fit(freq, solved["ai"])
    gzy, czy, czy_pole = compensation_fit(freq, solved["yzy"])
    gzo, czo = linear_fit(freq, solved["yzo"])
    _, cy = linear_fit(freq, solved["yy"])
    return {
        "alpha0": alpha0.real, "alpha_pole_hz": alpha_pole,
        "rx": rx.real, "lx": lx.real,
        "ai0": ai0.real, "ai_pole_hz": ai_pole,
        "gzy": gzy, "czy": czy, "czy_pole_hz": czy_pole,
        "gzo": gzo.real, "czo": czo.real,
        "cy": cy.real,
    }


# noise

# the noiseless resistors at X in the noise bench, in the order of CONVEYORS
NOISE_RESISTORS = {"ccii1": 2.54e3, "ccii2": 1.7e3, "ccii3": 2.56e3}
NOISE_LOW_HZ = 1e3
NOISE_HIGH_HZ = 1e6


def white_and_flicker(freq, density):
    """White density and 1/f corner of density^2 = white^2 (1 + corner / f)."""
    band = (freq >= NOISE_LOW_HZ) & (freq <= NOISE_HIGH_HZ)
    if np.count_nonzero(band) < 5:
        raise measure.MeasureError("fewer than five points inside the noise fit band")
    power = np.asarray(density[band], dtype=float) ** 2
    columns = np.stack([np.ones_like(power), 1 / freq[band]], axis=-1) / power[:, None]
    (white_power, flicker_power), *_ = np.linalg.lstsq(columns, np.ones_like(power), rcond=None)
    if white_power <= 0:
        raise measure.MeasureError("the noise has no white floor inside the fit band")
    return np.sqrt(white_power), max(flicker_power, 0.0) / white_power


def ccii_noise_parameters(folder, conveyor):
    """Input voltage noise and the Z current noise that is not the input's, as white and 1/f.

    The X voltage noise reaches Z as its current through the noiseless R, so that
    share is taken off the Z current noise before the fit. Above a few MHz at ss_hot the
    two are no longer apart (Ai turns and the X stack's own noise correlates), which is
    why the fit stops at 1 MHz.
    """
    folder = Path(folder)
    x_path = folder / f"noise_{conveyor}_x.txt"
    z_path = folder / f"noise_{conveyor}_z.txt"
    x_data = read_wrdata(x_path)
    z_data = read_wrdata(z_path)
    freq = x_data["frequency"]
    if z_data["frequency"].shape != freq.shape or not np.allclose(z_data["frequency"], freq):
        raise measure.MeasureError(f"{conveyor}: the noise runs have different sweeps")
    output = vector_of(x_data, "onoise_spectrum", x_path)
    inputs = vector_of(x_data, "inoise_spectrum", x_path)
    current = vector_of(z_data, "iz_spectrum", z_path)
    band = (freq >= NOISE_LOW_HZ) & (freq <= NOISE_HIGH_HZ)
    own = current[band] ** 2 - (output[band] / NOISE_RESISTORS[conveyor]) ** 2
    if np.any(own <= 0):
        raise measure.MeasureError(f"{conveyor}: the Z current noise is below the input's share")
    vn_white, vn_corner = white_and_flicker(freq, inputs)
    in_white, in_corner = white_and_flicker(freq[band], np.sqrt(own))
    return {"vn_white": vn_white, "vn_corner_hz": vn_corner,
            "in_white": in_white, "in_corner_hz": in_corner}


def vector_of(data, name, path):
    if name not in data:
        raise measure.MeasureError(f"{path}: no {name}")
    return np.asarray(data[name], dtype=float)


# buffer

BUFFER_LOW_HZ = 10e3
BUFFER_HIGH_HZ = 200e6


def buffer_parameters(folder, loop_freq, loop_gain):
    """gain0, ugf_hz, p2_hz and rout of the buffer model from its loop gain and output impedance.

    The loop gain, taken with the filter's own load of R3 into X and the ADC's RC, is
    fitted as T0 / ((1 + s/p1)(1 + s/p2)), which holds for a dominant pole; the ADC's
    capacitor is in the fitted second pole, as it is in a Miller follower's.

    rout is the output resistance inside the loop's band, 1 to 10 MHz. There the
    closed-loop output impedance Zcl times the loop gain is rout in parallel with the
    load, which the output-impedance run also gives. A Miller follower's output falls
    from its dc resistance to about 1/gm of its output device above the first pole, so
    the dc value would overstate how much the load pulls the output in the filter's band.
    """
    path = Path(folder) / "buffer_zout.txt"
    data = read_wrdata(path)
    names = [name for name in data if name not in ("scale", "frequency")]
    if len(names) != 2:
        raise measure.MeasureError(f"{path}: expected v(out) and the pin current, found {names}")
    if data["frequency"].shape != loop_freq.shape or not np.allclose(data["frequency"], loop_freq):
        raise measure.MeasureError(f"{path}: not the loop gain's sweep")
    voltage, pin = (np.asarray(data[name], dtype=complex) for name in names)
    closed = voltage / pin
    load = voltage / (1 - pin)

    band = (loop_freq >= BUFFER_LOW_HZ) & (loop_freq <= BUFFER_HIGH_HZ)
    if np.count_nonzero(band) < 5:
        raise measure.MeasureError("fewer than five loop-gain points inside the buffer's fit band")
    s = 2j * np.pi * loop_freq[band]
    inverse = 1 / loop_gain[band]
    weight = 1 / np.abs(inverse)
    columns = np.stack([np.ones_like(s), s, s * s], axis=-1) * weight[:, None]
    a, b, c = complex_least_squares(columns, inverse * weight)
    if a <= 0 or b <= 0 or c <= 0:
        raise measure.MeasureError(f"the buffer's loop gain is not two left-half-plane poles ({a:.3g}, {b:.3g}, {c:.3g})")
    loop_dc, pole1, pole2 = 1 / a, a / b, b / c

    inside = (loop_freq >= 1e6) & (loop_freq <= 10e6)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError("fewer than three output-impedance points from 1 to 10 MHz")
    parallel = closed[inside] * loop_gain[inside]
    rout = float(np.median((parallel * load[inside] / (load[inside] - parallel)).real))
    if not 0 < rout < 1e9:
        raise measure.MeasureError(f"the buffer's output impedance gives no usable rout ({rout:.3g} ohm)")
    gain0 = loop_dc * (load[0].real + rout) / load[0].real
    return {"gain0": gain0, "ugf_hz": gain0 * pole1 / (2 * np.pi), "p2_hz": pole2 / (2 * np.pi),
            "rout": rout}
