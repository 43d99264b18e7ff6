"""Whole-filter benches: python3 -m athryx.benches BENCH.

Each bench runs its deck in benches/ (filter_overload runs filter_thd.sp) and
measures from the deck's wrdata files. Where a bench needs the best trim code,
it first finds it itself with filter_ac.sp, because benches share no results.
Figures go to standard output as "name = value"; everything else goes to the
run folder.
"""

import sys

import numpy as np

from . import measure
from .deck import (CONTROL_SETTINGS, KICK_SECONDS, LOOP_PROBES, Corner, SimulationError, bench_text, probe_path,
                   run)
from .spicedata import read_wrdata, vector

TARGET_HZ = 2.0e6
CODES = range(8)
NOMINAL_CODE = 3
AC_SWEEP = "ac dec 50 1k 100meg"
BREAK_OFFSET_LIMIT = 1e-6
OUTER_LOOP_SHARE_LIMIT = 0.05
TONE_HZ = 200e3
STOP_TONE_HZ = 10e6
SUPPLY_STEP_VOLTS = 0.05
SUPPLY_STEP_SECONDS = 4e-6
KICK_STOP_SECONDS = 7e-6
RING_CORNER_HZ = 20e6
# the deck writes the noise totals only, and the datasheet plots the density too
NOISE_SPECTRUM = "setplot previous\nwrdata filter_noise_spectrum.txt onoise_spectrum"
PSRR_POINTS = {"1k": 1e3, "100k": 100e3, "1m": 1e6, "10m": 10e6, "100m": 100e6}
# adc input: the capacitor's voltage 1 ns before each track clock falls through mid-swing,
# ahead of the switch's own charge injection, over one tone period at 10 MS/s
SAMPLE_OFFSET_SECONDS = -1e-9
SAMPLE_COUNT = 50
SETTLE_SECONDS = 1e-6
ADC_ELEMENTS = ("xtrack_n", "xtrack_p", "xreset_n", "vtrack", "vtrack_bar", "vreset", "rtrack", "rtrack_bar",
                "rreset", "cw_track", "cw_track_bar", "cw_reset", "radc_common")


def figure(name, value):
    print(f"{name} = {value:.6g}")


def responses(files):
    """Complex IN-to-OUT response of every code's AC file."""
    result = {}
    for code, path in files.items():
        data = read_wrdata(path)
        result[code] = (vector(data, "frequency", path),
                        vector(data, "v(out)", path) / vector(data, "v(in)", path))
    return result


def cutoffs(response_by_code):
    found = {}
    for code, (freq, response) in response_by_code.items():
        try:
            found[code] = measure.cutoff(freq, response)
        except measure.MeasureError:
            found[code] = None
    return found


def search_control():
    """An AC at every trim code in one ngspice run.

    alterparam and reset rebuild the circuit at each code, and a mismatch
    sample stays the same across them.
    """
    control = [CONTROL_SETTINGS]
    for code in CODES:
        control += [f"alterparam code={code}", "reset", AC_SWEEP,
                    f"wrdata ac_code{code}.txt v(out) v(in)", "destroy all"]
    return "\n".join(control)


def search(corner, bench, netlist=None, parents=None):
    """Run the trim search and return the best code, every code's cutoff and response.

    netlist and parents go to bench_text, so that the model filter can be searched too.
    """
    text = bench_text("filter_ac", corner, control=search_control(), netlist=netlist, parents=parents)
    run(corner, f"{bench}_search", text)
    response_by_code = responses({code: corner.folder / f"ac_code{code}.txt" for code in CODES})
    fc_by_code = cutoffs(response_by_code)
    for code, fc in fc_by_code.items():
        if fc is None:
            print(f"code {code}: no cutoff inside the sweep")
    best = measure.best_code(fc_by_code, TARGET_HZ)
    return best, fc_by_code, response_by_code


def filter_ac(corner):
    best, fc_by_code, _ = search(corner, "filter_ac")
    (path,) = run(corner, "filter_ac", bench_text("filter_ac", corner, code=best))
    freq, response = responses({best: path})[best]
    fc = measure.cutoff(freq, response)
    for code, fc_code in fc_by_code.items():
        if fc_code is not None:
            figure(f"fc_code{code}_mhz", fc_code / 1e6)
    figure("best_code", best)
    figure("fc_mhz", fc / 1e6)
    figure("gain_100k_db", measure.gain_db(freq, response, 100e3))
    figure("butterworth_deviation_db", measure.butterworth_deviation_db(freq, response, fc))


