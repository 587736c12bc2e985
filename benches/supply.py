#!/usr/bin/env python3
# Supply current of each block at the trimmed code, averaged over the settled window.

from pathlib import Path

import osc
from cirquad import measure, trim

# Each level file, the path of its instance in the bench, and the blocks split off in it
BLOCKS = {
    "cirquad": ("xdut.", {"XDAC": "trim_dac", "XCORE": "core", "XLOOP": "amp_loop"}),
    "amp_loop": ("xdut.xloop.", {"XPRE": "preamp", "XREL": "release", "XOTA": "pi_ota", "XREP": "replica"}),
}


def split_supplies(cell, instances, folder):
    """A copy of the cell's level file in which each listed instance takes vdd through
    its own 0 V source."""
    lines = []
    for line in (osc.ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] in instances:
            if words[1] != "vdd":
                raise osc.BenchError(f"{cell}: instance {words[0]} does not take vdd first")
            node = f"vdd_{words[0].lower()}"
            lines.append(f"V{words[0][1:]} vdd {node} 0")
            line = " ".join([words[0], node] + words[2:])
        lines.append(line)
    path = folder / f"{cell}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def probe(path, instance):
    return f"i(v.{path}v{instance[1:].lower()})"


def main():
    env = osc.environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    trim_header = osc.header_at(env["SIGNOFF_HEADER"], osc.TRIM_TEMP, osc.TRIM_VDD)
    vdd = float(env["SIGNOFF_VDD"])
    header = osc.header_at(env["SIGNOFF_HEADER"], float(env["SIGNOFF_TEMP"]), vdd)

    # TRIM
    result = trim.trim(lambda code: osc.trim_frequency(env, trim_header, code))

    # SPLIT RUN
    levels = {cell: split_supplies(cell, instances, folder) for cell, (_, instances) in BLOCKS.items()}
    missing = set(levels) - set(osc.upper_levels(env))
    if missing:
        raise osc.BenchError(f"the netlist already defines {', '.join(sorted(missing))}")
    probes = {name: probe(path, instance) for path, instances in BLOCKS.values()
              for instance, name in instances.items()}
    wave = osc.simulate(env, "supply", header, result.code, vdd, osc.SETTLED[1], osc.AREF,
                        probes=list(probes.values()), levels=levels)
    t = wave["time"]

    def current(vector, sign=1.0):
        return sign * measure.average(t, wave[vector], *osc.SETTLED) * 1e6

    figures = {"idd_ua": current("i(vdd)", -1.0)}
    figures |= {f"{name}_ua": current(vector) for name, vector in probes.items()}
    figures["amp_loop_own_ua"] = figures["amp_loop_ua"] - sum(
        figures[f"{name}_ua"] for name in BLOCKS["amp_loop"][1].values())
    figures["ibias_source_ua"] = figures["idd_ua"] - sum(
        figures[f"{name}_ua"] for name in BLOCKS["cirquad"][1].values())
    figures["code"] = result.code
    osc.report(figures)
    return 0


if __name__ == "__main__":
    osc.run("supply", main)
