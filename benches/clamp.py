#!/usr/bin/env python3
"""Start sequence and integrator limits, at a fixed code.

One transient from the enable edge:
- at the release (hold falling through half the supply), IBC and its largest
  move in the next 20 us, read on an ammeter that the bench puts in its own copy
  of the top level (the product's cells are not changed);
- after settling, the bench pulls int to vdd (IBC at its upper limit, the
  resonator damped) and later to vss (IBC at its floor), each for 0.3 ms, through
  1 Mohm, and times the recovery from each release of the pull.
"""

from pathlib import Path

import numpy as np

import osc
from cirquad import measure

CODE = 32
T_STOP = 4.0e-3
SETTLED = (1.0e-3, 1.2e-3)  # reference amplitude before the pulls
PULL_UP = (1.2e-3, 1.5e-3)
PULL_DOWN = (2.6e-3, 2.9e-3)
RAMP = 1e-6
G_PULL = 1e-6  # 1 Mohm, far stronger than the OTA's 50 nA output
AFTER_RELEASE = 20e-6
BAND = 0.1  # settled within 10 % of the reference amplitude

HOLD = "v(xdut.xloop.hold)"
IBC = "i(v.xdut.vibc)"


def pull_lines():
    """Bench current sources that pull int to a rail through G_PULL in their windows."""
    def gate(window):
        start, stop = window
        return (f"0 0 {start:g} 0 {start + RAMP:g} 1 {stop:g} 1 {stop + RAMP:g} 0")
    return "\n".join([
        "* PULLS ON THE INTEGRATOR OUTPUT (bench only)",
        f"Vgup gup 0 pwl({gate(PULL_UP)})",
        f"Vgdn gdn 0 pwl({gate(PULL_DOWN)})",
        f"Bup vdd xdut.xloop.int I={G_PULL:g}*V(gup)*(V(vdd)-V(xdut.xloop.int))",
        f"Bdn xdut.xloop.int 0 I={G_PULL:g}*V(gdn)*V(xdut.xloop.int)",
    ])


def release_time(t, hold, vdd):
    falls = measure.crossings(t, hold, 0.5 * vdd, rising=False)
    falls = falls[falls > osc.T_ENABLE]
    if falls.size == 0:
        raise osc.BenchError("hold never falls through half the supply after the enable edge")
    return float(falls[0])


def settle_time(t_env, env, start, stop, reference):
    """Time from start until the envelope stays within BAND of reference up to stop."""
    after = (t_env >= start) & (t_env <= stop)
    t_after, env_after = t_env[after], env[after]
    if t_after.size < 2:
        raise osc.BenchError(f"no envelope after {start:g} s")
    outside = np.abs(env_after - reference) > BAND * reference
    if outside[-1]:
        raise osc.BenchError(
            f"envelope {env_after[-1] * 1e3:.3g} mV at {t_after[-1] * 1e3:.3g} ms is not back within "
            f"{BAND * 100:g} % of {reference * 1e3:.3g} mV")
    if not outside.any():
        return float(t_after[0] - start)
    last = int(np.nonzero(outside)[0][-1])
    return float(t_after[last + 1] - start)


def main():
    env = osc.environment()
    vdd = float(env["SIGNOFF_VDD"])
    header = osc.header_at(env["SIGNOFF_HEADER"], float(env["SIGNOFF_TEMP"]), vdd)
    run = Path(env["SIGNOFF_DIR"]) / "clamp"
    top = osc.metered_top(run, ["ibc"])
    wave = osc.simulate(env, "clamp", header, CODE, vdd, T_STOP, osc.AREF,
                        extra=pull_lines(), probes=(HOLD, IBC), levels={"cirquad": top})
    t, vo1, ibc = wave["time"], wave["v(vo1)"], wave[IBC]

    # RELEASE
    t_release = release_time(t, wave[HOLD], vdd)
    ibc_release = float(np.interp(t_release, t, ibc))
    if ibc_release <= 0:
        raise osc.BenchError(f"IBC at the release is {ibc_release:g} A, not positive")
    window = (t >= t_release) & (t <= t_release + AFTER_RELEASE)
    ibc_move = float(np.max(np.abs(ibc[window] - ibc_release)))

    # PULLS
    reference = measure.amplitude(t, vo1, *SETTLED)
    if reference < osc.MIN_AMPLITUDE:
        raise osc.BenchError(f"no oscillation before the pulls: {reference * 1e3:.3g} mV")
    level = measure.average(t, vo1, *SETTLED)
    t_env, env_vo1 = measure.envelope(t, vo1, level, SETTLED[0], T_STOP)
    during_up = (t_env > PULL_UP[0]) & (t_env < PULL_UP[1])
    during_down = (t_env > PULL_DOWN[0]) & (t_env < PULL_DOWN[1])
    if not during_up.any() or not during_down.any():
        raise osc.BenchError("no whole cycle inside a pull window")

    figures = {
        "release_us": (t_release - osc.T_ENABLE) * 1e6,
        "ibc_release_na": ibc_release * 1e9,
        "ibc_move_20us_pct": 100.0 * ibc_move / ibc_release,
        "amp_mv": reference * 1e3,
        "amp_end_up_mv": float(env_vo1[during_up][-1]) * 1e3,
        "recover_up_ms": settle_time(t_env, env_vo1, PULL_UP[1], PULL_DOWN[0], reference) * 1e3,
        "amp_end_down_mv": float(env_vo1[during_down][-1]) * 1e3,
        "recover_down_ms": settle_time(t_env, env_vo1, PULL_DOWN[1], T_STOP, reference) * 1e3,
    }
    osc.report(figures)
    return 0


if __name__ == "__main__":
    osc.run("clamp", main)
