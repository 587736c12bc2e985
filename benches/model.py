#!/usr/bin/env python3
# The Verilog-A model against the transistors at the corner, at the trim's start code.

import resource

import osc
from cirquad import measure, model

T_STOP = 3.0e-3
SETTLED = (2.0e-3, 3.0e-3)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def oscillator(env, name, header, vdd, params=None):
    """Frequency, amplitude, phase and t90 of one run from the enable edge, and its CPU time."""
    start = cpu_seconds()
    wave = osc.simulate(env, name, header, model.FIT_CODE, vdd, T_STOP, osc.AREF, params=params)
    cpu = cpu_seconds() - start
    t = wave["time"]
    vo1 = wave["v(vo1)"]
    f = measure.frequency(t, vo1, *SETTLED)
    settled = measure.amplitude(t, vo1, *SETTLED)
    if settled < osc.MIN_AMPLITUDE:
        raise osc.BenchError(f"{name}: no oscillation, {settled * 1e3:.3g} mV peak on vo1")
    level = measure.average(t, vo1, *SETTLED)
    t_env, env_vo1 = measure.envelope(t, vo1, level, osc.T_ENABLE, T_STOP)
    return {
        "f": f,
        "amp": settled,
        "phase": measure.phase(t, vo1, wave["v(vo2)"], *SETTLED, f),
        "t90": measure.t90(t_env, env_vo1, osc.T_ENABLE, settled, SETTLED[1] - 0.1e-3),
        "cpu": cpu,
    }


def main():
    env = osc.environment()
    temp, vdd, header = osc.corner_point(env)

    # BLOCK RUNS
    start = cpu_seconds()
    params = osc.model_params(env, header, temp, vdd)
    cpu_blocks = cpu_seconds() - start

    # MODEL AND TRANSISTORS AT THE SAME CODE
    behavioural = oscillator(env, "model", header, vdd, params)
    transistors = oscillator(env, "transistors", header, vdd)

    osc.report({
        "f_err_pct": 100.0 * (behavioural["f"] - transistors["f"]) / transistors["f"],
        "code": model.FIT_CODE,
        "f_model_khz": behavioural["f"] / 1e3,
        "f_transistors_khz": transistors["f"] / 1e3,
        "amp_model_mv": behavioural["amp"] * 1e3,
        "amp_transistors_mv": transistors["amp"] * 1e3,
        "phase_model_deg": behavioural["phase"],
        "phase_transistors_deg": transistors["phase"],
        "t90_model_ms": behavioural["t90"] * 1e3,
        "t90_transistors_ms": transistors["t90"] * 1e3,
        "cpu_blocks_s": cpu_blocks,
        "cpu_model_s": behavioural["cpu"],
        "cpu_transistors_s": transistors["cpu"],
        "cpu_blocks_ratio": cpu_blocks / transistors["cpu"],
        "speed_ratio": transistors["cpu"] / behavioural["cpu"],
    })
    return 0


if __name__ == "__main__":
    osc.run("model", main)
