#!/usr/bin/env python3
# Settled vo1 amplitude against aref on the model, at the corner and the trim's start code.

import csv
from pathlib import Path

import osc
from cirquad import measure, model

AREF = [0.30 + 0.05 * step for step in range(13)]
T_STOP = 3.0e-3
SETTLED = (2.0e-3, 3.0e-3)


def main():
    env = osc.environment()
    temp, vdd, header = osc.corner_point(env)
    params = osc.model_params(env, header, temp, vdd)

    rows = []
    for aref in AREF:
        wave = osc.simulate(env, f"aref{aref:.2f}", header, model.FIT_CODE, vdd, T_STOP, aref,
                            params=params, aref=aref)
        rows.append((aref, measure.amplitude(wave["time"], wave["v(vo1)"], *SETTLED)))
    with open(Path(env["SIGNOFF_DIR"]) / "aref.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["aref_v", "amp_model_mv"])
        for aref, amplitude in rows:
            writer.writerow([f"{aref:.2f}", f"{amplitude * 1e3:.4f}"])
    figures = {f"amp_aref{int(round(aref * 100)):03d}_mv": amplitude * 1e3 for aref, amplitude in rows}
    osc.report(figures)
    return 0


if __name__ == "__main__":
    osc.run("aref_sweep", main)