def filter_noise(corner):
    best, _, _ = search(corner, "filter_noise")
    text = bench_text("filter_noise", corner, code=best, after=NOISE_SPECTRUM)
    path, _ = run(corner, "filter_noise", text)
    totals = read_wrdata(path)
    total = vector(totals, "onoise_total", path)[0]
    figure("best_code", best)
    figure("vn_uvrms", total * 1e6)
    for name, share in noise_contributors(totals):
        print(f"contributor {name}: {share * 1e6:.2f} uVrms")
    for block, share in noise_by_block(totals):
        print(f"block {block}: {share * 1e6:.2f} uVrms")


def _device_totals(totals):
    """Each device's integrated output noise.

    ngspice writes onoise_total_DEVICE or onoise_total.DEVICE, and one more vector
    for each of the device's noise sources with _SOURCE or .SOURCE added, so a
    device total is a name that others extend.
    """
    names = [name for name in totals if name.startswith(("onoise_total_", "onoise_total."))]
    devices = [name for name in names
               if any(other.startswith((name + "_", name + ".")) for other in names)]
    return {name[len("onoise_total_"):]: float(totals[name][0]) for name in devices}


def noise_contributors(totals, count=8):
    ranked = sorted(_device_totals(totals).items(), key=lambda item: -item[1])
    return ranked[:count]


def noise_by_block(totals):
    """Output noise summed in power over the dut's blocks, and over the parts of each parent."""
    blocks = {}
    for name, value in _device_totals(totals).items():
        parts = name.split(".")
        if len(parts) > 3 and parts[1] == "xdut":
            block = parts[2]
            if block.startswith(("xintegrator", "xinvamp")):
                block += "." + parts[3]
        else:
            block = "bench " + name
        blocks[block] = blocks.get(block, 0.0) + value ** 2
    return sorted(((block, np.sqrt(power)) for block, power in blocks.items()),
                  key=lambda item: -item[1])


def tone_gain(corner, name):
    """The best trim code, printed, and the filter's gain at the tone there."""
    best, _, response_by_code = search(corner, name)
    freq, response = response_by_code[best]
    figure("best_code", best)
    return best, abs(measure.at_frequency(freq, response, TONE_HZ))


def tone_run(corner, name, code, tone):
    """Time and OUT of filter_thd.sp at the code, with the tone's peak at IN."""
    text = bench_text("filter_thd", corner, code=code, params={"tone": tone})
    (path,) = run(corner, name, text)
    data = read_wrdata(path)
    return vector(data, "time", path), vector(data, "v(out)", path)


def tone_at_out(corner, name, out_peak):
    """Harmonic amplitudes at OUT with a 200 kHz tone of out_peak there, at the best trim code.

    Both tone benches run filter_thd.sp, with its tone set from the best code's gain.
    """
    best, gain = tone_gain(corner, name)
    return measure.harmonics(*tone_run(corner, name, best, out_peak / gain), TONE_HZ, count=5, periods=4)


def filter_thd(corner):
    """THD with 0.4 Vpp at OUT, each harmonic printed apart."""
    amplitudes = tone_at_out(corner, "filter_thd", 0.2)
    figure("out_vpp", 2 * amplitudes[0])
    figure("thd_db", measure.thd_db(amplitudes))
    for order in range(2, 6):
        figure(f"hd{order}_db", 20 * np.log10(amplitudes[order - 1] / amplitudes[0]))


def filter_overload(corner):
    """THD with 0.44 Vpp at OUT, 10% past the specified swing, as a check of the class-A stages.

    No row judges it; it runs apart from filter_thd so that the mismatch samples of
    that row do not pay for it.
    """
    overload = tone_at_out(corner, "filter_overload", 0.22)
    figure("overload_out_vpp", 2 * overload[0])
    figure("thd_overload_db", measure.thd_db(overload))


def held_record(path):
    """Instants and values on the sampling capacitor at the end of each track, from a wrdata file."""
    data = read_wrdata(path)
    return measure.held_samples(vector(data, "time", path), vector(data, "v(track)", path),
                                vector(data, "v(sample)", path), SAMPLE_OFFSET_SECONDS)


def static_load(text):
    """filter_sampled.sp with its adc taken out and the 100 ohm joined to the 2 pF: the other decks' load.

    The switches, clocks and the adc's vcm go, so that the run keeps no clock breakpoints.
    """
    lines, removed, joined = [], set(), 0
    for line in text.splitlines():
        tokens = line.split()
        name = tokens[0].lower() if tokens else ""
        if name in ADC_ELEMENTS:
            removed.add(name)
            continue
        if name.startswith("xseries_resistor"):
            if tokens[2] != "series":
                raise SimulationError(f"the series resistor does not end at the switch: {line}")
            line = " ".join(tokens[:2] + ["sample"] + tokens[3:])
            joined += 1
        lines.append(line)
    missing = sorted(set(ADC_ELEMENTS) - removed)
    if missing or joined == 0:
        raise SimulationError(f"filter_sampled.sp lacks the adc elements that the static load removes: {missing}")
    return "\n".join(lines) + "\n"


