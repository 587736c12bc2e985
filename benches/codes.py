#!/usr/bin/env python3
# Frequency against every trim code on the model, with transistor spot checks, at the corner.

import csv
from pathlib import Path

import osc
from cirquad import measure, trim

SPOT_CODES = (0, 21, 42, 63)


def frequency(env, name, header, code, vdd, params=None):
    wave = osc.simulate(env, name, header, code, vdd, osc.T_TRIM, osc.AREF, params=params)
    return measure.frequency(wave["time"], wave["v(vo1)"], *osc.TRIM_WINDOW)


def main():
    env = osc.environment()
    temp, vdd, header = osc.corner_point(env)
    params = osc.model_params(env, header, temp, vdd)

    # MODEL AT EVERY CODE, TRANSISTORS AT A FEW
    rows = []
    for code in range(trim.CODE_MAX + 1):
        f_model = frequency(env, f"model_code{code}", header, code, vdd, params)
        f_transistors = frequency(env, f"code{code}", header, code, vdd) if code in SPOT_CODES else None
        rows.append((code, f_model, f_transistors))
    with open(Path(env["SIGNOFF_DIR"]) / "codes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "f_model_khz", "f_transistors_khz"])
        for code, f_model, f_transistors in rows:
            writer.writerow([code, f"{f_model / 1e3:.5f}", "" if f_transistors is None else f"{f_transistors / 1e3:.5f}"])

    errors = [100.0 * (f_model - f_transistors) / f_transistors for _, f_model, f_transistors in rows
              if f_transistors is not None]
    steps = [rows[k + 1][1] - rows[k][1] for k in range(len(rows) - 1)]
    figures = {f"f_model_code{code}_khz": f_model / 1e3 for code, f_model, _ in rows if code in SPOT_CODES}
    figures.update({f"f_transistors_code{code}_khz": f / 1e3 for code, _, f in rows if f is not None})
    figures.update({
        "spot_err_min_pct": min(errors),
        "spot_err_max_pct": max(errors),
        "step_min_hz": min(steps),
        "step_max_hz": max(steps),
    })
    osc.report(figures)
    return 0


if __name__ == "__main__":
    osc.run("codes", main)
