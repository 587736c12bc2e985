#!/usr/bin/env python3

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import osc
from cirquad import measure

TEMP = 0.0
VDD = 1.32
CODE = 39  # the osc bench's trim code at tt
T_STOP = 120e-6
EDGE_STEP = 7e-9
RUNS = 192
JOBS = 2
HOLD = "v(xdut.xloop.hold)"


def subcircuits(text):
    """Each .subckt ... .ends block of text, by lower-case name."""
    blocks = re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)
    return {block.group(1).lower(): block.group(0) for block in blocks}


def point_netlist(point, out):
    """The point's extracted core with the leaf cells as they stand in cells/ now."""
    blocks = subcircuits((point / "cells.spice").read_text())
    if "core" not in blocks:
        raise osc.BenchError(f"{point / 'cells.spice'}: no core subcircuit")
    text = [blocks.pop("core")]
    for name in blocks:
        path = osc.ROOT / "cells" / f"{name}.spice"
        if not path.is_file():
            raise osc.BenchError(f"{name}: no cells/{name}.spice")
        text.append(path.read_text())
    path = out / "cells.spice"
    path.write_text("\n".join(text) + "\n")
    return path


STALL = re.compile(r"(?i)timestep too small; time = (\S+),")


def one_run(env, header, index):
    """'finished', the time at which the run stalled, or the reason that it says nothing."""
    t_edge = osc.T_ENABLE + index * EDGE_STEP
    enable = [(0.0, 0.0), (t_edge, 0.0), (t_edge + 10e-9, 1.0)]
    name = f"edge{index:03d}"
    try:
        wave = osc.simulate(env, name, header, CODE, VDD, T_STOP, osc.AREF, enable=enable,
                            probes=(HOLD,))
    except osc.BenchError as error:
        log = Path(env["SIGNOFF_DIR"]) / name / "run.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        stall = STALL.search(text)
        return float(stall.group(1)) if stall else str(error)
    falls = measure.crossings(wave["time"], wave[HOLD], 0.5 * VDD, rising=False)
    if not np.any(falls > t_edge):
        return f"{name}: hold never falls, so the release was not reached"
    return "finished"


def main():
    parser = argparse.ArgumentParser(
        description="Stall count of the release edge over enable edges moved in 7 ns steps "
                    "(outside CI).")
    parser.add_argument("point", type=Path,
                        help="folder of one osc, restart or clamp point of a signoff sim run at tt, "
                             "with the corner's header.spice and the extracted core in cells.spice")
    parser.add_argument("out", type=Path, help="folder for the run folders")
    parser.add_argument("--runs", type=int, default=RUNS)
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    args = parser.parse_args()

    userinit = args.point.resolve().parents[2] / "spice"
    if not (userinit / ".spiceinit").is_file():
        raise osc.BenchError(f"no .spiceinit in {userinit}")
    os.environ["SPICE_USERINIT_DIR"] = str(userinit)
    args.out.mkdir(parents=True, exist_ok=True)
    header_path = args.point / "header.spice"
    env = {"SIGNOFF_DIR": str(args.out.resolve()),
           "SIGNOFF_NETLIST": str(point_netlist(args.point, args.out.resolve()))}
    header = osc.header_at(header_path, TEMP, VDD)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda index: one_run(env, header, index), range(args.runs)))

    stalled = [(index, result) for index, result in enumerate(results) if isinstance(result, float)]
    failed = [result for result in results if isinstance(result, str) and result != "finished"]
    corner = header_path.read_text().split()[1]
    print(f"{corner} at {TEMP:g} C and {VDD:g} V, code {CODE}")
    print(f"runs = {args.runs}")
    print(f"stalled = {len(stalled)}")
    for index, time in stalled:
        print(f"enable edge at {(osc.T_ENABLE + index * EDGE_STEP) * 1e6:.3f} us: stalled at {time * 1e6:.2f} us")
    for reason in failed:
        print(f"failed: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    osc.run("release_stall", main)
