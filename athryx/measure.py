"""Figures of merit taken from simulated responses.

Frequencies are in hertz, impedances in ohms and responses complex unless a
name says otherwise. Every function raises MeasureError where the data cannot
give the figure, so that a bench fails instead of printing a guess.
"""

import numpy as np
from scipy.signal import butter, sosfiltfilt


GRID_POINTS = 20000


class MeasureError(ValueError):
    """The data does not contain what the figure needs."""


def _checked(freq, *responses):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise MeasureError("need a sweep of at least two frequencies")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    arrays = [np.asarray(r) for r in responses]
    for array in arrays:
        if array.shape != freq.shape:
            raise MeasureError("response and frequency lengths differ")
        if not np.all(np.isfinite(array)):
            raise MeasureError("response holds a value that is not finite")
    return (freq, *arrays)


def at_frequency(freq, response, target):
    """A complex response at one frequency, interpolated in log frequency."""
    freq, response = _checked(freq, response)
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep")
    logf = np.log10(freq)
    magnitude = np.interp(np.log10(target), logf, np.log(np.abs(response)))
    phase = np.interp(np.log10(target), logf, np.unwrap(np.angle(response)))
    return np.exp(magnitude + 1j * phase)


def gain_db(freq, response, target):
    return 20 * np.log10(abs(at_frequency(freq, response, target)))


def cutoff(freq, response, drop_db=3.0103):
    """First frequency where the gain falls drop_db below its value at the sweep's start."""
    freq, response = _checked(freq, response)
    level = 20 * np.log10(np.abs(response))
    relative = level - level[0]
    below = np.nonzero(relative <= -drop_db)[0]
    if below.size == 0:
        raise MeasureError("the response never falls by 3 dB inside the sweep")
    index = below[0]
    if index == 0:
        raise MeasureError("the response starts below its own reference")
    logf = np.log10(freq[index - 1 : index + 1])
    span = relative[index - 1 : index + 1]
    fraction = (-drop_db - span[0]) / (span[1] - span[0])
    return 10 ** (logf[0] + fraction * (logf[1] - logf[0]))


def butterworth_deviation_db(freq, response, fc, low=100e3, high=2e6):
    """Largest gain error against a second-order Butterworth scaled to fc, low to high.

    Gains are taken relative to the sweep's first point, as for the cutoff.
    """
    freq, response = _checked(freq, response)
    if fc <= 0:
        raise MeasureError("cutoff must be positive")
    if freq[0] > low or freq[-1] < high:
        raise MeasureError("the sweep does not span the band compared")
    band = (freq >= low) & (freq <= high)
    level = 20 * np.log10(np.abs(response))
    relative = level[band] - level[0]
    ideal = -10 * np.log10(1 + (freq[band] / fc) ** 4)
    return float(np.max(np.abs(relative - ideal)))


def x_impedance(total, resistor):
    """Zx from the impedance at X with R in place and from R alone.

    R is taken off as a complex parallel admittance, so its own capacitance to
    the substrate leaves the result too.
    """
    total = np.asarray(total, dtype=complex)
    resistor = np.asarray(resistor, dtype=complex)
    admittance = 1 / total - 1 / resistor
    if np.any(admittance == 0):
        raise MeasureError("the conveyor adds no admittance to R")
    return 1 / admittance


def tian_loop_gain(v_run1, i_run1, v_run2, i_run2):
    """Loop gain from Tian's two injections, positive for negative feedback.

    The probe is a voltage source from the amplifier-input side A (+) to the
    driven side B, and a current source into A. Run 1 drives the voltage source,
    run 2 the current source; each gives v(A) and the source's current.
    """
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v_run1, i_run1, v_run2, i_run2))
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(freq, loop_gain):
    """Unity-gain frequency and phase margin of a loop gain.

    Every crossing of 1 going down counts, and the one with the least margin is
    returned. A follower measured inside the filter sees the outer loop too, so
    its loop gain can start below 1 and rise through 1 near the filter's cutoff;
    rising crossings carry no margin. The phase is taken in (-360, 0] degrees.
    """
    freq, loop_gain = _checked(freq, loop_gain)
    magnitude = np.abs(loop_gain)
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if crossings.size == 0:
        raise MeasureError("loop gain never falls through 1 inside the sweep")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    worst = None
    for index in crossings:
        logf = np.log10(freq[index : index + 2])
        logm = np.log10(magnitude[index : index + 2])
        fraction = logm[0] / (logm[0] - logm[1])
        ugf = 10 ** (logf[0] + fraction * (logf[1] - logf[0]))
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        angle -= 360.0 * np.ceil(angle / 360.0)
        margin = 180.0 + angle
        if worst is None or margin < worst[1]:
            worst = (ugf, margin)
    return worst


