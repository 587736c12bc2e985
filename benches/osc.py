#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cirquad import measure, model, netlist, trim  # noqa: E402

T_ENABLE = 10e-6
T_STEP = 3e-3
T_STOP = 4.5e-3
T_TRIM = 2.0e-3
SETTLED = (2.0e-3, 3.0e-3)
FINAL = (4.1e-3, 4.4e-3)
TRIM_WINDOW = (1.4e-3, 2.0e-3)
AREF = 0.6
# The tap difference is aref's share less a PTAT part, so 0.6 to 0.75 V moves the amplitude
# by about a quarter, as the stability row asks.
AREF_STEP = 0.75
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
MIN_AMPLITUDE = 1e-3
HOLD = "v(xdut.xloop.hold)"

BENCH = """
* SUPPLY AND ENABLE
Vdd vdd 0 {{vdd}}
Ven en_src 0 pwl({enable})
Ren en_src en 10k
Cen en 0 1p

* AMPLITUDE REFERENCE
Varef aref_src 0 pwl(0 {aref} {t_step} {aref} {t_step_rise} {aref_step})
Raref aref_src aref 10k
Caref aref 0 1p

* PTAT BIAS
Bibias vdd ibias I=100n*(temper+273.15)/300.15
Ribias vdd ibias 100Meg
Cibias vdd ibias 1p

* TRIM BITS
{bits}

XDUT vdd 0 en ibias aref t0 t1 t2 t3 t4 t5 vo1 vo2 io1 io2 cirquad

* LOADS
Cvo1 vo1 0 {load_vo1:g}
Cvo2 vo2 0 {load_vo2:g}
Vio1 io1 0 0.6
Vio2 io2 0 0.6
{extra}
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2u {t_stop} 0 0.5u
wrdata {out} v(vo1) v(vo2) i(vio1) i(vio2) i(vdd) {probes}
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def corner_point(env):
    """Temperature, supply and header of the point that the run stands at."""
    temp = float(env["SIGNOFF_TEMP"])
    vdd = float(env["SIGNOFF_VDD"])
    return temp, vdd, header_at(env["SIGNOFF_HEADER"], temp, vdd)


def header_at(header, temp, vdd):
    """The corner's header with its temperature and supply replaced."""
    text = Path(header).read_text()
    text, n_temp = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
    text, n_vdd = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
    if n_temp != 1 or n_vdd != 1:
        raise BenchError(f"header {header}: expected one .temp and one .param vdd line")
    return text


def bit_sources(code, vdd):
    lines = []
    for index, bit in enumerate(trim.code_to_bits(code)):
        level = vdd if bit else 0.0
        lines.append(f"Vt{index} t{index}_src 0 {level:g}")
        lines.append(f"Rt{index} t{index}_src t{index} 10k")
    return "\n".join(lines)


def report(figures):
    """Print each figure as signoff reads it."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(name, main):
    """Exit with main's status, or with 1 and the reason when a run or a measurement fails."""
    try:
        sys.exit(main())
    except (BenchError, measure.MeasurementError, trim.TrimError, model.ModelError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def upper_levels(env):
    """The levels above the leaf cells; the drawn core comes extracted in the netlist."""
    defined = netlist.subcircuit_names(Path(env["SIGNOFF_NETLIST"]).read_text())
    return [cell for cell in ("core", "amp_loop", "cirquad") if cell not in defined]


def metered_top(run, nets):
    """Copy of the top level with a 0 V source (V<net>, read as i(v.xdut.v<net>)) in
    series with each of the nets at the core's instance."""
    lines = (ROOT / "cells" / "cirquad.spice").read_text().splitlines()
    core = [index for index, line in enumerate(lines) if line.lower().startswith("xcore ")]
    if len(core) != 1:
        raise BenchError("cirquad.spice: expected one XCORE line")
    words = lines[core[0]].split()
    for net in nets:
        if words.count(net) != 1:
            raise BenchError(f"cirquad.spice: XCORE must have {net} once among its nets")
        words[words.index(net)] = f"{net}_meter"
    lines[core[0]] = " ".join(words)
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    for net in nets:
        lines.insert(ends[-1], f"V{net} {net} {net}_meter 0 $ bench ammeter")
    path = Path(run) / "cirquad_metered.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(env, name, header, code, vdd, t_stop, aref_step, load_vo1=0.5e-12, load_vo2=0.5e-12,
             enable=None, extra="", probes=(), levels=None, params=None, aref=AREF):
    """One transient of the macro. extra holds more bench lines, probes more vectors to
    write, and levels the files of upper levels that the bench replaces (name: path).
    With params, the Verilog-A model stands in the macro's place, and the deck keeps only
    the header's temperature and parameters."""
    levels = levels or {}
    run = Path(env["SIGNOFF_DIR"]) / name
    run.mkdir(parents=True, exist_ok=True)
    out = run / "wave.txt"
    if out.exists():
        out.unlink()
    if enable is None:
        enable = [(0.0, 0.0), (T_ENABLE, 0.0), (T_ENABLE + 10e-9, 1.0)]
    points = " ".join(f"{time:g} {level * vdd:g}" for time, level in enable)
    bench = BENCH.format(enable=points, aref=aref,
                         t_step=T_STEP, t_step_rise=T_STEP + 10e-9, aref_step=aref_step,
                         bits=bit_sources(code, vdd), t_stop=t_stop, out=out,
                         load_vo1=load_vo1, load_vo2=load_vo2, extra=extra,
                         probes=" ".join(probes))
    if params is None:
        deck = [f"* cirquad oscillator, {name}", header,
                f".include {env['SIGNOFF_NETLIST']}"]
        deck += [f".include {levels.get(cell, ROOT / 'cells' / f'{cell}.spice')}"
                 for cell in upper_levels(env)]
        deck.append(bench)
    else:
        kept = [line for line in header.splitlines() if re.match(r"(?i)^\.(temp|param)\b", line)]
        deck = [f"* cirquad model, {name}"] + kept + [model.model_deck(bench, params)]
    (run / "run.sp").write_text("\n".join(deck))
    log = run / "run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small|simulation interrupted", text):
        raise BenchError(f"ngspice failed in {run}, see {log}")
    return measure.load_wrdata(out, ["v(vo1)", "v(vo2)", "i(vio1)", "i(vio2)", "i(vdd)"] + list(probes))


