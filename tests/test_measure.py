import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from athryx import distortion, measure, post
from athryx.benches import _device_totals, held_record, static_load, tian_file_pair
from athryx.deck import SimulationError, bench_text, parent_cells
from athryx.spicedata import DataError, read_wrdata

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def simulate(case, tmp_path):
    """Run one of the known networks in tests/cases and return its folder."""
    shutil.copy(CASES / case, tmp_path / case)
    result = subprocess.run(["ngspice", "-b", case], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path


def response(path, output="v(out)"):
    data = read_wrdata(path)
    return data["frequency"], data[output] / data["v(in)"]


# cutoff and gain

def test_rc_cutoff(tmp_path):
    folder = simulate("rc_lowpass.sp", tmp_path)
    freq, h = response(folder / "ac.txt")
    expected = 1 / (2 * np.pi * 1e3 * 1e-9)
    assert measure.cutoff(freq, h) == pytest.approx(expected, rel=2e-3)
    assert measure.gain_db(freq, h, expected) == pytest.approx(-3.0103, abs=0.01)
    assert measure.gain_db(freq, h, 10e3) == pytest.approx(-10 * np.log10(1 + (10e3 / expected) ** 2), abs=1e-3)


def test_butterworth_cutoff_and_deviation(tmp_path):
    folder = simulate("butterworth.sp", tmp_path)
    freq, flat = response(folder / "flat.txt")
    fc = measure.cutoff(freq, flat)
    assert fc == pytest.approx(2.0e6, rel=2e-3)
    assert measure.butterworth_deviation_db(freq, flat, fc) < 0.02

    freq, peaked = response(folder / "peaked.txt", "v(peak)")
    fc_peaked = measure.cutoff(freq, peaked)
    # q = 1: |h|^2 = 1 / ((1 - x^2)^2 + x^2) falls to 1/2 at x^2 = (1 + sqrt 5) / 2
    assert fc_peaked == pytest.approx(2.0e6 * np.sqrt((1 + np.sqrt(5)) / 2), rel=2e-3)
    deviation = measure.butterworth_deviation_db(freq, peaked, fc_peaked)
    band = (freq >= 100e3) & (freq <= 2e6)
    x = freq[band] / 2.0e6
    exact = -10 * np.log10((1 - x**2) ** 2 + x**2) + 10 * np.log10(1 + (freq[band] / fc_peaked) ** 4)
    assert deviation == pytest.approx(np.max(np.abs(exact)), rel=0.02)
    assert deviation > 1.0


def test_cutoff_needs_a_fall():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError):
        measure.cutoff(freq, np.ones_like(freq, dtype=complex))