def _transient(time, signal):
    """A transient record as float arrays, refused when it cannot be measured."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 16:
        raise MeasureError("need matching time and signal arrays")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(signal)):
        raise MeasureError("time must rise and the signal be finite")
    return time, signal


def harmonics(time, signal, fundamental, count=5, periods=None):
    """Amplitudes of harmonics 1 to count over the last whole periods of a transient.

    The record is resampled on a uniform grid, and each harmonic is projected
    on its sine and cosine, so the window holds a whole number of periods.
    """
    time, signal = _transient(time, signal)
    period = 1.0 / fundamental
    available = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    if periods is None:
        periods = available
    if periods < 1 or periods > available:
        raise MeasureError(f"the record holds {available} whole periods, {periods} asked")
    points = 64 * count * periods
    start = time[-1] - periods * period
    grid = start + np.arange(points) * (periods * period / points)
    samples = np.interp(grid, time, signal)
    phase = 2 * np.pi * fundamental * (grid - start)
    amplitudes = []
    for order in range(1, count + 1):
        cosine = 2 * np.mean(samples * np.cos(order * phase))
        sine = 2 * np.mean(samples * np.sin(order * phase))
        amplitudes.append(np.hypot(cosine, sine))
    return np.array(amplitudes)


def tone(time, signal, frequency, window):
    """Amplitude of one tone over the last window of a transient.

    The window must hold whole periods of every tone present, so that they do
    not leak into each other.
    """
    time, signal = _transient(time, signal)
    if window <= 0 or time[-1] - time[0] < window * (1 - 1e-9):
        raise MeasureError("the record is shorter than the window")
    points = max(4096, int(64 * frequency * window))
    start = time[-1] - window
    grid = start + np.arange(points) * (window / points)
    samples = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * (grid - start)
    return np.hypot(2 * np.mean(samples * np.cos(phase)), 2 * np.mean(samples * np.sin(phase)))


def thd_db(amplitudes):
    """Total harmonic distortion from harmonic amplitudes, the fundamental first."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size < 2 or amplitudes[0] <= 0:
        raise MeasureError("need a fundamental and at least one harmonic")
    return 10 * np.log10(np.sum(amplitudes[1:] ** 2) / amplitudes[0] ** 2)


def best_code(cutoffs, target):
    """The trim code whose cutoff lies nearest the target; a tie goes to the lower code.

    cutoffs maps each code to its cutoff, or to None where the response gave none.
    """
    if not cutoffs:
        raise MeasureError("no trim code was measured")
    usable = {code: fc for code, fc in cutoffs.items() if fc is not None and np.isfinite(fc)}
    if not usable:
        raise MeasureError("no trim code gave a cutoff")
    return min(usable, key=lambda code: (abs(usable[code] - target), code))


def model_cutoff_error_pct(transistor_cutoffs, model_cutoffs, target):
    """Cutoff error of the model against the transistors, in percent.

    Both are taken at the transistors' best code. Comparing each at its own best
    code would add a whole trim step wherever the two pick neighbouring codes.
    """
    code = best_code(transistor_cutoffs, target)
    model = model_cutoffs.get(code)
    if model is None or not np.isfinite(model):
        raise MeasureError(f"the model gave no cutoff at code {code}")
    return 100 * abs(model - transistor_cutoffs[code]) / transistor_cutoffs[code]


