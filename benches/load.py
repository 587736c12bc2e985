#!/usr/bin/env python3
# Frequency shift when the vo1 load grows by the amount the trim budget leaves
# (0.3 % of f), after trimming with the 0.5 pF service loads connected.

import osc
from cirquad import measure, trim

EXTRA_LOAD = 64e-15


def main():
    env = osc.environment()
    header = osc.header_at(env["SIGNOFF_HEADER"], osc.TRIM_TEMP, osc.TRIM_VDD)
    result = trim.trim(lambda code: osc.trim_frequency(env, header, code))
    wave = osc.simulate(env, "load_extra", header, result.code, osc.TRIM_VDD, osc.T_TRIM,
                        osc.AREF, load_vo1=0.5e-12 + EXTRA_LOAD)
    f_loaded = measure.frequency(wave["time"], wave["v(vo1)"], *osc.TRIM_WINDOW)
    measured = dict(result.steps)
    if result.code in measured:
        f_trimmed = measured[result.code]
    else:
        f_trimmed = osc.trim_frequency(env, header, result.code)
    osc.report({
        "f_trimmed_khz": f_trimmed / 1e3,
        "f_extra_load_khz": f_loaded / 1e3,
        "extra_load_ff": EXTRA_LOAD * 1e15,
        "load_shift_pct": 100.0 * (f_loaded - f_trimmed) / f_trimmed,
    })
    return 0


if __name__ == "__main__":
    osc.run("load", main)
