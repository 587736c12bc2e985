import math
import re
import subprocess
from pathlib import Path

import numpy as np

from cirquad import netlist
from cirquad.measure import load_figures, load_wrdata

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "cirquad.osdi"
F0 = 50e3
FIT_CODE = 32
K_OVER_Q = 8.617333262e-5

# Loop values that the block runs do not reach, from the amp_loop and pi_ota schematics
DESIGN = {
    "tf": 10e6 * 2e-12,
    "tm": 20e6 * 3e-12,
    "ch": 3.01e-12,
    "rz": 30e6,
    "cp": 0.5e-12,
    "cint": 10e-12,
    "ito": 17e-9,
    "hold_sink": 20.0,
}


class ModelError(RuntimeError):
    pass


# PROBE LEVELS
# The block runs instantiate the whole macro in the oscillator's order, so a sample's
# mismatch draws land on the same devices as in the oscillator runs. The upper levels only
# gain ports on nets that the bench forces or senses.

def _replace_once(text, old, new, what):
    if text.count(old) != 1:
        raise ModelError(f"{what}: expected one '{old}'")
    return text.replace(old, new)


def probe_levels(env):
    defined = netlist.subcircuit_names(Path(env["SIGNOFF_NETLIST"]).read_text())
    text = []
    if "core" not in defined:
        text.append((ROOT / "cells" / "core.spice").read_text())
    loop = (ROOT / "cells" / "amp_loop.spice").read_text()
    loop = _replace_once(loop, ".subckt amp_loop vdd vss vo1 aref ibl iba ibb ibc en\n",
                         ".subckt amp_loop vdd vss vo1 aref ibl iba ibb ibc en vm h1 h2 int enrel\n", "amp_loop")
    loop = _replace_once(loop, "XREL vdd vss en hold holdb release", "XREL vdd vss enrel hold holdb release", "amp_loop")
    top = (ROOT / "cells" / "cirquad.spice").read_text()
    top = _replace_once(top, "vo1 vo2 io1 io2\n",
                        "vo1 vo2 io1 io2 vcmq iba ibb iba_d ibb_d ibc_l ibc vm h1 h2 int enrel\n", "cirquad")
    top = _replace_once(top, "iba ibb ibv ibl trim_dac", "iba_d ibb_d ibv ibl trim_dac", "cirquad")
    top = _replace_once(top, "ibc en amp_loop", "ibc_l en vm h1 h2 int enrel amp_loop", "cirquad")
    return text + [loop, top]


