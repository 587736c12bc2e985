#!/usr/bin/env python3

import osc
from cirquad import measure

CODE = 32
T_STOP = 1.3e-3
SETTLED = (1.1e-3, 1.3e-3)
RELEASE = "v(xdut.xloop.hold)"
VCM = "v(xdut.xcore.vcm)"
VCMQ = "v(xdut.vcmq)"


def main():
    env = osc.environment()
    vdd = float(env["SIGNOFF_VDD"])
    header = osc.header_at(env["SIGNOFF_HEADER"], float(env["SIGNOFF_TEMP"]), vdd)
    wave = osc.simulate(env, "start", header, CODE, vdd, T_STOP, osc.AREF, probes=(RELEASE, VCM, VCMQ))
    t, vo1 = wave["time"], wave["v(vo1)"]

    # A dead resonator still gives its amplitude, which the row then judges.
    settled = measure.amplitude(t, vo1, *SETTLED) if measure.crossings(
        t, vo1, measure.average(t, vo1, *SETTLED)).size > 4 else 0.0
    figures = {"amp_mv": settled * 1e3}
    releases = measure.crossings(t, wave[RELEASE], 0.5 * vdd, rising=False)
    releases = releases[releases > osc.T_ENABLE]
    if releases.size == 0:
        raise osc.BenchError("hold never falls after the enable edge")
    figures["release_us"] = (releases[0] - osc.T_ENABLE) * 1e6
    figures["vcm_release_mv"] = measure.average(t, wave[VCM] - wave[VCMQ], releases[0] - 1e-6, releases[0]) * 1e3
    if settled >= osc.MIN_AMPLITUDE:
        f = measure.frequency(t, vo1, *SETTLED)
        level = measure.average(t, vo1, *SETTLED)
        t_level = measure.first_reach(t, vo1, level, settled, osc.T_ENABLE)
        t_window, env_window = measure.window_envelope(t, vo1, 1.0 / f, t_level, T_STOP)
        figures["peak_ratio"] = measure.peak_ratio(t_window, env_window, settled, T_STOP)
        figures["settle_ms"] = (t_level - osc.T_ENABLE + measure.settle_time(
            t_window, env_window, settled, t_level, SETTLED[0])) * 1e3
    osc.report(figures)
    return 0


if __name__ == "__main__":
    osc.run("start", main)
