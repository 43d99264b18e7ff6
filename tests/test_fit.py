from pathlib import Path

import numpy as np
import pytest

from athryx import fit, measure
from athryx.benches import tian_file_pair
from athryx.spicedata import DataError
from test_model import simulate

# the .model cards of tests/cases/fit_ccii.sp and fit_buffer.sp
CONVEYOR = dict(alpha0=0.995, alpha_pole_hz=40e6, rx=3, lx=1.6e-6, ai0=0.99, ai_pole_hz=200e6,
                gzy=-2e-6, czy=-2.5e-12, czy_pole_hz=14e6, gzo=1.6e-6, czo=0.15e-12, cy=40e-15)
NOISE = dict(vn_white=12e-9, vn_corner_hz=130e3, in_white=7e-12, in_corner_hz=60e3)
BUFFER = dict(gain0=2600, ugf_hz=90e6, p2_hz=220e6, rout=470)


@pytest.fixture(scope="module")
def conveyor_runs(tmp_path_factory, models):
    return simulate("fit_ccii.sp", tmp_path_factory.mktemp("fit_ccii"), models)


@pytest.fixture(scope="module")
def buffer_runs(tmp_path_factory, models):
    return simulate("fit_buffer.sp", tmp_path_factory.mktemp("fit_buffer"), models)


# conveyor

def test_small_signal_parameters_come_back(conveyor_runs):
    found = fit.ccii_parameters(conveyor_runs, conveyor_runs, "ccii1")
    for name, value in CONVEYOR.items():
        assert found[name] == pytest.approx(value, rel=2e-3), name


def test_port_solution_is_exact_at_each_frequency(conveyor_runs):
    freq, solved = fit.port_matrices(conveyor_runs, "ccii1")
    s = 2j * np.pi * freq
    assert np.allclose(solved["zx"], 3 + s * 1.6e-6, rtol=1e-4)
    assert np.allclose(solved["yzy"], -2e-6 - s * 2.5e-12 / (1 + s / (2 * np.pi * 14e6)), rtol=1e-4)
    assert np.allclose(solved["ai"], 0.99 / (1 + s / (2 * np.pi * 200e6)), rtol=1e-4)


def test_noise_parameters_come_back(conveyor_runs):
    found = fit.ccii_noise_parameters(conveyor_runs, "ccii1")
    assert found["vn_white"] == pytest.approx(NOISE["vn_white"], rel=0.01)
    assert found["vn_corner_hz"] == pytest.approx(NOISE["vn_corner_hz"], rel=0.02)
    assert found["in_white"] == pytest.approx(NOISE["in_white"], rel=0.02)
    assert found["in_corner_hz"] == pytest.approx(NOISE["in_corner_hz"], rel=0.05)


def test_missing_port_run_fails(conveyor_runs, tmp_path):
    for name in ("ports_ccii1_x.txt", "ports_ccii1_y.txt", "zx_ccii1_zero.txt"):
        (tmp_path / name).write_text((conveyor_runs / name).read_text())
    with pytest.raises(DataError):
        fit.ccii_parameters(tmp_path, tmp_path, "ccii1")


def test_garbled_port_run_fails(conveyor_runs, tmp_path):
    for run in ("x", "y", "z"):
        (tmp_path / f"ports_ccii1_{run}.txt").write_text((conveyor_runs / f"ports_ccii1_{run}.txt").read_text())
    (tmp_path / "zx_ccii1_zero.txt").write_text((conveyor_runs / "zx_ccii1_zero.txt").read_text())
    lines = (tmp_path / "ports_ccii1_z.txt").read_text().splitlines()
    (tmp_path / "ports_ccii1_z.txt").write_text("\n".join(lines[:5] + ["1e6 oops"] + lines[6:]))
    with pytest.raises(DataError):
        fit.ccii_parameters(tmp_path, tmp_path, "ccii1")


def test_single_pole_fit_on_known_values():
    freq = np.logspace(4, 8, 81)
    values = 0.98 / (1 + 1j * freq / 25e6)
    gain, pole = fit.single_pole_fit(freq, values)
    assert gain == pytest.approx(0.98, rel=1e-6)
    assert pole == pytest.approx(25e6, rel=1e-3)


def test_single_pole_fit_gives_no_pole_for_a_lead():
    freq = np.logspace(4, 8, 81)
    gain, pole = fit.single_pole_fit(freq, 1 + 1j * freq / 50e6)
    assert gain == pytest.approx(1.0)
    assert np.isinf(pole)


def test_compensation_fit_on_known_values():
    freq = np.logspace(4, 8, 81)
    s = 2j * np.pi * freq
    conductance, capacitance, pole = fit.compensation_fit(freq, -1.5e-6 - s * 2.8e-12 / (1 + s / (2 * np.pi * 13e6)))
    assert conductance == pytest.approx(-1.5e-6, rel=1e-3)
    assert capacitance == pytest.approx(-2.8e-12, rel=1e-3)
    assert pole == pytest.approx(13e6, rel=1e-3)


def test_white_and_flicker_on_known_density():
    freq = np.logspace(3, 7, 81)
    white, corner = fit.white_and_flicker(freq, 5e-9 * np.sqrt(1 + 80e3 / freq))
    assert white == pytest.approx(5e-9, rel=1e-6)
    assert corner == pytest.approx(80e3, rel=1e-6)


# buffer

def test_buffer_parameters_come_back(buffer_runs):
    freq, loop = tian_file_pair(buffer_runs / "buffer_v.txt", buffer_runs / "buffer_i.txt")
    found = fit.buffer_parameters(buffer_runs, freq, loop)
    assert found["gain0"] == pytest.approx(BUFFER["gain0"], rel=0.01)
    assert found["ugf_hz"] == pytest.approx(BUFFER["ugf_hz"], rel=0.01)
    assert found["p2_hz"] == pytest.approx(BUFFER["p2_hz"], rel=0.01)
    assert found["rout"] == pytest.approx(BUFFER["rout"], rel=0.03)


def test_buffer_without_output_impedance_run_fails(buffer_runs):
    freq, loop = tian_file_pair(buffer_runs / "buffer_v.txt", buffer_runs / "buffer_i.txt")
    with pytest.raises(DataError):
        fit.buffer_parameters(buffer_runs / "nowhere", freq, loop)


def test_buffer_loop_with_a_right_half_plane_pole_fails(buffer_runs):
    freq, loop = tian_file_pair(buffer_runs / "buffer_v.txt", buffer_runs / "buffer_i.txt")
    s = 2j * np.pi * freq
    unstable = 2000 / ((1 + s / 2e5) * (1 - s / 3e8))
    with pytest.raises(measure.MeasureError):
        fit.buffer_parameters(buffer_runs, freq, unstable)


def test_noise_resistors_are_the_bench_deck_s():
    deck = (Path(__file__).parent.parent / "benches" / "ccii_noise.sp").read_text().splitlines()
    for index, conveyor in enumerate(fit.CONVEYORS, start=1):
        (line,) = [line for line in deck if line.split()[:1] == [f"rx{index}"]]
        value = line.split()[3].lower()
        assert float(value.rstrip("k")) * (1e3 if value.endswith("k") else 1) == fit.NOISE_RESISTORS[conveyor]