PROBE = """
* SUPPLY, ENABLE AND REFERENCES
Vdd vdd 0 {vdd}
Ven en_src 0 dc {vdd} pwl(0 0 10u 0 10.01u {vdd})
Ren en_src en 10k
Cen en 0 1p
Varef aref_src 0 0.6
Raref aref_src aref 10k
Caref aref 0 1p
Bibias vdd ibsrc I=100n*(temper+273.15)/300.15
Ribias vdd ibsrc 100Meg
Cibias vdd ibsrc 1p
Vsib ibsrc ibias 0
{bits}

XDUT vdd 0 en ibias aref t0 t1 t2 t3 t4 t5 vo1 vo2 io1 io2 vcmq iba ibb iba_d ibb_d ibc_l ibc vm h1 h2 int enrel cirquad

* FORCED RESONATOR NODES
Vd1 vd1 0 dc 0 ac 0
Vd2 vd2 0 dc 0 ac 0
Bvo1 vo1f 0 V=v(vcmq)+v(vd1)
Vsvo1 vo1 vo1f 0
* With trk at 1, vo2 follows w and FCS-A's input stays still
Vtrk trk 0 dc 0
Bvo2 vo2f 0 V=v(vcmq)+v(vd2)+v(trk)*(v(xdut.xcore.w)-v(vcmq))
Vsvo2 vo2 vo2f 0
Vio1 io1 0 0.6
Vio2 io2 0 0.6

* BIAS LINES, SENSED AND OPENED
Vsiba iba_d iba 0
Vsibb ibb_d ibb 0
Vsibc ibc_l ibc 0

* LOOP NODES, FORCED THROUGH 1 OHM WHEN ALTERED
Rfvm vm fvm 1e12
Vfvm fvm 0 dc 0 ac 0
Rfh1 h1 fh1 1e12
Vfh1 fh1 0 dc 0
Rfh2 h2 fh2 1e12
Vfh2 fh2 0 dc 0
Rfint int fint 1e12
Vfint fint 0 dc 0.6
Rrel enrel en 1
Rrelo enrel 0 1e12

* Every operating point of the enabled macro fails plain Newton and gmin stepping and is
* found by source stepping, so the gmin attempts are skipped (a third of the run time).
* Source stepping itself failed on singular nodes for some samples until every node got
* 1e12 ohm to ground, 1 pA a volt against the nA currents measured here.
.option method=gear reltol=1e-4 gminsteps=0 itl1=500 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""

BIT_LINE = "Vt{index} t{index} 0 dc 0"
DAC_CODES = [0, 1, 2, 4, 8, 16, 32]
BIAS_CODES = [0, 63, FIT_CODE]
A_COLUMNS = ["i(vsvo1)", "v(xdut.xcore.w)", "v(vo2)", "i(vsvo2)", "i(vio1)", "i(vsibc)", "v(vcmq)", "i(vsiba)"]
B_COLUMNS = ["i(vsvo2)", "v(xdut.xcore.w)", "v(vo1)", "i(vsvo1)", "v(xdut.xcore.vcm)", "i(vio2)", "i(vsibc)",
             "v(vcmq)", "i(vsibb)"]
CODE_COLUMNS = ["i(vsiba)", "i(vsibb)", "v(ibias)", "i(vsib)", "v(vcmq)", "v(xdut.xcore.vcm)", "i(vdd)",
                "v(xdut.xloop.rhi)", "v(xdut.xloop.rlo)", "v(aref)", "i(vsibc)"]


def _control(vdd):
    lines = []
    add = lines.append

    # A first operating point of the enabled macro can fail on NaN for some samples (ss,
    # seed 2), while one taken after a short transient converges.
    add("tran 1n 2n")

    # DAC CODES
    # Code 0, each bit alone, then the fit code, whose bias the later runs keep
    for code in DAC_CODES:
        for index in range(6):
            add(f"alter vt{index} dc={vdd if (code >> index) & 1 else 0:g}")
        add("op")
        for number, column in enumerate(CODE_COLUMNS):
            add(f"let value = {column}")
            add(f"echo code{code}_{number} = $&value")
    add(f"let tap = v(xdut.xloop.rhi) - v(xdut.xloop.rlo)")
    add(f"set tap = \"$&tap\"")
    add(f"let fit_vcmq = v(vcmq)")
    add(f"set fit_vcmq = \"$&fit_vcmq\"")

    # FCS-A AND FCS-B AT EACH END OF THE CODE, THEN AT THE FIT CODE
    # The pairs leave weak inversion as the code rises, so their n moves with the bias.
    for code in BIAS_CODES:
        for index in range(6):
            add(f"alter vt{index} dc={vdd if (code >> index) & 1 else 0:g}")
        suffix = "" if code == FIT_CODE else str(code)

        # FCS-A: vo2 swept, vo1 at vcmq
        # Each sweep goes out from 0 in both directions, because a first operating point
        # 150 mV off vcmq failed source stepping for some samples.
        for half, sweep in (("up", "0 0.15 0.01"), ("down", "-0.01 -0.15 -0.01")):
            add(f"dc vd2 {sweep}")
            add(f"wrdata sweep_a{suffix}_{half}.txt " + " ".join(A_COLUMNS))

        # FCS-B AND FCS-C: vo1 swept, vo2 at vcmq
        for half, sweep in (("up", "0 0.15 0.01"), ("down", "-0.01 -0.15 -0.01")):
            add(f"dc vd1 {sweep}")
            add(f"wrdata sweep_b{suffix}_{half}.txt " + " ".join(B_COLUMNS))

    # R1: FCS-A's input held
    add("alter vtrk dc=1")
    add("dc vd1 -0.06 0.06 0.01")
    add("wrdata sweep_r1.txt i(vsvo1) v(vo1) v(xdut.xcore.vcm)")
    add("alter vtrk dc=0")

    # ADMITTANCES AT F0
    add("alter @vd1[acmag] = 1")
    add(f"ac lin 1 {F0:g} {F0:g}")
    for name, expression in [("y11", "i(vsvo1)"), ("y21", "i(vsvo2)")]:
        add(f"let {name}_re = real({expression})")
        add(f"let {name}_im = imag({expression})")
        add(f"echo {name}_re = $&{name}_re")
        add(f"echo {name}_im = $&{name}_im")
    add("alter @vd1[acmag] = 0")
    add("alter @vd2[acmag] = 1")
    add(f"ac lin 1 {F0:g} {F0:g}")
    for name, expression in [("y22", "i(vsvo2)"), ("y12", "i(vsvo1)")]:
        add(f"let {name}_re = real({expression})")
        add(f"let {name}_im = imag({expression})")
        add(f"echo {name}_re = $&{name}_re")
        add(f"echo {name}_im = $&{name}_im")
    add("alter @vd2[acmag] = 0")

    # PREAMPLIFIER: vm held, vo1 swept
    add("alter vfvm dc = $fit_vcmq")
    add("alter rfvm = 1")
    add("dc vd1 -0.1 0.1 0.01")
    add("wrdata sweep_pre.txt v(xdut.xloop.o) v(xdut.xloop.om)")
    add("alter @vd1[acmag] = 1")
    add(f"ac lin 1 {F0:g} {F0:g}")
    add("let pre_gain = abs(v(xdut.xloop.o))")
    add("echo pre_gain = $&pre_gain")
    add("alter @vd1[acmag] = 0")
    add("op")
    add("let pre_o = v(xdut.xloop.o)")
    add("echo pre_o = $&pre_o")
    add("let pre_h1 = v(h1)")
    add("let pre_h2 = v(h2)")
    add("echo pre_h1 = $&pre_h1")
    add("echo pre_h2 = $&pre_h2")
    for follower in ("h1", "h2"):
        add(f"let low = pre_{follower} - 0.12")
        add(f"let high = pre_{follower} + 0.1")
        add(f"set low_{follower} = \"$&low\"")
        add(f"set high_{follower} = \"$&high\"")
    add("let low = pre_h2 + $tap - 0.01")
    add("let high = pre_h2 + $tap + 0.01")
    add("set low_ota = \"$&low\"")
    add("set high_ota = \"$&high\"")
    add("let hold_h1 = pre_h1 - 0.03")
    add("set hold_h1 = \"$&hold_h1\"")

    # FOLLOWERS: hold node swept, vo1 and vm at vcmq
    for follower in ("h1", "h2"):
        add(f"alter r{('f' + follower)} = 1")
        add(f"dc vf{follower} $low_{follower} $high_{follower} 0.005")
        add(f"wrdata sweep_{follower}.txt i(vf{follower}) v(xdut.xloop.o) v(xdut.xloop.om)")
        add(f"alter r{('f' + follower)} = 1e12")

    # FOLLOWER GATE: h1 held below its level, vo1 swept
    add("alter vfh1 dc = $hold_h1")
    add("alter rfh1 = 1")
    add("dc vd1 -0.03 0.03 0.002")
    add("wrdata sweep_gate.txt i(vfh1) v(xdut.xloop.o)")
    add("alter rfh1 = 1e12")

    # OTA BALANCE: int held, h1 swept about h2 plus the tap difference
    add("alter rfint = 1")
    add("alter rfh1 = 1")
    add("dc vfh1 $low_ota $high_ota 0.001")
    add("wrdata sweep_ota.txt i(vfint) v(h2)")
    add("alter rfh1 = 1e12")

    # IBC WINDOW: int swept, h1 free
    add(f"dc vfint 0 {vdd:g} 0.04")
    add("wrdata sweep_ibc.txt i(vsibc) i(vsiba) i(vsibb)")
    add("alter rfint = 1e12")
    add("alter rfvm = 1e12")

    # START SEQUENCE
    add("tran 0.5u 200u")
    add("wrdata release.txt v(xdut.xloop.hold) v(int) i(vsibc) v(en) v(xdut.xloop.xota.rz)")
    return "\n".join(lines)


def probe_deck(env, header, vdd):
    bits = "\n".join(BIT_LINE.format(index=index) for index in range(6))
    deck = ["* cirquad block runs for the model", header, f".include {env['SIGNOFF_NETLIST']}"]
    deck += probe_levels(env)
    deck.append(PROBE.format(vdd="{vdd}", bits=bits, control=_control(vdd)))
    return "\n".join(deck)


def run_ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    # Notes on stderr would split the figures echoed on stdout, so the two go apart
    log = folder / "run.log"
    errors = folder / "run.err"
    with open(log, "w") as handle, open(errors, "w") as error_handle:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle, stderr=error_handle)
    text = log.read_text(errors="replace") + errors.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small|simulation interrupted", text):
        raise ModelError(f"ngspice failed in {folder}, see {log} and {errors}")
    return log


# FITS

def fit_tanh(x, y, ut, span=0.1):
    """Least-squares fit of y = I tanh((x - x0) / (2 n UT)) + c over |x - x0| < span."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    best = None
    for n in np.arange(0.9, 3.0, 0.01):
        for x0 in np.arange(-0.03, 0.0301, 0.001):
            keep = np.abs(x - x0) < span
            if keep.sum() < 8:
                continue
            basis = np.column_stack([np.tanh((x[keep] - x0) / (2 * n * ut)), np.ones(keep.sum())])
            coef, *_ = np.linalg.lstsq(basis, y[keep], rcond=None)
            error = float(np.sum((basis @ coef - y[keep]) ** 2)) / keep.sum()
            if best is None or error < best[0]:
                best = (error, coef[0], n, x0, coef[1])
    if best is None:
        raise ModelError("tanh fit: too few points")
    error, current, n, x0, c = best
    rms = math.sqrt(error)
    if rms > 0.05 * abs(current):
        raise ModelError(f"tanh fit: residual {rms:.3g} against {current:.3g}")
    return {"i": float(current), "n": float(n), "x0": float(x0), "c": float(c), "rms": rms}