def _window(time, signal, start, stop, step):
    """The record on a uniform grid from a tenth of the window before start up to stop.

    The part before start is the baseline, and the last tenth up to stop is
    where the step has settled.
    """
    time, signal = _transient(time, signal)
    if not start < stop:
        raise MeasureError("the window must end after the step")
    before = start - 0.1 * (stop - start)
    slack = 1e-6 * (stop - start)
    if time[0] > before + slack or time[-1] < stop - slack:
        raise MeasureError("the record does not span the baseline and the window")
    grid = np.arange(before, stop + step / 2, step)
    if grid.size < 64:
        raise MeasureError("the window holds too few points")
    return grid, np.interp(grid, time, signal)


def _record_points(time, signal, start, stop):
    """The record's own points from start to stop, where a peak between grid points stays whole."""
    time, signal = _transient(time, signal)
    return signal[(time >= start) & (time <= stop)]


def _step_levels(grid, samples, start, stop):
    """Baseline before the step, final level over the window's last tenth, and the change."""
    baseline_part = samples[grid < start]
    tail = samples[grid >= stop - 0.1 * (stop - start)]
    baseline = np.mean(baseline_part)
    final = np.mean(tail)
    change = final - baseline
    floor = max(10 * np.ptp(baseline_part), 1e-6 * max(abs(baseline), abs(final)))
    if abs(change) <= floor:
        raise MeasureError("no step stands out of the baseline")
    if np.ptp(tail) > 0.01 * abs(change):
        raise MeasureError("the response has not settled before the window ends")
    return baseline, final, change


def step_overshoot_pct(time, signal, start, stop):
    """Overshoot of a step response past its final level, in percent of the change.

    The step is applied at start, and the response must settle before stop. A
    response that never passes its final level reads 0.
    """
    grid, samples = _window(time, signal, start, stop, (stop - start) / GRID_POINTS)
    _, final, change = _step_levels(grid, samples, start, stop)
    after = np.concatenate([samples[grid >= start], _record_points(time, signal, start, stop)])
    excess = np.max((after - final) * np.sign(change))
    return 100 * max(excess, 0.0) / abs(change)


def high_frequency_residual(time, signal, start, stop, corner):
    """Largest part of a transient above corner hertz, from the baseline to stop.

    A fourth-order Butterworth high-pass runs forward and backward, so the
    residual keeps its timing, is halved at corner and passes whole from about
    1.5 corner up.
    """
    if not corner > 0:
        raise MeasureError("the corner must be a positive frequency")
    step = min(1 / (100 * corner), (stop - start) / GRID_POINTS)
    grid, samples = _window(time, signal, start, stop, step)
    sections = butter(4, corner, "highpass", fs=1 / step, output="sos")
    residual = sosfiltfilt(sections, samples - samples[0])
    return float(np.max(np.abs(residual)))


def ring_pct(time, signal, start, stop, corner):
    """The residual above corner hertz after a step, in percent of the step's change."""
    grid, samples = _window(time, signal, start, stop, (stop - start) / GRID_POINTS)
    _, _, change = _step_levels(grid, samples, start, stop)
    return 100 * high_frequency_residual(time, signal, start, stop, corner) / abs(change)


def largest_deviation(time, signal, start, stop):
    """Largest distance of a transient from its level before start, from start to stop."""
    grid, samples = _window(time, signal, start, stop, (stop - start) / GRID_POINTS)
    baseline = np.mean(samples[grid < start])
    after = np.concatenate([samples[grid >= start], _record_points(time, signal, start, stop)])
    return float(np.max(np.abs(after - baseline)))


def largest_gain(freq, response):
    """Frequency and gain in dB of the largest |response| over the sweep."""
    freq, response = _checked(freq, response)
    level = 20 * np.log10(np.abs(response))
    index = int(np.argmax(level))
    return float(freq[index]), float(level[index])


