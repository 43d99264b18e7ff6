"""THD against output amplitude at 200 kHz, and the class-A limit: python3 -m athryx.distortion.

Each amplitude runs filter_thd.sp at the best trim code with its tone set from that code's
gain. The class-A limit comes from filter_ac.sp at the same code: an operating point for
each stage's standing current and an ac point at the tone for its signal current.
"""

import sys

import numpy as np

from . import measure
from .benches import TONE_HZ, figure, tone_gain, tone_run
from .deck import CONTROL_SETTINGS, Corner, bench_text, run
from .spicedata import read_wrdata, vector

OUT_VPP = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)

# a conveyor's x and z sinks carry 11.2 times its ibb at tt (benches/ccii_zx.sp)
STACK_PER_IBB = 11.2

# each conveyor's x resistor as (instance, the node on either side)
RESISTORS = {
    "ccii1": ("xdut.xintegrator1.xr", "v(xdut.xintegrator1.x)", "v(vcm)"),
    "ccii2": ("xdut.xintegrator2.xr", "v(xdut.xintegrator2.x)", "v(vcm)"),
    "ccii3": ("xdut.xinvamp.xr", "v(out)", "v(xdut.xinvamp.x)"),
    "sample": ("xsample_resistor", "v(out)", "v(sample)"),
}
# the benches' VCM source sits behind this ideal resistor and has no ac (benches/filter_ac.sp)
VCM_SOURCE_OHM = 10.0
# the swing at OUT that the specification sets
SPECIFIED_VPP = 0.4
BIAS_OUTPUTS = {"ccii1": "xkb1", "ccii2": "xkb2", "ccii3": "xkb3"}
BUFFER_SOURCE = "@m.xdut.xbuffer.xm10.msky130_fd_pr__pfet_01v8_lvt[id]"


def label(vpp):
    return f"{round(vpp * 1000)}mvpp"


def class_a_control():
    """Resistances and standing currents at the operating point, then node voltages at the tone."""
    lines = [CONTROL_SETTINGS, "op"]
    for name, (instance, _, _) in RESISTORS.items():
        lines.append(f"let r_{name} = @r.{instance}.rbody[resistance] + @r.{instance}.rhead[resistance]")
    for name, device in BIAS_OUTPUTS.items():
        lines.append(f"let ibb_{name} = abs(@m.xdut.xbias.{device}.msky130_fd_pr__pfet_01v8_lvt[id])")
    lines.append(f"let i_buffer = abs({BUFFER_SOURCE})")
    names = [f"r_{name}" for name in RESISTORS] + [f"ibb_{name}" for name in BIAS_OUTPUTS] + ["i_buffer"]
    lines.append("wrdata class_a_op.txt " + " ".join(names))
    nodes = sorted({node for _, *pair in RESISTORS.values() for node in pair})
    lines += [f"ac lin 1 {TONE_HZ:g} {TONE_HZ:g}", "wrdata class_a_ac.txt " + " ".join(nodes)]
    return "\n".join(lines)


def out_peak(tone):
    """Peak output at the tone, the volt that the per-volt currents are taken against."""
    out = abs(tone["v(out)"])
    if not out > 0:
        raise measure.MeasureError("OUT does not move at the tone")
    return out


def stage_currents(point, tone):
    """Standing current and peak signal current per volt of peak output, for each stage.

    point holds the operating-point vectors, tone the complex node voltages at the tone.
    The buffer's output source carries R3's current and the ADC network's.
    """
    def through(name):
        _, high, low = RESISTORS[name]
        return (tone[high] - tone[low]) / point[f"r_{name}"]

    out = out_peak(tone)
    stages = {name: (STACK_PER_IBB * point[f"ibb_{name}"], abs(through(name)) / out)
              for name in BIAS_OUTPUTS}
    stages["buffer"] = (point["i_buffer"], abs(through("ccii3") + through("sample")) / out)
    return stages


def vcm_current(tone):
    """Peak current that the VCM pin returns at the tone, per volt of peak output: R1, R2 and
    RQ return their signal currents through it, read as v(vcm) across the bench's 10 ohm."""
    return abs(tone["v(vcm)"]) / VCM_SOURCE_OHM / out_peak(tone)


def class_a(corner, best):
    text = bench_text("filter_ac", corner, code=best, control=class_a_control())
    op_path, ac_path = run(corner, "class_a", text)
    op_data, ac_data = read_wrdata(op_path), read_wrdata(ac_path)
    point = {name: float(vector(op_data, name, op_path)[0]) for name in op_data if name != "scale"}
    tone = {name: complex(vector(ac_data, name, ac_path)[0]) for name in ac_data
            if name not in ("scale", "frequency")}
    limits = {}
    for stage, (standing, signal) in stage_currents(point, tone).items():
        limits[stage] = measure.class_a_limit_vpp(standing, signal)
        figure(f"standing_{stage}_ua", standing * 1e6)
        figure(f"signal_{stage}_ua_per_v", signal * 1e6)
        figure(f"class_a_{stage}_vpp", limits[stage])
    stage = min(limits, key=limits.get)
    figure("class_a_vpp", limits[stage])
    figure(f"vcm_{label(SPECIFIED_VPP)}_ma", vcm_current(tone) * SPECIFIED_VPP / 2 * 1e3)
    print(f"class-A limit set by {stage}")
    return limits[stage]


def swing_point(time, signal):
    """Swing in Vpp, THD and HD2 to HD5 in dB of a 200 kHz tone over its last four periods."""
    amplitudes = measure.harmonics(time, signal, TONE_HZ, count=5, periods=4)
    if not amplitudes[0] > 0:
        raise measure.MeasureError("no tone at the fundamental")
    orders = [20 * np.log10(amplitude / amplitudes[0]) for amplitude in amplitudes[1:]]
    return 2 * amplitudes[0], measure.thd_db(amplitudes), orders


def thd_amplitude(corner):
    best, gain = tone_gain(corner, "thd_amplitude")
    class_a(corner, best)
    for vpp in OUT_VPP:
        name = f"thd_{label(vpp)}"
        swing, thd, orders = swing_point(*tone_run(corner, name, best, vpp / 2 / gain))
        figure(f"out_{label(vpp)}_vpp", swing)
        figure(f"{name}_db", thd)
        for order, level in enumerate(orders, start=2):
            figure(f"hd{order}_{label(vpp)}_db", level)


def main(arguments):
    if arguments:
        print("usage: python3 -m athryx.distortion", file=sys.stderr)
        return 2
    thd_amplitude(Corner("thd_amplitude"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
