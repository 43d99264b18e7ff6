import numpy as np
import pytest

from athryx import measure, model
from athryx.deck import SimulationError, parent_cells

PARAMETERS = dict(alpha0=1.0, alpha_pole_hz=30e6, rx=2.0, lx=1.6e-6, ai0=1.0, ai_pole_hz=np.inf,
                  gzy=-1.7e-6, czy=-2.8e-12, czy_pole_hz=14e6, gzo=1.6e-6, czo=0.15e-12, cy=48e-15)
BUFFER = dict(gain0=2600, ugf_hz=90e6, p2_hz=220e6, rout=470)


def instance_cell(text, subckt, instance):
    body = text[text.index(f".subckt {subckt} "):]
    body = body[:body.index(".ends")]
    (line,) = [line for line in body.splitlines() if line.split()[:1] == [instance]]
    return line.split()


def test_each_conveyor_gets_its_own_model():
    text = model.model_parents(parent_cells())
    assert "integrator_ccii1" in instance_cell(text, "athryx_lpf", "xintegrator1")
    assert "integrator_ccii2" in instance_cell(text, "athryx_lpf", "xintegrator2")
    assert "invamp_ccii3" in instance_cell(text, "athryx_lpf", "xinvamp")
    assert "buffer_fitted" in instance_cell(text, "athryx_lpf", "xbuffer")
    assert "ccii_ccii1" in instance_cell(text, "integrator_ccii1", "xconveyor")
    assert "ccii_ccii2" in instance_cell(text, "integrator_ccii2", "xconveyor")
    assert "ccii_ccii3" in instance_cell(text, "invamp_ccii3", "xconveyor")


def test_model_filter_drops_the_bias_and_keeps_the_passives():
    text = model.model_parents(parent_cells())
    assert not any(line.lower().startswith("xbias ") for line in text.splitlines())
    for kept in ("xrq n2 VCM VSS sky130_fd_pr__res_high_po", "xbank Z VDD VSS T0 T1 T2 trimcap",
                 "xr x VCM VSS sky130_fd_pr__res_high_po"):
        assert kept in text


def test_model_parents_fail_without_the_conveyor():
    text = parent_cells().replace("xconveyor VDD VSS VCM x x Z IBA IBB ccii", "")
    with pytest.raises(SimulationError):
        model.model_parents(text)


def test_model_cards_carry_every_parameter_and_no_infinity():
    cells = model.model_cells({"ccii1": PARAMETERS}, BUFFER)
    card = [line for line in cells.splitlines() if line.startswith(".model ccii_ccii1_card")][0]
    values = dict(token.split("=") for token in card.split()[3:])
    assert set(values) == set(PARAMETERS)
    assert float(values["ai_pole_hz"]) == model.NO_POLE_HZ
    assert float(values["lx"]) == pytest.approx(1.6e-6)
    assert "nbuffer VDD VSS INP FB OUT buffer_card" in cells


def test_response_error_takes_the_largest_difference_either_way():
    freq = np.logspace(4, 8, 41)
    transistors = np.ones_like(freq, dtype=complex)
    model_response = transistors.copy()
    model_response[freq == 1e6] = 10 ** (0.5 / 20)
    model_response[freq == 1e7] = 10 ** (-0.8 / 20)
    assert model.response_error_db(freq, model_response, transistors) == pytest.approx(0.8)
    assert model.response_error_db(freq, transistors, model_response) == pytest.approx(0.8)
    model_response[freq == 1e8] = 10 ** (-3 / 20)
    assert model.response_error_db(freq, model_response, transistors) == pytest.approx(0.8)


def test_response_error_without_the_band_fails():
    freq = np.logspace(7.5, 8, 5)
    with pytest.raises(measure.MeasureError):
        model.response_error_db(freq, np.ones(5), np.ones(5))