def test_cutoff_rejects_bad_sweeps():
    freq = np.logspace(3, 6, 31)
    h = 1 / (1 + 1j * freq / 1e5)
    with pytest.raises(measure.MeasureError):
        measure.cutoff(freq[::-1], h)
    with pytest.raises(measure.MeasureError):
        measure.cutoff(freq[:-1], h)
    broken = h.copy()
    broken[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.cutoff(freq, broken)


# x-port impedance

def test_x_impedance_deembedding(tmp_path):
    folder = simulate("zx_network.sp", tmp_path)
    omega = 2 * np.pi * 2e6
    tail = 50 / (1 + 1j * omega * 50 * 1e-9)
    for condition, series in (("zero", 30), ("plus", 60), ("minus", 45)):
        (at_2m,) = post.x_impedances(folder / f"zx_ccii1_{condition}.txt", (2e6,))
        assert at_2m == pytest.approx(abs(series + tail), rel=2e-3)


def test_zx_takes_the_worst_condition_and_conveyor_in_either_order(tmp_path, capsys):
    folder = simulate("zx_network.sp", tmp_path)
    post.ccii_zx(folder)
    first = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    omega = 2 * np.pi * 2e6
    worst = abs(80 + 50 / (1 + 1j * omega * 50 * 1e-9))
    assert float(first["zx_2mhz_ohm"]) == pytest.approx(worst, rel=2e-3)
    assert float(first["zx_2mhz_ohm"]) == pytest.approx(float(first["zx_2mhz_ccii3_plus_ohm"]))
    assert float(first["zx_2mhz_ccii1_ohm"]) == pytest.approx(float(first["zx_2mhz_ccii1_plus_ohm"]))
    assert float(first["zx_2mhz_ccii2_ohm"]) == pytest.approx(float(first["zx_2mhz_ccii2_minus_ohm"]))

    (folder / "zx_ccii3_plus.txt").rename(folder / "swap.txt")
    (folder / "zx_ccii1_zero.txt").rename(folder / "zx_ccii3_plus.txt")
    (folder / "swap.txt").rename(folder / "zx_ccii1_zero.txt")
    post.ccii_zx(folder)
    second = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(second["zx_2mhz_ohm"]) == pytest.approx(float(first["zx_2mhz_ohm"]))
    assert float(second["zx_2mhz_ohm"]) == pytest.approx(float(second["zx_2mhz_ccii1_zero_ohm"]))
    assert float(second["zx_2mhz_ccii3_ohm"]) < float(first["zx_2mhz_ccii3_ohm"])


def test_zx_without_the_resistor_is_not_zx():
    z_total = np.array([100 + 10j])
    z_resistor = np.array([2650 + 0j])
    zx = measure.x_impedance(z_total, z_resistor)
    assert abs(zx[0]) > abs(z_total[0])
    assert measure.x_impedance(zx, z_resistor)[0] != pytest.approx(z_total[0])


def test_zx_missing_condition_fails(tmp_path):
    folder = simulate("zx_network.sp", tmp_path)
    (folder / "zx_ccii2_minus.txt").unlink()
    with pytest.raises(DataError):
        post.ccii_zx(folder)


# distortion

def test_thd_of_known_tones(tmp_path):
    folder = simulate("tones.sp", tmp_path)
    data = read_wrdata(folder / "tran.txt")
    amplitudes = measure.harmonics(data["time"], data["v(out)"], 200e3, count=5, periods=4)
    pole = 1 / (2 * np.pi * 1e3 * 100e-12)
    gain = [1 / abs(1 + 1j * k * 200e3 / pole) for k in (1, 2, 3)]
    assert amplitudes[0] == pytest.approx(0.2 * gain[0], rel=2e-3)
    assert amplitudes[1] == pytest.approx(0.002 * gain[1], rel=0.01)
    assert amplitudes[2] == pytest.approx(0.001 * gain[2], rel=0.01)
    expected = 10 * np.log10(((0.002 * gain[1]) ** 2 + (0.001 * gain[2]) ** 2) / (0.2 * gain[0]) ** 2)
    assert measure.thd_db(amplitudes) == pytest.approx(expected, abs=0.05)


def test_thd_ignores_harmonic_sign_and_catches_a_doubled_harmonic():
    time = np.linspace(0, 20e-6, 20001)
    tone = 0.2 * np.sin(2 * np.pi * 200e3 * time)
    plus = tone + 0.002 * np.sin(2 * np.pi * 400e3 * time)
    minus = tone - 0.002 * np.sin(2 * np.pi * 400e3 * time)
    doubled = tone + 0.004 * np.sin(2 * np.pi * 400e3 * time)
    thd = [measure.thd_db(measure.harmonics(time, v, 200e3)) for v in (plus, minus, doubled)]
    assert thd[0] == pytest.approx(-40.0, abs=0.01)
    assert thd[1] == pytest.approx(thd[0], abs=0.01)
    assert thd[2] == pytest.approx(thd[0] + 6.02, abs=0.02)


def test_harmonics_need_whole_periods():
    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(time, np.sin(2 * np.pi * 200e3 * time), 200e3)


def test_tone_separates_two_tones():
    time = np.linspace(0, 10e-6, 100001)
    signal = 0.15 * np.sin(2 * np.pi * 200e3 * time) + 0.05 * np.cos(2 * np.pi * 10e6 * time)
    assert measure.tone(time, signal, 200e3, 10e-6) == pytest.approx(0.15, rel=1e-3)
    assert measure.tone(time, signal, 10e6, 10e-6) == pytest.approx(0.05, rel=1e-3)


# loop gain

def known_loop(freq):
    s = 2j * np.pi * freq
    stage_one = 1e-3 * 100e3 / (1 + s * 100e3 * 159.15e-12)
    node = 1 / (1 / 100e3 + s * 0.3183e-12 + 1 / 100e3 + s * 1e-12)
    return stage_one * 1e-4 * node


def test_tian_loop_gain_of_a_known_loop(tmp_path):
    folder = simulate("loop.sp", tmp_path)
    freq, gain = tian_file_pair(folder / "loop_v.txt", folder / "loop_i.txt")
    expected = known_loop(freq)
    assert np.max(np.abs(gain / expected - 1)) < 1e-4

    ugf, margin = measure.phase_margin(freq, gain)
    dense = np.logspace(2, 9, 200001)
    exact = known_loop(dense)
    index = np.argmin(np.abs(np.abs(exact) - 1))
    assert ugf == pytest.approx(dense[index], rel=5e-3)
    assert margin == pytest.approx(180 + np.degrees(np.angle(exact[index])), abs=0.3)


def test_tian_sign_against_a_positive_loop():
    freq = np.logspace(3, 8, 101)
    gain = known_loop(freq)
    ugf, margin = measure.phase_margin(freq, gain)
    flipped_ugf, flipped = measure.phase_margin(freq, -gain)
    assert flipped_ugf == pytest.approx(ugf)
    assert flipped == pytest.approx(margin - 180, abs=1e-6)


def test_phase_margin_takes_the_worst_falling_crossing():
    freq = np.logspace(3, 9, 601)
    s = 2j * np.pi * freq
    # below 1 at the start, rising through 1, then a follower-like fall
    rising = (s / (2 * np.pi * 1e5)) ** 2 / (1 + s / (2 * np.pi * 1e6)) ** 2
    follower = 1e3 / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 2e8)))
    loop = rising * follower / (1 + rising)
    ugf, margin = measure.phase_margin(freq, loop)
    assert ugf > 10e6
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, 0.5 * np.ones_like(freq, dtype=complex))