def release_time(t, hold, vdd, after):
    """First fall of the hold through half the supply after the time after."""
    falls = measure.crossings(t, hold, 0.5 * vdd, rising=False)
    falls = falls[falls > after]
    if falls.size == 0:
        raise BenchError(f"the hold never falls after {after * 1e3:g} ms")
    return float(falls[0])


def model_params(env, header, temp, vdd, name="blocks"):
    """The model's parameters from block runs of the macro at temp and vdd, in their own folder."""
    folder = Path(env["SIGNOFF_DIR"]) / name
    model.run_ngspice(folder, model.probe_deck(env, header, vdd))
    params = model.extract(folder, temp, vdd)
    model.write_card(folder / "card.txt", params)
    return params


def trim_frequency(env, header, code, params=None):
    prefix = "trim_code" if params is None else "model_trim_code"
    wave = simulate(env, f"{prefix}{code}", header, code, TRIM_VDD, T_TRIM, AREF, params=params)
    return measure.frequency(wave["time"], wave["v(vo1)"], *TRIM_WINDOW)


def main():
    env = environment()
    temp = float(env["SIGNOFF_TEMP"])
    vdd = float(env["SIGNOFF_VDD"])
    trim_header = header_at(env["SIGNOFF_HEADER"], TRIM_TEMP, TRIM_VDD)
    at_trim_point = abs(temp - TRIM_TEMP) < 1e-9 and abs(vdd - TRIM_VDD) < 1e-9

    # PRODUCTION TRIM
    result = trim.trim(lambda code: trim_frequency(env, trim_header, code))
    code = result.code
    measured = dict(result.steps)

    # RUN AT THE POINT
    header = header_at(env["SIGNOFF_HEADER"], temp, vdd)
    wave = simulate(env, "osc", header, code, vdd, T_STOP, AREF_STEP, probes=(HOLD,))
    t = wave["time"]
    vo1 = wave["v(vo1)"]
    f = measure.frequency(t, vo1, *SETTLED)

    if at_trim_point:
        f_trimmed = f
    elif code in measured:
        f_trimmed = measured[code]
    else:
        f_trimmed = trim_frequency(env, trim_header, code)

    settled = measure.amplitude(t, vo1, *SETTLED)
    if settled < MIN_AMPLITUDE:
        raise BenchError(f"no oscillation at the point: {settled * 1e3:.3g} mV peak on vo1 "
                         f"from {SETTLED[0] * 1e3:g} to {SETTLED[1] * 1e3:g} ms")
    level = measure.average(t, vo1, *SETTLED)
    t_env, env_vo1 = measure.envelope(t, vo1, level, T_ENABLE, T_STOP)

    # Until the release vo1 is tied to vcm, so the start's envelope is taken from there on,
    # and its settling time from en.
    t_release = release_time(t, wave[HOLD], vdd, T_ENABLE)
    t_window, env_window = measure.window_envelope(t, vo1, 1.0 / f, t_release, T_STEP)

    figures = {
        "f_khz": f / 1e3,
        "drift_pct": 100.0 * (f - f_trimmed) / f_trimmed,
        "amp_mv": settled * 1e3,
        "thd_pct": measure.thd(t, vo1, *SETTLED, f),
        "phase_deg": measure.phase(t, vo1, wave["v(vo2)"], *SETTLED, f),
        "iphase_deg": measure.phase(t, wave["i(vio1)"], wave["i(vio2)"], *SETTLED, f),
        "t90_ms": measure.t90(t_env, env_vo1, T_ENABLE, settled, T_STEP) * 1e3,
        "dip_ratio": measure.dip_ratio(t_env, env_vo1, settled, T_STEP),
        "peak_ratio": measure.peak_ratio(t_window, env_window, settled, T_STEP),
        "settle_ms": (t_release - T_ENABLE + measure.settle_time(t_window, env_window, settled, t_release, T_STEP)) * 1e3,
        "iq_ratio": measure.amplitude(t, wave["v(vo2)"], *SETTLED) / settled,
        "ripple_pct": measure.ripple(t_env, env_vo1, *SETTLED),
        "overshoot_pct": measure.overshoot(t_env, env_vo1, T_STEP, SETTLED, FINAL),
        "idd_ua": -measure.average(t, wave["i(vdd)"], *SETTLED) * 1e6,
        "code": code,
        "f_untrimmed_khz": result.f_untrimmed / 1e3,
    }
    report(figures)
    return 0


if __name__ == "__main__":
    run("osc", main)