def sampled_runs(corner, code, tone):
    """Amplitude and SINAD of the samples of the switched and of the static load, by label.

    The static run reads its capacitor at the switched run's instants. It has no kick, so
    it takes filter_thd.sp's 5 ns step.
    """
    params = {"tone": tone}
    (path,) = run(corner, "filter_sampled_switched", bench_text("filter_sampled", corner, code=code, params=params))
    instants, switched = held_record(path.rename(path.with_name("filter_sampled_switched.txt")))
    if instants.size < SAMPLE_COUNT or instants[-SAMPLE_COUNT] < SETTLE_SECONDS:
        raise measure.MeasureError(f"{instants.size} samples, {SAMPLE_COUNT} needed after {SETTLE_SECONDS:g} s")
    instants, switched = instants[-SAMPLE_COUNT:], switched[-SAMPLE_COUNT:]

    control = "\n".join([CONTROL_SETTINGS, "option reltol=1e-4", "save v(sample)",
                         f"tran 5n {instants[-1] + 5e-9:.6g} 0 5n", "wrdata filter_sampled.txt v(sample)"])
    text = static_load(bench_text("filter_sampled", corner, code=code, params=params, control=control))
    (path,) = run(corner, "filter_sampled_static", text)
    path = path.rename(path.with_name("filter_sampled_static.txt"))
    data = read_wrdata(path)
    static = measure.values_at(vector(data, "time", path), vector(data, "v(sample)", path), instants)
    return {"switched": measure.sampled_tone(instants, switched, TONE_HZ),
            "static": measure.sampled_tone(instants, static, TONE_HZ)}


def filter_sampled(corner):
    """SINAD of the samples of a switched 2 pF reset to VCM, against the static load of the other benches.

    Both runs take 0.4 Vpp at OUT with the static load, from the best code's gain.
    """
    best, gain = tone_gain(corner, "filter_sampled")
    tones = sampled_runs(corner, best, 0.2 / gain)
    for label, (amplitude, sinad) in tones.items():
        figure(f"sample_vpp_{label}", 2 * amplitude)
        figure(f"sinad_{label}_db", sinad)
    figure("sinad_loss_db", tones["static"][1] - tones["switched"][1])


def filter_psrr(corner):
    """Gain from VDD to OUT, and from VCM to OUT, each in its own sweep with the rest quiet, best trim code.

    VCM's gain is taken from the VCM pin, behind its 10 ohm.
    """
    best, _, _ = search(corner, "filter_psrr")
    supply, common = run(corner, "filter_psrr", bench_text("filter_psrr", corner, code=best))
    figure("best_code", best)
    for prefix, path, source in (("psrr", supply, "v(vdd)"), ("vcm", common, "v(vcm)")):
        data = read_wrdata(path)
        freq = vector(data, "frequency", path)
        gain = vector(data, "v(out)", path) / vector(data, source, path)
        for label, frequency in PSRR_POINTS.items():
            figure(f"{prefix}_{label}_db", measure.gain_db(freq, gain, frequency))
        worst_hz, worst_db = measure.largest_gain(freq, gain)
        figure(f"{prefix}_worst_db", worst_db)
        figure(f"{prefix}_worst_mhz", worst_hz / 1e6)


def filter_offset(corner):
    """V(OUT) - V(IN) at the operating point with IN at VCM through its 1 kohm.

    The capacitor banks carry no dc current, so the nominal code stands for every code.
    """
    (path,) = run(corner, "filter_offset", bench_text("filter_offset", corner, code=NOMINAL_CODE))
    data = read_wrdata(path)
    figure("offset_mv", 1e3 * measure.dc_offset(vector(data, "v(out)", path), vector(data, "v(in)", path)))


def func(corner):
    best, _, _ = search(corner, "func")
    window = 2 / TONE_HZ
    (path,) = run(corner, "func", bench_text("func", corner, code=best))
    data = read_wrdata(path)
    time = vector(data, "time", path)
    gains = {}
    for label, frequency in (("pass", TONE_HZ), ("stop", STOP_TONE_HZ)):
        output = measure.tone(time, vector(data, "v(out)", path), frequency, window)
        source = measure.tone(time, vector(data, "v(in)", path), frequency, window)
        gains[label] = 20 * np.log10(output / source)
    figure("best_code", best)
    figure("pass_db", gains["pass"])
    figure("stop_db", gains["stop"])