def dc_offset(output, reference):
    """output - reference at one operating point."""
    values = [np.asarray(vector, dtype=float).ravel() for vector in (output, reference)]
    if any(value.size != 1 for value in values):
        raise MeasureError("an operating point holds exactly one value of each node")
    if not all(np.isfinite(value[0]) for value in values):
        raise MeasureError("an operating-point value is not finite")
    return float(values[0][0] - values[1][0])


def class_a_limit_vpp(standing, signal_per_volt):
    """Output swing, peak to peak, at which a stage's signal current reaches its standing current.

    signal_per_volt is the stage's peak signal current for 1 V of peak output.
    """
    if not standing > 0:
        raise MeasureError("the standing current must be positive")
    if not signal_per_volt > 0 or not np.isfinite(signal_per_volt):
        raise MeasureError("the stage carries no signal current")
    return 2 * standing / signal_per_volt


def held_samples(time, clock, held, offset):
    """Instants and values of held at offset seconds from every falling edge of a track clock.

    An edge is where the clock falls through the middle of its swing, interpolated between
    the record's points, and a negative offset reads before it. An instant outside the
    record gives no sample.
    """
    time, clock = _transient(time, clock)
    _, held = _transient(time, held)
    if not np.isfinite(offset):
        raise MeasureError("the offset from the edge must be finite")
    low, high = np.min(clock), np.max(clock)
    if high - low <= 1e-3 * max(abs(high), abs(low), 1.0):
        raise MeasureError("the track clock never toggles")
    level = (low + high) / 2
    above = clock > level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (clock[falls] - level) / (clock[falls] - clock[falls + 1])
    instants = time[falls] + fraction * (time[falls + 1] - time[falls]) + offset
    instants = instants[(instants >= time[0]) & (instants <= time[-1])]
    if instants.size == 0:
        raise MeasureError("no track ends inside the record")
    return instants, np.interp(instants, time, held)


def values_at(time, signal, instants):
    """A transient's values at the given instants, each inside the record."""
    time, signal = _transient(time, signal)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or not np.all(np.isfinite(instants)):
        raise MeasureError("no instants to read")
    if np.min(instants) < time[0] or np.max(instants) > time[-1]:
        raise MeasureError("an instant lies outside the record")
    return np.interp(instants, time, signal)


def sampled_tone(instants, samples, frequency):
    """Amplitude and SINAD in dB of a tone in uniform, coherent samples.

    The record must hold a whole number of tone periods with every sample at its own
    phase, so that the harmonics and the rest fall apart from the tone. The tone and the
    dc level are fitted by least squares, and everything else counts as noise and distortion.
    """
    instants = np.asarray(instants, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if instants.ndim != 1 or instants.shape != samples.shape or instants.size < 8:
        raise MeasureError("need at least 8 samples, each with its instant")
    if not (np.all(np.isfinite(instants)) and np.all(np.isfinite(samples))):
        raise MeasureError("a sample or an instant is not finite")
    steps = np.diff(instants)
    step = np.mean(steps)
    if not step > 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise MeasureError("the samples are not evenly spaced")
    count = instants.size
    cycles = frequency * count * step
    whole = int(round(cycles))
    if whole < 1 or abs(cycles - whole) > 1e-3:
        raise MeasureError(f"the record holds {cycles:.4g} tone periods, not a whole number")
    if 2 * whole >= count:
        raise MeasureError("the tone lies at or above half the sample rate")
    if np.gcd(whole, count) != 1:
        raise MeasureError(f"{count} samples over {whole} periods repeat their phases")
    phase = 2 * np.pi * frequency * (instants - instants[0])
    basis = np.column_stack([np.ones(count), np.cos(phase), np.sin(phase)])
    weights, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ weights
    amplitude = np.hypot(weights[1], weights[2])
    if amplitude <= 1e-9 * np.max(np.abs(samples)):
        raise MeasureError("the samples hold no tone")
    error_power = np.mean(residual**2)
    if error_power <= 1e-20 * amplitude**2:
        raise MeasureError("the samples hold nothing besides the tone, to rounding")
    return float(amplitude), float(10 * np.log10(amplitude**2 / 2 / error_power))
