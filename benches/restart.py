#!/usr/bin/env python3

import osc
from cirquad import measure

CODE = 32
T_DROP = 1.2e-3
T_LOW = 5e-6
T_EDGE = 10e-9
T_STOP = 2.8e-3
BEFORE = (0.9e-3, 1.2e-3)
FINAL = (2.4e-3, 2.8e-3)


def main():
    env = osc.environment()
    vdd = float(env["SIGNOFF_VDD"])
    header = osc.header_at(env["SIGNOFF_HEADER"], float(env["SIGNOFF_TEMP"]), vdd)
    t_restart = T_DROP + T_LOW
    enable = [(0.0, 0.0), (osc.T_ENABLE, 0.0), (osc.T_ENABLE + T_EDGE, 1.0),
              (T_DROP, 1.0), (T_DROP + T_EDGE, 0.0),
              (t_restart, 0.0), (t_restart + T_EDGE, 1.0)]
    wave = osc.simulate(env, "restart", header, CODE, vdd, T_STOP, osc.AREF, enable=enable)
    t, vo1 = wave["time"], wave["v(vo1)"]

    # Both amplitudes must be there, or the restart is not judged.
    before = measure.amplitude(t, vo1, *BEFORE)
    final = measure.amplitude(t, vo1, *FINAL)
    for name, value, window in (("before the drop", before, BEFORE), ("at the end", final, FINAL)):
        if value < osc.MIN_AMPLITUDE:
            raise osc.BenchError(f"no oscillation {name}: {value * 1e3:.3g} mV peak on vo1 "
                                 f"from {window[0] * 1e3:g} to {window[1] * 1e3:g} ms")
    level = measure.average(t, vo1, *FINAL)
    t_env, env_vo1 = measure.envelope(t, vo1, level, t_restart, T_STOP)

    figures = {
        "t90_ms": measure.t90(t_env, env_vo1, t_restart, final, FINAL[0]) * 1e3,
        "amp_before_mv": before * 1e3,
        "amp_final_mv": final * 1e3,
    }
    osc.report(figures)
    return 0


if __name__ == "__main__":
    osc.run("restart", main)
