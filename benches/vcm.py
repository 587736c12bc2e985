#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cirquad import loopgain, measure, netlist  # noqa: E402

PROBE_STEP = 30e-9
FREQUENCIES = "dec 40 100 1G"

# The core's resonator is held damped (IBC above the oscillation condition at
# every corner), so the operating point and the AC sweep see a quiet core.
FIXTURE = """
* SUPPLY AND ENABLE
Vdd vdd 0 {{vdd}}
Ven en_src 0 {{vdd}}
Ren en_src en 10k
Cen en 0 1p

* BIAS AS IN USE, CODE 32
Biba vdd iba I=213n*(temper+273.15)/300.15
Riba vdd iba 100Meg
Ciba vdd iba 1p
Bibb vdd ibb I=213n*(temper+273.15)/300.15
Ribb vdd ibb 100Meg
Cibb vdd ibb 1p
Bibv vdd ibv I=100n*(temper+273.15)/300.15
Ribv vdd ibv 100Meg
Cibv vdd ibv 1p
Ibc vdd ibc 500n
Ribc vdd ibc 100Meg
Cibc vdd ibc 1p

{tie}
XC vdd 0 vo1 vo2 io1 io2 vcmq iba ibb ibc ibv en tie tieb core
Cvo1 vo1 0 0.5p
Cvo2 vo2 0 0.5p
Vio1 io1 0 0.6
Vio2 io2 0 0.6

.param vac=0 iac=0 pac=0
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let offset_mv = (v({vcm})-v({vcmq}))*1000
echo "vcm_offset_mv = $&offset_mv"

* VOLTAGE INJECTION
alterparam vac=1
reset
ac {sweep}
let tv = -v({fd})/v({brk})
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata tv.txt tv_re tv_im

* CURRENT INJECTION
alterparam vac=0
alterparam iac=1
reset
ac {sweep}
let iy = {iy}
let ti = iy/(1-iy)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata ti.txt ti_re ti_im

* IMPEDANCE
alterparam iac=0
alterparam pac=1
reset
ac {sweep}
let zmag = mag(v({vcm}))
meas ac z50k find zmag at=50k
let z50k_kohm = z50k/1000
echo "z50k_kohm = $&z50k_kohm"

* STEP OF 30 NA
alterparam pac=0
reset
tran 2n 60u 0 20n
meas tran v0 avg v({vcm}) from=10u to=19u
meas tran vend avg v({vcm}) from=55u to=60u
meas tran v26 find v({vcm}) at=26u
let settle_5us_pct = 100*abs(v26-vend)/abs(vend-v0)
echo "settle_5us_pct = $&settle_5us_pct"
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def injection(step):
    return ["* LOOP BREAK AT THE SHUNT GATE",
            "Vinj brk fd dc 0 ac {vac}",
            "Iinj 0 brk dc 0 ac {iac}",
            f"Iprobe 0 vcm dc 0 ac {{pac}} pulse(0 {step:g} 20u 1u 1u 1 2)"]


def netlist_cut(text):
    """The netlist with the shunt's gate cut, the cut subcircuit's instance prefix, the
    files to include and the follower's gate net."""
    names = netlist.subcircuit_names(text)
    if "fcs_bc" in names:
        includes = [] if "core" in names else [ROOT / "cells" / "core.spice"]
        subckt, prefix, fd = "fcs_bc", "xc.xbc.", "fd"
    elif "core" in names:
        # The drawn core comes as one flat subcircuit, with fcs_bc's nets prefixed.
        subckt, prefix, fd, includes = "core", "xc.", "xbc_fd", []
    else:
        raise BenchError("the netlist defines neither core nor fcs_bc")
    extra = [line.replace(" fd ", f" {fd} ") for line in injection(PROBE_STEP)]
    return netlist.cut_gate(text, subckt, "sg13_lv_pmos", fd, "vcm", "brk", extra), prefix, includes, fd


def run_case(run, cut, prefix, includes, fd, tie):
    """The buffer's figures with the hold switches open (tie low) or closed (tie high)."""
    run.mkdir(parents=True, exist_ok=True)
    (run / "cells_cut.spice").write_text(cut)
    source = "v." + prefix + "vinj"
    deck = ["* vcm buffer loop, broken at the shunt gate",
            Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            f".include {run / 'cells_cut.spice'}"]
    deck += [f".include {path}" for path in includes]
    deck.append(FIXTURE.format(vcm="xc.vcm", vcmq="vcmq", fd=prefix + fd, brk=prefix + "brk",
                               iy=f"i({source})", sweep=FREQUENCIES,
                               tie="Vtie tie 0 {vdd}\nVtieb tieb 0 0" if tie else "Vtie tie 0 0\nVtieb tieb 0 {vdd}"))
    (run / "run.sp").write_text("\n".join(deck))

    log = run / "run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small|simulation interrupted", output):
        raise BenchError(f"ngspice failed in {run}, see {log}")

    tv = measure.load_wrdata(run / "tv.txt", ["tv_re", "tv_im"], scale="frequency")
    ti = measure.load_wrdata(run / "ti.txt", ["ti_re", "ti_im"], scale="frequency")
    if not np.array_equal(tv["frequency"], ti["frequency"]):
        raise BenchError("the two injections were swept at different frequencies")
    loop = loopgain.combine(tv["tv_re"] + 1j * tv["tv_im"], ti["ti_re"] + 1j * ti["ti_im"])
    unity, margin = loopgain.phase_margin(tv["frequency"], loop)

    figures = measure.load_figures(log, ["vcm_offset_mv", "z50k_kohm", "settle_5us_pct"])
    figures["dc_gain_db"] = 20 * np.log10(abs(loop[0]))
    figures["ugf_mhz"] = unity / 1e6
    figures["pm_deg"] = margin
    return figures


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise BenchError(f"missing environment: {name}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    cut, prefix, includes, fd = netlist_cut(Path(os.environ["SIGNOFF_NETLIST"]).read_text())

    figures = run_case(folder / "vcm", cut, prefix, includes, fd, tie=False)
    # During the hold C1, C2 and their loads hang on vcm through the hold switches.
    held = run_case(folder / "vcm_hold", cut, prefix, includes, fd, tie=True)
    for name, renamed in (("vcm_offset_mv", "vcm_offset_hold_mv"), ("ugf_mhz", "ugf_hold_mhz"),
                          ("pm_deg", "pm_hold_deg"), ("settle_5us_pct", "settle_5us_hold_pct")):
        figures[renamed] = held[name]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasurementError) as error:
        print(f"vcm: {error}", file=sys.stderr)
        sys.exit(1)