def test_tian_files_must_pair(tmp_path):
    folder = simulate("loop.sp", tmp_path)
    text = (folder / "loop_i.txt").read_text().splitlines()
    (folder / "loop_i.txt").write_text("\n".join(text[:-5]) + "\n")
    with pytest.raises(measure.MeasureError):
        tian_file_pair(folder / "loop_v.txt", folder / "loop_i.txt")


# trim search

def test_best_code_in_both_orders():
    rising = {0: 1.70e6, 1: 1.85e6, 2: 1.97e6, 3: 2.06e6, 4: 2.20e6}
    falling = {code: fc for code, fc in zip(range(5), reversed(list(rising.values())))}
    assert measure.best_code(rising, 2.0e6) == 2
    assert measure.best_code(falling, 2.0e6) == 2
    assert measure.best_code({0: 1.9e6, 1: 2.1e6}, 2.0e6) == 0


def test_best_code_skips_codes_without_a_cutoff():
    assert measure.best_code({0: None, 1: 2.3e6, 2: 1.95e6}, 2.0e6) == 2
    with pytest.raises(measure.MeasureError):
        measure.best_code({0: None, 1: None}, 2.0e6)
    with pytest.raises(measure.MeasureError):
        measure.best_code({}, 2.0e6)


def test_model_error_at_the_transistors_best_code():
    # the best code sits at a step boundary: 1.995 and 2.075 mhz against 2.0
    transistors = {3: 1.995e6, 4: 2.075e6, 2: 1.925e6}
    model_high = {code: fc * 1.007 for code, fc in transistors.items()}
    model_low = {code: fc * 0.997 for code, fc in transistors.items()}
    assert measure.model_cutoff_error_pct(transistors, model_high, 2.0e6) == pytest.approx(0.7, abs=1e-9)
    assert measure.model_cutoff_error_pct(transistors, model_low, 2.0e6) == pytest.approx(0.3, abs=1e-9)
    # the other way round the reference is the model's table, so the errors are relative to it
    assert measure.model_cutoff_error_pct(model_high, transistors, 2.0e6) == pytest.approx(100 * 0.007 / 1.007)
    assert measure.model_cutoff_error_pct(model_low, transistors, 2.0e6) == pytest.approx(100 * 0.003 / 0.997)
    with pytest.raises(measure.MeasureError):
        measure.model_cutoff_error_pct(transistors, {4: 2.0e6}, 2.0e6)


