#!/usr/bin/env python3
# Long spectrum of vo1 on the model, trimmed at 27 C and 1.2 V, run at the corner.

from pathlib import Path

import numpy as np

import osc
from cirquad import measure, trim

T_STOP = 50e-3
START = 4.0e-3
CYCLES = 2000
HARMONICS = range(2, 8)


def main():
    env = osc.environment()
    temp, vdd, header = osc.corner_point(env)
    folder = Path(env["SIGNOFF_DIR"])
    trim_header = osc.header_at(env["SIGNOFF_HEADER"], osc.TRIM_TEMP, osc.TRIM_VDD)

    # BLOCK RUNS AND TRIM
    trim_params = osc.model_params(env, trim_header, osc.TRIM_TEMP, osc.TRIM_VDD, "trim_blocks")
    code = trim.trim(lambda code: osc.trim_frequency(env, trim_header, code, trim_params)).code
    params = osc.model_params(env, header, temp, vdd)

    # LONG RUN
    wave = osc.simulate(env, "long", header, code, vdd, T_STOP, osc.AREF, params=params)
    t = wave["time"]
    vo1 = wave["v(vo1)"]
    f = measure.frequency(t, vo1, START, T_STOP - 1e-3)
    count = CYCLES
    stop = START + count / f
    if stop > T_STOP:
        raise osc.BenchError(f"{CYCLES} cycles at {f:.6g} Hz do not fit in the run")

    # SPECTRUM ON A UNIFORM GRID, WHOLE CYCLES, HANN WINDOW
    grid = np.linspace(START, stop, count * 256, endpoint=False)
    signal = np.interp(grid, t, vo1)
    signal = signal - signal.mean()
    spectrum = np.abs(np.fft.rfft(signal * np.hanning(len(signal))))
    frequencies = np.fft.rfftfreq(len(signal), grid[1] - grid[0])
    np.savetxt(folder / "spectrum.txt", np.column_stack([frequencies, spectrum])[: count * 12],
               header="frequency_hz magnitude", fmt="%.6e")

    def line(k):
        index = int(round(k * count))
        return float(np.sqrt(np.sum(spectrum[index - 2:index + 3] ** 2)))

    fundamental = line(1)
    figures = {"code": code, "f_khz": f / 1e3, "cycles": count,
               "amp_mv": measure.amplitude(t, vo1, START, stop) * 1e3}
    harmonics = {k: line(k) / fundamental for k in HARMONICS}
    figures["thd_pct"] = 100.0 * float(np.sqrt(sum(value ** 2 for value in harmonics.values())))
    figures.update({f"hd{k}_dbc": 20.0 * np.log10(value) for k, value in harmonics.items()})
    osc.report(figures)
    return 0


if __name__ == "__main__":
    osc.run("spectrum", main)
