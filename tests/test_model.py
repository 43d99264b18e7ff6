import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from athryx.spicedata import read_wrdata, vector

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# the .model cards of the decks
CONVEYOR = dict(alpha0=0.993, alpha_pole_hz=150e6, rx=12, lx=3.5e-6, ai0=0.985, ai_pole_hz=80e6,
                gzy=2e-6, czy=0.7e-12, czy_pole_hz=60e6, gzo=3e-6, czo=0.45e-12, cy=0.35e-12)
NOISY = dict(vn_white=18e-9, vn_corner_hz=120e3, in_white=2.5e-12, in_corner_hz=40e3)
AMPLIFIER = dict(gain0=2500, ugf_hz=180e6, p2_hz=420e6, rout=3.3e3, vn_white=22e-9, vn_corner_hz=60e3)
LOAD = 1.5e3


def simulate(case, tmp_path, models):
    """Run a model deck from tests/cases next to the compiled models and return its folder."""
    shutil.copy(CASES / case, tmp_path / case)
    for library in models.glob("*.osdi"):
        shutil.copy(library, tmp_path / library.name)
    result = subprocess.run(["ngspice", "-b", case], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    # ngspice reports a missing vector or model and carries on, so its log is read as well
    problems = [line for line in log.splitlines() if "error" in line.lower() or "unable" in line.lower()]
    assert not problems, log
    return tmp_path


def omega(freq):
    return 2 * np.pi * freq


def pole(freq, h, dc):
    """The pole frequency of dc / (1 + s / (2 pi fp)) at each point."""
    return freq / np.imag(dc / h - 1)


def open_loop(freq, gain0, ugf_hz, p2_hz, **_):
    s = 1j * omega(freq)
    return gain0 / ((1 + s / omega(ugf_hz / gain0)) * (1 + s / omega(p2_hz)))


def density(freq, white, corner):
    return white * np.sqrt(1 + corner / freq)


@pytest.fixture
def conveyor_ac(tmp_path, models):
    folder = simulate("model_ccii_ac.sp", tmp_path, models)
    return read_wrdata(folder / "ccii_ac.txt"), folder


# conveyor small signal

def test_current_reading_sign(conveyor_ac):
    data, _ = conveyor_ac
    assert np.allclose(-vector(data, "i(vref)"), 1e-3, rtol=1e-9, atol=0)


def test_x_impedance(conveyor_ac):
    data, folder = conveyor_ac
    freq = data["frequency"]
    zx = vector(data, "v(xzx)")
    assert np.allclose(zx, CONVEYOR["rx"] + 1j * omega(freq) * CONVEYOR["lx"], rtol=1e-6, atol=0)

    at_2m = read_wrdata(folder / "ccii_2mhz.txt")
    assert at_2m["frequency"][0] == pytest.approx(2e6)
    reactance = omega(2e6) * CONVEYOR["lx"]
    zx_2m = vector(at_2m, "v(xzx)")[0]
    assert abs(zx_2m) == pytest.approx(np.hypot(CONVEYOR["rx"], reactance), rel=1e-6)
    assert np.degrees(np.angle(zx_2m)) == pytest.approx(np.degrees(np.arctan2(reactance, CONVEYOR["rx"])), abs=1e-4)


def test_voltage_follower(conveyor_ac):
    data, _ = conveyor_ac
    freq = data["frequency"]
    alpha = vector(data, "v(xalpha)")
    assert alpha[0] == pytest.approx(CONVEYOR["alpha0"], rel=1e-6)
    high = freq > 1e6
    assert np.allclose(pole(freq[high], alpha[high], CONVEYOR["alpha0"]), CONVEYOR["alpha_pole_hz"], rtol=1e-5)
    expected = CONVEYOR["alpha0"] / (1 + 1j * freq / CONVEYOR["alpha_pole_hz"])
    assert np.allclose(alpha, expected, rtol=1e-6, atol=0)


def test_current_mirror(conveyor_ac):
    data, _ = conveyor_ac
    freq = data["frequency"]
    ai = -vector(data, "i(vai)")
    assert ai[0] == pytest.approx(CONVEYOR["ai0"], rel=1e-6)
    high = freq > 1e6
    assert np.allclose(pole(freq[high], ai[high], CONVEYOR["ai0"]), CONVEYOR["ai_pole_hz"], rtol=1e-5)
    expected = CONVEYOR["ai0"] / (1 + 1j * freq / CONVEYOR["ai_pole_hz"])
    assert np.allclose(ai, expected, rtol=1e-6, atol=0)


def test_z_from_y(conveyor_ac):
    data, _ = conveyor_ac
    freq = data["frequency"]
    yzy = -vector(data, "i(vzyzy)")
    assert yzy[0].real == pytest.approx(CONVEYOR["gzy"], rel=1e-6)
    band = (freq >= 1e3) & (freq <= 1e5)
    assert np.allclose(yzy.imag[band] / omega(freq[band]), CONVEYOR["czy"], rtol=1e-5, atol=0)
    s = 1j * omega(freq)
    expected = CONVEYOR["gzy"] + s * CONVEYOR["czy"] / (1 + s / omega(CONVEYOR["czy_pole_hz"]))
    assert np.allclose(yzy, expected, rtol=1e-6, atol=0)


def test_z_output_admittance(conveyor_ac):
    data, _ = conveyor_ac
    freq = data["frequency"]
    yzo = -vector(data, "i(vyzo)")
    assert np.allclose(yzo.real, CONVEYOR["gzo"], rtol=1e-6, atol=0)
    band = freq >= 1e3
    assert np.allclose(yzo.imag[band] / omega(freq[band]), CONVEYOR["czo"], rtol=1e-6, atol=0)


def test_y_capacitance(conveyor_ac):
    data, _ = conveyor_ac
    freq = data["frequency"]
    iy = -vector(data, "i(vcy)")
    assert np.all(np.abs(iy.real) < 1e-18)
    band = freq >= 1e3
    assert np.allclose(iy.imag[band] / omega(freq[band]), CONVEYOR["cy"], rtol=1e-6, atol=0)


# conveyor bias

def test_mid_supply_and_return_currents(tmp_path, models):
    folder = simulate("model_ccii_dc.sp", tmp_path, models)
    data = read_wrdata(folder / "ccii_dc.txt")
    mid = (1.9 + 0.1) / 2
    vy = data["v-sweep"] - mid
    vz = 1.2 - mid
    ix = 1e-3
    iz = -vector(data, "i(vz)")
    assert len(vy) == 5
    assert np.allclose(vector(data, "v(x)"), mid + CONVEYOR["alpha0"] * vy + CONVEYOR["rx"] * ix, rtol=1e-9, atol=0)
    assert np.allclose(iz, CONVEYOR["ai0"] * ix + CONVEYOR["gzy"] * vy + CONVEYOR["gzo"] * vz, rtol=1e-9, atol=0)
    assert np.all(vector(data, "i(vdd)") == 0)
    assert np.all(vector(data, "i(vy)") == 0)
    assert np.allclose(vector(data, "i(vss)"), ix + iz, rtol=1e-9, atol=0)


# buffer

def test_buffer_response(tmp_path, models):
    folder = simulate("model_buffer_ac.sp", tmp_path, models)
    data = read_wrdata(folder / "buffer_ac.txt")
    freq = data["frequency"]
    gain = open_loop(freq, **AMPLIFIER)
    assert np.allclose(vector(data, "v(outopen)"), gain, rtol=1e-6, atol=0)
    assert np.allclose(vector(data, "v(outrout)"), AMPLIFIER["rout"], rtol=1e-9, atol=0)
    assert np.allclose(vector(data, "v(outfollow)"), gain / (1 + gain), rtol=1e-6, atol=0)
    share = LOAD / (LOAD + AMPLIFIER["rout"])
    assert np.allclose(vector(data, "v(outload)"), gain * share / (1 + gain * share), rtol=1e-6, atol=0)


def test_buffer_mid_supply_and_return_current(tmp_path, models):
    folder = simulate("model_buffer_dc.sp", tmp_path, models)
    data = read_wrdata(folder / "buffer_dc.txt")
    mid = (1.9 + 0.1) / 2
    vin = data["v-sweep"]
    gain0 = AMPLIFIER["gain0"]
    assert len(vin) == 3
    assert np.allclose(vector(data, "v(follow)"), mid + gain0 / (1 + gain0) * (vin - mid), rtol=1e-9, atol=0)
    into_out = (0.6 - mid) / AMPLIFIER["rout"]
    assert np.allclose(-vector(data, "i(vout)"), into_out, rtol=1e-9, atol=0)
    assert np.all(vector(data, "i(vdd)") == 0)
    assert np.all(vector(data, "i(vin)") == 0)
    assert np.allclose(vector(data, "i(vss)"), into_out, rtol=1e-8, atol=0)


# noise

@pytest.mark.parametrize("ohms", [10e3, 40e3])
def test_noise_method_on_a_resistor(tmp_path, models, ohms):
    folder = simulate("model_noise_resistor.sp", tmp_path, models)
    data = read_wrdata(folder / f"noise_{ohms / 1e3:.0f}k.txt")
    four_kt = 4 * BOLTZMANN * KELVIN
    assert np.allclose(vector(data, "onoise_spectrum"), np.sqrt(four_kt * ohms), rtol=1e-5, atol=0)
    assert np.allclose(vector(data, "inoise_spectrum"), np.sqrt(four_kt / ohms), rtol=1e-5, atol=0)


def test_noise_method_scales_as_root_resistance(tmp_path, models):
    folder = simulate("model_noise_resistor.sp", tmp_path, models)
    low = vector(read_wrdata(folder / "noise_10k.txt"), "onoise_spectrum")
    high = vector(read_wrdata(folder / "noise_40k.txt"), "onoise_spectrum")
    assert np.allclose(high / low, 2.0, rtol=1e-9, atol=0)


@pytest.fixture
def conveyor_noise(tmp_path, models):
    folder = simulate("model_ccii_noise.sp", tmp_path, models)
    return {name: read_wrdata(folder / f"noise_{name}.txt") for name in ("x1", "z1", "x2", "z2")}


def test_input_voltage_noise(conveyor_noise):
    data = conveyor_noise["x1"]
    freq = data["frequency"]
    expected = density(freq, NOISY["vn_white"], NOISY["vn_corner_hz"])
    assert np.allclose(vector(data, "inoise_spectrum"), expected, rtol=1e-5, atol=0)
    alpha = CONVEYOR["alpha0"] / (1 + 1j * freq / CONVEYOR["alpha_pole_hz"])
    assert np.allclose(vector(data, "onoise_spectrum"), expected * np.abs(alpha), rtol=1e-5, atol=0)

    below = np.argmin(np.abs(freq - 10e3))
    assert freq[below] == pytest.approx(10e3)
    assert data["inoise_spectrum"][below] == pytest.approx(NOISY["vn_white"] * np.sqrt(13), rel=1e-5)


def test_input_voltage_noise_white_only(conveyor_noise):
    data = conveyor_noise["x2"]
    assert np.allclose(vector(data, "inoise_spectrum"), NOISY["vn_white"], rtol=1e-6, atol=0)


def test_output_current_noise(conveyor_noise):
    data = conveyor_noise["z1"]
    freq = data["frequency"]
    expected = density(freq, NOISY["in_white"], NOISY["in_corner_hz"])
    assert np.allclose(vector(data, "inoise_spectrum"), expected, rtol=1e-5, atol=0)
    load = 1 / (CONVEYOR["gzo"] + 1j * omega(freq) * CONVEYOR["czo"])
    assert np.allclose(vector(data, "onoise_spectrum"), expected * np.abs(load), rtol=1e-5, atol=0)

    below = np.argmin(np.abs(freq - 10e3))
    assert freq[below] == pytest.approx(10e3)
    assert data["inoise_spectrum"][below] == pytest.approx(NOISY["in_white"] * np.sqrt(5), rel=1e-5)


def test_output_current_noise_off(conveyor_noise):
    assert np.all(vector(conveyor_noise["z2"], "onoise_spectrum") == 0)


def test_buffer_noise(tmp_path, models):
    folder = simulate("model_buffer_noise.sp", tmp_path, models)
    data = read_wrdata(folder / "noise_buffer.txt")
    freq = data["frequency"]
    expected = density(freq, AMPLIFIER["vn_white"], AMPLIFIER["vn_corner_hz"])
    assert np.allclose(vector(data, "inoise_spectrum"), expected, rtol=1e-5, atol=0)
    gain = open_loop(freq, **AMPLIFIER) * LOAD / (LOAD + AMPLIFIER["rout"])
    assert np.allclose(vector(data, "onoise_spectrum"), expected * np.abs(gain / (1 + gain)), rtol=1e-5, atol=0)

    white = freq > 50e6
    assert np.allclose(data["inoise_spectrum"][white], AMPLIFIER["vn_white"], rtol=2e-3)


# loading

def test_spiceinit_loads_the_model(tmp_path, models):
    deck = (CASES / "model_ccii_ac.sp").read_text()
    head = ".control\npre_osdi ccii.osdi\n.endc\n"
    assert head in deck
    (tmp_path / "model_ccii_ac.sp").write_text(deck.replace(head, ""))
    (tmp_path / ".spiceinit").write_text("osdi ccii.osdi\n")
    shutil.copy(models / "ccii.osdi", tmp_path / "ccii.osdi")
    result = subprocess.run(["ngspice", "-b", "model_ccii_ac.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = read_wrdata(tmp_path / "ccii_ac.txt")
    assert vector(data, "v(xzx)")[0].real == pytest.approx(CONVEYOR["rx"], rel=1e-6)