def fit_follower(h, i, ut):
    """Sink current, slope factor and Vgs of a follower from its current against its source.

    The slope comes from the range of currents that a follower carries on a 30 mV sine
    through the preamplifier, half to ten times its sink."""
    h = np.asarray(h, float)
    i = np.asarray(i, float)
    sink = -float(np.min(i))
    if sink <= 0:
        raise ModelError("follower fit: no sink current")
    ratio = (i + sink) / sink
    keep = (ratio > 1.5) & (ratio < 11)
    if keep.sum() < 4:
        raise ModelError("follower fit: too few points in the exponential region")
    slope, intercept = np.polyfit(h[keep], np.log(ratio[keep]), 1)
    n = -1.0 / (slope * ut)
    return {"sink": sink, "n": float(n), "h_at_sink": float(-intercept / slope)}


def bias_law(side, fits, reference):
    """Tail ratio and slope factor of a pair as straight lines in ln(bias / reference), by
    least squares over its fits at several bias currents."""
    if len(fits) < 2:
        raise ModelError(f"FCS-{side.upper()}: fits at two bias currents at least are needed")
    level = np.array([math.log(bias / reference) for bias, _ in fits])
    ratio = np.array([fit["i"] / bias for bias, fit in fits])
    slope_factor = np.array([fit["n"] for _, fit in fits])
    k_slope, k_zero = np.polyfit(level, ratio, 1)
    n_slope, n_zero = np.polyfit(level, slope_factor, 1)
    return {f"k{side}": float(k_zero), f"kl{side}": float(k_slope), f"n{side}": float(n_zero),
            f"nl{side}": float(n_slope), f"ib{side}0": float(reference)}