# steps and ringing

STEP_AT = 1e-6
STEP_END = 4e-6
CORNER_HZ = 20e6


def second_order_step(q, change=0.026, level=0.9, fn=2.0e6, points=40001):
    """A second-order low-pass's step response from STEP_AT, on a record from 0 to STEP_END."""
    time = np.linspace(0, STEP_END, points)
    zeta = 1 / (2 * q)
    omega = 2 * np.pi * fn
    damped = omega * np.sqrt(1 - zeta**2)
    after = np.clip(time - STEP_AT, 0, None)
    unit = 1 - np.exp(-zeta * omega * after) * (
        np.cos(damped * after) + zeta * omega / damped * np.sin(damped * after))
    return time, level + change * unit


def decaying_tone(time, amplitude, frequency, start=STEP_AT, decay=100e-9):
    after = np.clip(time - start, 0, None)
    return amplitude * np.exp(-after / decay) * np.sin(2 * np.pi * frequency * after)


@pytest.mark.parametrize("q, expected", [(1 / np.sqrt(2), 4.32), (1.0, 16.30)])
@pytest.mark.parametrize("change", [0.026, -0.026])
def test_overshoot_of_second_order_steps(q, expected, change):
    time, signal = second_order_step(q, change)
    zeta = 1 / (2 * q)
    exact = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))
    assert exact == pytest.approx(expected, abs=0.01)
    assert measure.step_overshoot_pct(time, signal, STEP_AT, STEP_END) == pytest.approx(exact, abs=0.02)


def test_overshoot_of_a_damped_step_reads_zero():
    time, signal = second_order_step(0.5 + 1e-6)
    assert measure.step_overshoot_pct(time, signal, STEP_AT, STEP_END) == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("change", [0.026, -0.026])
def test_ring_above_the_corner_is_picked_up(change):
    time, signal = second_order_step(1 / np.sqrt(2), change)
    quiet = measure.ring_pct(time, signal, STEP_AT, STEP_END, CORNER_HZ)
    assert quiet < 0.3

    ringing = signal + decaying_tone(time, 0.02 * abs(change), 60e6)
    assert measure.ring_pct(time, ringing, STEP_AT, STEP_END, CORNER_HZ) == pytest.approx(2.0, abs=0.2)
    assert measure.step_overshoot_pct(time, ringing, STEP_AT, STEP_END) > 4.32

    slow = signal + decaying_tone(time, 0.02 * abs(change), 5e6, decay=300e-9)
    assert measure.ring_pct(time, slow, STEP_AT, STEP_END, CORNER_HZ) < 0.3