def loops(corner):
    """Each follower's loop gain with its own terminations and the filter's loop opened for ac.

    With CCII2's loop probed open, the filter's loop runs through that conveyor's
    open-loop gain. What leaks through the break is therefore weighed against the
    error at its feedback input, not against X, and it falls to about 1% only from
    1 MHz, where the sweep starts.
    """
    run(corner, "loops", bench_text("loops", corner, code=NOMINAL_CODE))

    # loop break
    path = corner.folder / "loops_op.txt"
    point = read_wrdata(path)
    offset = abs(vector(point, "v(xdut.n1)", path)[0] - vector(point, "v(xdut.y2_break)", path)[0])
    path = corner.folder / "loops_break.txt"
    sweep = read_wrdata(path)
    node, _, _ = probe_path("ccii2")
    share = np.max(np.abs(vector(sweep, "v(xdut.y2_break)", path) / vector(sweep, f"v({node})", path)))
    figure("break_offset_uv", offset * 1e6)
    figure("outer_loop_share_pct", 100 * share)
    if offset > BREAK_OFFSET_LIMIT:
        raise measure.MeasureError(f"the loop break moves CCII2's Y by {offset * 1e6:.3g} uV")
    if share > OUTER_LOOP_SHARE_LIMIT:
        raise measure.MeasureError(f"the filter's loop is not open: {100 * share:.3g}% through the break")

    # follower loops
    for probe in LOOP_PROBES:
        freq, gain = tian_file_pair(corner.folder / f"{probe}_v.txt", corner.folder / f"{probe}_i.txt")
        ugf, margin = measure.phase_margin(freq, gain)
        figure(f"pm_{probe}_deg", margin)
        figure(f"ugf_{probe}_mhz", ugf / 1e6)


def tian_file_pair(voltage_path, current_path):
    """Loop gain from the two files of one probe: v(A) then the probe source's current."""
    runs = []
    for path in (voltage_path, current_path):
        data = read_wrdata(path)
        names = [name for name in data if name not in ("scale", "frequency")]
        if len(names) != 2:
            raise measure.MeasureError(f"{path}: expected v(A) and the probe current, found {names}")
        runs.append((data["frequency"], data[names[0]], data[names[1]]))
    (freq, v1, i1), (freq2, v2, i2) = runs
    if freq.shape != freq2.shape or not np.allclose(freq, freq2):
        raise measure.MeasureError("the two probe runs have different sweeps")
    return freq, measure.tian_loop_gain(v1, i1, v2, i2)


def kick(corner):
    """A current step into N1 and later a VDD step, at the best trim code.

    The step of KICK_AMPS gives about 26 mV at OUT through R3, small signal for
    every stage.
    """
    best, _, _ = search(corner, "kick")
    (path,) = run(corner, "kick", bench_text("kick", corner, code=best))
    data = read_wrdata(path)
    time = vector(data, "time", path)
    out = vector(data, "v(out)", path)
    figure("best_code", best)

    # current step
    window = (KICK_SECONDS, SUPPLY_STEP_SECONDS)
    figure("kick_overshoot_pct", measure.step_overshoot_pct(time, out, *window))
    figure("kick_ring_pct", measure.ring_pct(time, out, *window, RING_CORNER_HZ))

    # supply step
    window = (SUPPLY_STEP_SECONDS, KICK_STOP_SECONDS)
    supply = measure.largest_deviation(time, vector(data, "v(vdd)", path), *window)
    if abs(supply - SUPPLY_STEP_VOLTS) > 0.01 * SUPPLY_STEP_VOLTS:
        raise measure.MeasureError(f"VDD moved by {supply * 1e3:.3g} mV, not by the step")
    figure("supply_ring_mv", 1e3 * measure.largest_deviation(time, out, *window))
    figure("supply_ring_hf_mv",
           1e3 * measure.high_frequency_residual(time, out, *window, RING_CORNER_HZ))


def idle(corner):
    (path,) = run(corner, "idle", bench_text("idle", corner, code=NOMINAL_CODE))
    data = read_wrdata(path)
    time = vector(data, "time", path)
    current = -vector(data, "i(vsupply)", path)
    window = time >= 8e-6
    if np.count_nonzero(window) < 10:
        raise measure.MeasureError("too few points after start-up")
    average = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    figure("idd_ma", average * 1e3)


BENCHES = {
    "filter_ac": filter_ac,
    "filter_noise": filter_noise,
    "filter_thd": filter_thd,
    "filter_overload": filter_overload,
    "filter_psrr": filter_psrr,
    "filter_sampled": filter_sampled,
    "filter_offset": filter_offset,
    "func": func,
    "loops": loops,
    "kick": kick,
    "idle": idle,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m athryx.benches {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = arguments[0]
    BENCHES[name](Corner(name))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