def crossing(x, y):
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    sign = np.sign(y)
    index = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if len(index) == 0:
        raise ModelError("no zero crossing in the sweep")
    k = index[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def fit_window(v, i):
    """IBC against int: floor, steered span, centre and slope."""
    v = np.asarray(v, float)
    i = np.asarray(i, float)
    low = float(np.min(i))
    high = float(np.max(i))
    span = high - low
    if span <= 0:
        raise ModelError("IBC window: int does not move IBC")
    middle = low + span / 2
    centre = crossing(v, i - middle)
    slope = float(np.max(np.gradient(i, v)))
    return {"floor": low, "span": span, "centre": centre, "width": span / (4 * slope)}


def _sweep(folder, name, columns):
    """A DC sweep's columns; a sweep written in two halves out from 0 is joined in order."""
    stem = name[:-len(".txt")]
    up = folder / f"{stem}_up.txt"
    if not up.is_file():
        return load_wrdata(folder / name, columns, scale="v-sweep")
    halves = [load_wrdata(up, columns, scale="v-sweep")]
    down = folder / f"{stem}_down.txt"
    if not down.is_file():
        raise ModelError(f"{down} not found")
    lines = [line.split() for line in down.read_text().splitlines() if line.strip()]
    header = [word.lower() for word in lines[0]]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
        wanted = {key: data[::-1, header.index(key.lower())] for key in ["v-sweep"] + list(columns)}
    except (ValueError, IndexError):
        raise ModelError(f"{down}: unreadable sweep") from None
    if len(data) < 2 or np.any(np.diff(wanted["v-sweep"]) <= 0):
        raise ModelError(f"{down}: the sweep does not fall from 0")
    halves.insert(0, wanted)
    return {key: np.concatenate([halves[0][key], halves[1][key]]) for key in halves[1]}


def _end_fits(folder, side, ut):
    """(bias, tanh fit) of FCS-A or FCS-B at each end of the code."""
    columns, drive, current, bias = {
        "a": (A_COLUMNS, lambda s: s["v(xdut.xcore.w)"] - s["v(vo2)"], "i(vsvo1)", "i(vsiba)"),
        "b": (B_COLUMNS, lambda s: s["v(vo1)"] - s["v(vcmq)"], "i(vsvo2)", "i(vsibb)"),
    }[side]
    fits = []
    for code in BIAS_CODES[:-1]:
        sweep = _sweep(folder, f"sweep_{side}{code}.txt", columns)
        fits.append((float(np.median(sweep[bias])), fit_tanh(drive(sweep), sweep[current], ut)))
    return fits


def extract(folder, temp, vdd):
    """Model parameters from the block runs left in folder."""
    ut = K_OVER_Q * (temp + 273.15)
    log = folder / "run.log"
    scalars = load_figures(log)
    need = ["y11_im", "y22_im", "y21_re", "y21_im", "pre_gain", "pre_o"]
    missing = [name for name in need if name not in scalars]
    if missing:
        raise ModelError(f"{log}: missing figures " + ", ".join(missing))

    codes = {}
    for code in DAC_CODES:
        names = [f"code{code}_{number}" for number in range(len(CODE_COLUMNS))]
        missing = [name for name in names if name not in scalars]
        if missing:
            raise ModelError(f"{log}: missing figures " + ", ".join(missing))
        codes[code] = {column: scalars[name] for column, name in zip(CODE_COLUMNS, names)}
    at = codes[FIT_CODE]
    w0 = 2 * math.pi * F0
    pin = at["i(vsib)"]
    p = {"rin": at["v(ibias)"] / pin}

    # DAC
    iba = at["i(vsiba)"]
    ibb = at["i(vsibb)"]
    for side, column in (("a", "i(vsiba)"), ("b", "i(vsibb)")):
        current = {code: values[column] / values["i(vsib)"] for code, values in codes.items()}
        p[f"{side}64"] = current[0]
        for k in range(6):
            p[f"{side}{k}"] = current[1 << k] - current[0]
        # An operating point of this macro can settle with a bias line off, which no fit survives
        if not current[0] > 0.3 * current[FIT_CODE]:
            raise ModelError(f"DAC {side.upper()}: {current[0]:.3g} at code 0 against "
                             f"{current[FIT_CODE]:.3g} at code {FIT_CODE}, per unit of ibias")
        weights = [p[f"{side}{k}"] for k in range(6)]
        if min(weights) <= 0:
            raise ModelError(f"DAC {side.upper()}: a weight is not positive: {weights}")

    # FCS-A
    a = _sweep(folder, "sweep_a.txt", A_COLUMNS)
    fa = fit_tanh(a["v(xdut.xcore.w)"] - a["v(vo2)"], a["i(vsvo1)"], ut)
    p["offa"] = fa["x0"]
    fio1 = fit_tanh(a["v(vcmq)"] - a["v(vo2)"], a["i(vio1)"], ut)
    p["kio1"] = -fio1["i"] / fa["i"]
    p["offio1"] = fio1["x0"]
    slope_vo2 = np.polyfit(a["v-sweep"], a["i(vsvo2)"], 1)[0]
    p["g2"] = max(-slope_vo2, 1e-12)
    p.update(bias_law("a", [(iba, fa)] + _end_fits(folder, "a", ut), iba))

    # FCS-B AND FCS-C
    b = _sweep(folder, "sweep_b.txt", B_COLUMNS)
    fb = fit_tanh(b["v(vo1)"] - b["v(vcmq)"], b["i(vsvo2)"], ut)
    p["offb"] = fb["x0"]
    p.update(bias_law("b", [(ibb, fb)] + _end_fits(folder, "b", ut), ibb))
    fio2 = fit_tanh(b["v(vo1)"] - b["v(vcmq)"], b["i(vio2)"], ut)
    p["kio2"] = -fio2["i"] / fb["i"]
    ibw = fb["i"] * np.tanh((b["v(vo1)"] - b["v(vcmq)"] - fb["x0"]) / (2 * fb["n"] * ut))
    fc = fit_tanh(b["v(xdut.xcore.w)"] - b["v(vcmq)"], ibw, ut, span=0.06)
    ibc_sweep = float(np.median(b["i(vsibc)"]))
    p["kc"] = fc["i"] / ibc_sweep
    p["nc"] = fc["n"]
    p["offc"] = fc["x0"]
    p["kbw"] = 1.0

    # R1, with every other DC load on vo1
    r = _sweep(folder, "sweep_r1.txt", ["i(vsvo1)", "v(vo1)", "v(xdut.xcore.vcm)"])
    slope = np.polyfit(r["v(vo1)"] - r["v(xdut.xcore.vcm)"], r["i(vsvo1)"], 1)[0]
    p["r1"] = -1.0 / slope
    p["vcmq0"] = at["v(vcmq)"]
    p["vcmoff"] = at["v(xdut.xcore.vcm)"] - at["v(vcmq)"]

    # CAPACITANCES AND PHASE ERROR
    p["c1"] = -scalars["y11_im"] / w0
    p["c2"] = -scalars["y22_im"] / w0
    lag = -math.atan2(scalars["y21_im"], scalars["y21_re"])
    if scalars["y21_re"] < 0:
        lag = -math.atan2(-scalars["y21_im"], -scalars["y21_re"])
    p["taux"] = math.tan(lag) / w0

    # PREAMPLIFIER
    pre = _sweep(folder, "sweep_pre.txt", ["v(xdut.xloop.o)", "v(xdut.xloop.om)"])
    fp = fit_tanh(pre["v-sweep"], pre["v(xdut.xloop.o)"], ut)
    p["gpre"] = scalars["pre_gain"]
    p["npre"] = fp["n"]
    p["opre"] = scalars["pre_o"]

    # FOLLOWERS
    for k, name in ((1, "h1"), (2, "h2")):
        f = _sweep(folder, f"sweep_{name}.txt", [f"i(vf{name})", "v(xdut.xloop.o)", "v(xdut.xloop.om)"])
        ff = fit_follower(f["v-sweep"], f[f"i(vf{name})"], ut)
        gate = float(np.median(f["v(xdut.xloop.o)" if k == 1 else "v(xdut.xloop.om)"]))
        p[f"vgs{k}"] = gate - ff["h_at_sink"]
        if k == 1:
            p["isf"] = ff["sink"]
            p["nf"] = ff["n"]
    gate = _sweep(folder, "sweep_gate.txt", ["i(vfh1)", "v(xdut.xloop.o)"])
    ratio = (gate["i(vfh1)"] + p["isf"]) / p["isf"]
    keep = (ratio > 0.3) & (ratio < 30)
    if keep.sum() < 5:
        raise ModelError("follower gate: too few points in the exponential region")
    p["ng"] = 1.0 / (np.polyfit(gate["v(xdut.xloop.o)"][keep], np.log(ratio[keep]), 1)[0] * ut)

    # OTA BALANCE
    o = _sweep(folder, "sweep_ota.txt", ["i(vfint)", "v(h2)"])
    balance = crossing(o["v-sweep"], o["i(vfint)"] - np.median(o["i(vfint)"][[0, -1]]))
    tap = at["v(xdut.xloop.rhi)"] - at["v(xdut.xloop.rlo)"]
    p["ktap"] = tap / at["v(aref)"]
    p["voff"] = balance - float(np.median(o["v(h2)"])) - tap

    # IBC WINDOW, per unit of IBA IBB
    window = _sweep(folder, "sweep_ibc.txt", ["i(vsibc)", "i(vsiba)", "i(vsibb)"])
    fw = fit_window(window["v-sweep"], window["i(vsibc)"])
    p["iab0"] = iba * ibb
    p["ibcfl"] = fw["floor"]
    p["ibcst"] = fw["span"]
    p["vmid"] = fw["centre"]
    p["vw"] = fw["width"]

    # START SEQUENCE
    rel = load_wrdata(folder / "release.txt", ["v(xdut.xloop.hold)", "v(int)", "i(vsibc)", "v(en)",
                                               "v(xdut.xloop.xota.rz)"])
    t = rel["time"]
    hold = rel["v(xdut.xloop.hold)"]
    enabled = t > 10e-6
    high = np.nonzero(enabled & (hold > vdd / 2))[0]
    if len(high) == 0:
        raise ModelError("release: hold never rises after en")
    after = np.nonzero((t > t[high[0]]) & (hold < vdd / 2))[0]
    if len(after) == 0:
        raise ModelError("release: hold not released within the run")
    t_release = float(t[after[0]])
    p["trel"] = t_release - 10e-6
    # The hold ties the integrator capacitor to the start level and leaves int where the
    # second stage's replica bias puts it, so the two differ until the release.
    p["vst"] = float(np.interp(t_release - 2e-6, t, rel["v(xdut.xloop.xota.rz)"]))
    p["vih"] = float(np.interp(t_release - 2e-6, t, rel["v(int)"]))

    # SUPPLY
    p["idd0"] = -at["i(vdd)"] - iba - ibb - at["i(vsibc)"] - pin

    p.update(DESIGN)
    return p


# MODEL RUNS

def model_card(name, params):
    fields = " ".join(f"{key}={value:.8g}" for key, value in sorted(params.items()))
    return f".model {name} cirquad {fields}"


def model_deck(bench_text, params):
    """An oscillator bench with the model in place of the macro."""
    dut = "XDUT vdd 0 en ibias aref t0 t1 t2 t3 t4 t5 vo1 vo2 io1 io2 cirquad"
    if bench_text.count(dut) != 1:
        raise ModelError("bench text has no single macro instance")
    text = bench_text.replace(dut, "NDUT vdd 0 en ibias aref t0 t1 t2 t3 t4 t5 vo1 vo2 io1 io2 cirquad_model\n"
                              + model_card("cirquad_model", params))
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} not found, run make model")
    text = text.replace(".control\n", f".control\npre_osdi {OSDI}\n", 1)
    return text


def write_card(path, params):
    Path(path).write_text("".join(f"{key} = {value:.8g}\n" for key, value in sorted(params.items())))