def test_supply_kick_figures():
    time = np.linspace(0, STEP_END, 40001)
    quiet = np.full_like(time, 0.9)
    assert measure.largest_deviation(time, quiet, STEP_AT, STEP_END) == pytest.approx(0, abs=1e-12)
    assert measure.high_frequency_residual(time, quiet, STEP_AT, STEP_END, CORNER_HZ) == pytest.approx(0, abs=1e-12)

    kick = decaying_tone(time, 3e-3, 60e6)
    peak = np.max(np.abs(kick))
    assert measure.largest_deviation(time, quiet - kick, STEP_AT, STEP_END) == pytest.approx(peak, rel=1e-3)
    assert measure.high_frequency_residual(time, quiet - kick, STEP_AT, STEP_END, CORNER_HZ) == pytest.approx(
        peak, rel=0.05)

    slow = quiet + decaying_tone(time, 3e-3, 2e6, decay=1e-6)
    assert measure.largest_deviation(time, slow, STEP_AT, STEP_END) > 2e-3
    assert measure.high_frequency_residual(time, slow, STEP_AT, STEP_END, CORNER_HZ) < 0.1e-3


def garbled_steps():
    time, signal = second_order_step(1 / np.sqrt(2))
    broken = signal.copy()
    broken[20000] = np.nan
    unsettled = signal + decaying_tone(time, 0.01, 1e6, decay=10e-6)
    flat = np.full_like(time, 0.9)
    return {
        "empty": (np.array([]), np.array([]), STEP_AT, STEP_END),
        "lengths": (time, signal[:-1], STEP_AT, STEP_END),
        "nan": (time, broken, STEP_AT, STEP_END),
        "unsettled": (time, unsettled, STEP_AT, STEP_END),
        "flat": (time, flat, STEP_AT, STEP_END),
        "reversed": (time, signal, STEP_END, STEP_AT),
        "past the end": (time, signal, STEP_AT, 2 * STEP_END),
        "no baseline": (time, signal, 0.05e-6, STEP_END),
    }


@pytest.mark.parametrize("case", list(garbled_steps()))
def test_step_figures_refuse_garbled_records(case):
    time, signal, start, stop = garbled_steps()[case]
    with pytest.raises(measure.MeasureError):
        measure.step_overshoot_pct(time, signal, start, stop)
    with pytest.raises(measure.MeasureError):
        measure.ring_pct(time, signal, start, stop, CORNER_HZ)


@pytest.mark.parametrize("case", ["empty", "lengths", "nan", "reversed", "past the end", "no baseline"])
def test_supply_figures_refuse_garbled_records(case):
    time, signal, start, stop = garbled_steps()[case]
    with pytest.raises(measure.MeasureError):
        measure.largest_deviation(time, signal, start, stop)
    with pytest.raises(measure.MeasureError):
        measure.high_frequency_residual(time, signal, start, stop, CORNER_HZ)


def test_residual_needs_a_corner():
    time, signal = second_order_step(1 / np.sqrt(2))
    for corner in (0, -CORNER_HZ, np.nan):
        with pytest.raises(measure.MeasureError):
            measure.high_frequency_residual(time, signal, STEP_AT, STEP_END, corner)


# simulator output files

