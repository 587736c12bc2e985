#!/usr/bin/env python3

import numpy as np

import osc
from cirquad import measure

CODE = 32
T_STOP = 1.3e-3
SETTLED = (1.1e-3, 1.3e-3)
VCM = "v(xdut.xcore.vcm)"
VCMQ = "v(xdut.vcmq)"


def main():
    env = osc.environment()
    vdd = float(env["SIGNOFF_VDD"])
    header = osc.header_at(env["SIGNOFF_HEADER"], float(env["SIGNOFF_TEMP"]), vdd)
    wave = osc.simulate(env, "start", header, CODE, vdd, T_STOP, osc.AREF, probes=(osc.HOLD, VCM, VCMQ))
    t, vo1 = wave["time"], wave["v(vo1)"]

    # Half the peak-to-peak in the window, so a dead resonator still gives a figure for the row.
    inside = (t >= SETTLED[0]) & (t <= SETTLED[1])
    settled = 0.5 * float(np.ptp(vo1[inside]))
    figures = {"amp_mv": settled * 1e3}
    t_release = osc.release_time(t, wave[osc.HOLD], vdd, osc.T_ENABLE)
    figures["release_us"] = (t_release - osc.T_ENABLE) * 1e6
    figures["vcm_release_mv"] = measure.average(t, wave[VCM] - wave[VCMQ], t_release - 1e-6, t_release) * 1e3
    if settled >= osc.MIN_AMPLITUDE:
        f = measure.frequency(t, vo1, *SETTLED)
        t_window, env_window = measure.window_envelope(t, vo1, 1.0 / f, t_release, T_STOP)
        figures["peak_ratio"] = measure.peak_ratio(t_window, env_window, settled, T_STOP)
        figures["settle_ms"] = (t_release - osc.T_ENABLE + measure.settle_time(
            t_window, env_window, settled, t_release, SETTLED[0])) * 1e3
    osc.report(figures)
    return 0


if __name__ == "__main__":
    osc.run("start", main)
