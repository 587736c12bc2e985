#!/usr/bin/env python3

import osc
from cirquad import measure

CODE = 32
T_EDGE = 10e-9
# Enable pulses (start, time low): too short to empty the release delay, long enough to
# park everything, and a long stop. The last two pulses are 40 us apart, so the second falls
# inside the hold that the first starts; the pair is judged after the second.
PULSES = {
    "20ns": (2.0e-3, 20e-9),
    "80ns": (2.3e-3, 80e-9),
    "1us": (2.6e-3, 1e-6),
    "5us": (3.9e-3, 5e-6),
    "1ms": (5.2e-3, 1e-3),
    "hold": (7.64e-3, 1e-6),
}
FIRST_OF_PAIR = 7.6e-3
T_STOP = 8.8e-3
# The first start takes up to about 1.5 ms to settle at some crossings.
REFERENCE = (1.7e-3, 2.0e-3)
FINAL = (8.5e-3, 8.8e-3)
OFF = (5.4e-3, 6.1e-3)  # supply current with en low

VCM = "v(xdut.xcore.vcm)"
VCMQ = "v(xdut.vcmq)"


def enable_points():
    points = [(0.0, 0.0), (osc.T_ENABLE, 0.0), (osc.T_ENABLE + T_EDGE, 1.0)]
    for start, low in sorted(list(PULSES.values()) + [(FIRST_OF_PAIR, PULSES["hold"][1])]):
        points += [(start, 1.0), (start + T_EDGE, 0.0), (start + low, 0.0), (start + low + T_EDGE, 1.0)]
    return points


def main():
    env = osc.environment()
    vdd = float(env["SIGNOFF_VDD"])
    header = osc.header_at(env["SIGNOFF_HEADER"], float(env["SIGNOFF_TEMP"]), vdd)
    wave = osc.simulate(env, "restart", header, CODE, vdd, T_STOP, osc.AREF, enable=enable_points(),
                        probes=(VCM, VCMQ, osc.HOLD))
    t, vo1 = wave["time"], wave["v(vo1)"]

    # Every restart must come back to the amplitude before the first pulse.
    reference = measure.amplitude(t, vo1, *REFERENCE)
    final = measure.amplitude(t, vo1, *FINAL)
    for name, value, window in (("before the pulses", reference, REFERENCE), ("at the end", final, FINAL)):
        if value < osc.MIN_AMPLITUDE:
            raise osc.BenchError(f"no oscillation {name}: {value * 1e3:.3g} mV peak on vo1 "
                                 f"from {window[0] * 1e3:g} to {window[1] * 1e3:g} ms")
    level = measure.average(t, vo1, *REFERENCE)
    f = measure.frequency(t, vo1, *REFERENCE)

    figures = {"amp_before_mv": reference * 1e3, "amp_final_mv": final * 1e3}
    starts = sorted(list(PULSES.values()) + [(FIRST_OF_PAIR, 0.0)])
    releases = measure.crossings(t, wave[osc.HOLD], 0.5 * vdd, rising=False)
    offsets = []
    for name, (start, low) in PULSES.items():
        rise = start + low
        later = [other for other, _ in starts if other > start]
        end = later[0] if later else T_STOP
        # A pulse that parks the resonator re-arms the hold, and the envelope counts from its
        # release; one too short to do so is judged from the edge.
        released = releases[(releases > rise) & (releases < end)]
        t_from = released[0] if released.size else rise
        if released.size:
            offsets.append(measure.average(t, wave[VCM] - wave[VCMQ], t_from - 1e-6, t_from))
        t_window, env_window = measure.window_envelope(t, vo1, 1.0 / f, t_from, end)
        figures[f"peak_{name}"] = measure.peak_ratio(t_window, env_window, reference, end)
        # A restart still outside the band at the next pulse reads as the time to that pulse,
        # at least 1.3 ms, which the settling rows then count as a miss.
        try:
            settle = t_from - rise + measure.settle_time(t_window, env_window, reference, t_from, end)
        except measure.MeasurementError:
            if end - rise < 1.2e-3:
                raise
            settle = end - rise
        figures[f"settle_{name}_ms"] = settle * 1e3
        if name == "5us":
            t_env, env_vo1 = measure.envelope(t, vo1, level, rise, end)
            figures["t90_ms"] = measure.t90(t_env, env_vo1, rise, reference, t_env[-1]) * 1e3
    if not offsets:
        raise osc.BenchError("the hold never fell after a restart")
    figures["vcm_release_mv"] = max(offsets, key=abs) * 1e3
    figures["idd_off_ua"] = -measure.average(t, wave["i(vdd)"], *OFF) * 1e6
    osc.report(figures)
    return 0


if __name__ == "__main__":
    osc.run("restart", main)