def test_wrdata_complex_and_real(tmp_path):
    folder = simulate("rc_lowpass.sp", tmp_path)
    data = read_wrdata(folder / "ac.txt")
    assert np.iscomplexobj(data["v(out)"])
    assert data["frequency"][0] == pytest.approx(100)


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(DataError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("name, text", [
    ("garbled", " frequency v(out) v(out)\n 1.0 0.5 0.1\n 2.0 nonsense 0.2\n"),
    ("short", " frequency v(out) v(out)\n 1.0 0.5\n"),
    ("headless", " 1.0 0.5 0.1\n 2.0 0.4 0.2\n"),
    ("empty", ""),
])
def test_wrdata_garbled_fails(tmp_path, name, text):
    path = tmp_path / f"{name}.txt"
    path.write_text(text)
    with pytest.raises(DataError):
        read_wrdata(path)


def test_noise_device_totals():
    totals = {
        "onoise_total": np.array([3.0]),
        "onoise_total_r.xdut.xr.rbody": np.array([2.0]),
        "onoise_total_r.xdut.xr.rbody_thermal": np.array([2.0]),
        "onoise_total_r.xdut.xr.rbody_1overf": np.array([0.0]),
        "onoise_total.m.xdut.xm1.msky130_fd_pr__nfet_01v8": np.array([1.0]),
        "onoise_total.m.xdut.xm1.msky130_fd_pr__nfet_01v8.id": np.array([0.9]),
        "onoise_total.m.xdut.xm1.msky130_fd_pr__nfet_01v8.1overf": np.array([0.4]),
    }
    assert _device_totals(totals) == {"r.xdut.xr.rbody": 2.0, "m.xdut.xm1.msky130_fd_pr__nfet_01v8": 1.0}


# bench decks

def test_kick_goes_into_a_net_of_the_filter():
    text = parent_cells(kick="ikick VSS n1 dc 0")
    filter_part = text[text.lower().index(".subckt athryx_lpf"):]
    assert "ikick VSS n1 dc 0" in filter_part[:filter_part.lower().index(".ends")]
    with pytest.raises(SimulationError):
        parent_cells(kick="ikick VSS n9 dc 0")


# supply rejection

def test_supply_gain_of_a_known_resonance(tmp_path):
    folder = simulate("supply.sp", tmp_path)
    data = read_wrdata(folder / "psrr.txt")
    freq, gain = data["frequency"], data["v(out)"] / data["v(vdd)"]
    inductor, capacitor = 10e-6, 2.533029591e-9
    for target in (1e3, 100e3, 1e6, 10e6):
        omega = 2 * np.pi * target
        exact = 100 / abs(1000 + 1j * omega * inductor + 1 / (1j * omega * capacitor))
        assert measure.gain_db(freq, gain, target) == pytest.approx(20 * np.log10(exact), abs=0.01)
    worst_hz, worst_db = measure.largest_gain(freq, gain)
    assert worst_hz == pytest.approx(1e6, rel=1e-6)
    assert worst_db == pytest.approx(-20.0, abs=0.01)


def test_largest_gain_takes_the_peak_wherever_it_lies():
    freq = np.logspace(3, 8, 251)
    falling = 1 / (1 + 1j * freq / 1e5)
    assert measure.largest_gain(freq, falling) == (pytest.approx(1e3), pytest.approx(0.0, abs=0.01))
    rising = 0.1 * (1j * freq / 1e7) / (1 + 1j * freq / 1e7)
    worst_hz, worst_db = measure.largest_gain(freq, rising)
    assert worst_hz == pytest.approx(1e8)
    assert worst_db == pytest.approx(-20 - 10 * np.log10(1.01), abs=0.01)
    broken = falling.copy()
    broken[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.largest_gain(freq, broken)


def test_psrr_deck_rings_the_supply_then_vcm():
    lines = (ROOT / "benches" / "filter_psrr.sp").read_text().lower().splitlines()
    sources = {line.split()[0]: line for line in lines if line.startswith("v")}
    assert "ac 1" in sources["vsupply"] and "ac 0" in sources["vcommon"]
    assert all(" ac" not in line for name, line in sources.items() if name not in ("vsupply", "vcommon"))
    control = lines[lines.index(".control"):lines.index(".endc")]
    sweeps = [number for number, line in enumerate(control) if line.startswith("ac ")]
    assert len(sweeps) == 2
    between = control[sweeps[0]:sweeps[1]]
    assert "alter vsupply ac = 0" in between and "alter vcommon ac = 1" in between
    assert control[sweeps[0] + 1] == "wrdata filter_psrr.txt v(out) v(vdd)"
    assert control[sweeps[1] + 1] == "wrdata filter_psrr_vcm.txt v(out) v(vcm)"


# output offset

def test_offset_of_a_known_follower(tmp_path):
    folder = simulate("offset.sp", tmp_path)
    for name, expected in (("offset.txt", 3e-3), ("offset_negative.txt", -2.5e-3)):
        data = read_wrdata(folder / name)
        assert measure.dc_offset(data["v(out)"], data["v(in)"]) == pytest.approx(expected, abs=1e-9)


def test_offset_needs_one_operating_point(tmp_path):
    folder = simulate("offset.sp", tmp_path)
    data = read_wrdata(folder / "offset_sweep.txt")
    with pytest.raises(measure.MeasureError):
        measure.dc_offset(data["v(out)"], data["v(in)"])
    with pytest.raises(measure.MeasureError):
        measure.dc_offset([np.nan], [0.9])
    with pytest.raises(DataError):
        read_wrdata(folder / "missing.txt")


# distortion against swing

def test_swing_point_of_a_square_law():
    """out = A sin + k (A sin)^2 has a second harmonic of k A^2 / 2, so HD2 = 20 log(k A / 2)."""
    time = np.linspace(0, 25e-6, 25001)
    k = 0.05
    found = []
    for amplitude in (0.05, 0.1, 0.2, 0.4):
        tone = amplitude * np.sin(2 * np.pi * 200e3 * time)
        swing, thd, orders = distortion.swing_point(time, 0.9 + tone + k * tone**2)
        assert swing == pytest.approx(2 * amplitude, rel=1e-4)
        assert orders[0] == pytest.approx(20 * np.log10(k * amplitude / 2), abs=0.01)
        assert thd == pytest.approx(orders[0], abs=0.01)
        assert max(orders[1:]) < orders[0] - 60
        found.append(thd)
    assert np.diff(found) == pytest.approx([6.02] * 3, abs=0.02)


def test_swing_point_needs_four_periods():
    time = np.linspace(0, 15e-6, 15001)
    with pytest.raises(measure.MeasureError):
        distortion.swing_point(time, 0.1 * np.sin(2 * np.pi * 200e3 * time))


def test_class_a_limit_from_known_currents():
    point = {"r_ccii1": 2000.0, "r_ccii2": 1000.0, "r_ccii3": 2500.0, "r_sample": 100.0,
             "ibb_ccii1": 10e-6, "ibb_ccii2": 15e-6, "ibb_ccii3": 10e-6, "i_buffer": 125e-6}
    tone = {"v(out)": 0.5 + 0j, "v(vcm)": 0j, "v(sample)": 0.49 + 0j,
            "v(xdut.xintegrator1.x)": 0.5 + 0j, "v(xdut.xintegrator2.x)": 0.3 + 0.4j,
            "v(xdut.xinvamp.x)": 0j}
    stages = distortion.stage_currents(point, tone)
    assert stages["ccii1"] == (pytest.approx(112e-6), pytest.approx(500e-6))
    assert stages["ccii2"] == (pytest.approx(168e-6), pytest.approx(1e-3))
    assert stages["ccii3"] == (pytest.approx(112e-6), pytest.approx(400e-6))
    assert stages["buffer"] == (pytest.approx(125e-6), pytest.approx(600e-6))
    limits = {name: measure.class_a_limit_vpp(*currents) for name, currents in stages.items()}
    assert limits["ccii2"] == pytest.approx(0.336)
    assert min(limits, key=limits.get) == "ccii2"
    with pytest.raises(measure.MeasureError):
        measure.class_a_limit_vpp(112e-6, 0.0)
    with pytest.raises(measure.MeasureError):
        distortion.stage_currents(point, dict(tone, **{"v(out)": 0j}))


def test_vcm_current_is_its_voltage_across_the_source_resistor():
    tone = {"v(out)": 0.3 + 0.4j, "v(vcm)": 0.006 - 0.008j}
    assert distortion.vcm_current(tone) == pytest.approx(0.01 / 10 / 0.5)
    with pytest.raises(measure.MeasureError):
        distortion.vcm_current(dict(tone, **{"v(out)": 0j}))
