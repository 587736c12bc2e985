#!/usr/bin/env python3
# Supply sensitivity of the bias lines and the frequency at a fixed code, at the run's temperature.

from pathlib import Path

import osc
from cirquad import measure, netlist

CODE = 32
SUPPLIES = (1.08, 1.2, 1.32)
T_STOP = osc.T_TRIM
WINDOW = osc.TRIM_WINDOW
PTAT_NA = 100.0
BIAS_SOURCE_OHM = 100e6

# Tail devices: the core's own net when it comes extracted, else the FCS cell and its net
TAILS = {
    "tail_a": ("xa_tail", "iba", "fcs_a", "tail"),
    "tail_b": ("xbc_tailb", "ibb", "fcs_bc", "tailb"),
    "tail_c": ("xbc_tailc", "ibc", "fcs_bc", "tailc"),
}
CELL_PATHS = {"fcs_a": "xdut.xcore.xa.", "fcs_bc": "xdut.xcore.xbc."}


def tail_probes(text):
    """Drain-current vectors of the tail devices of each FCS, and the tail node, by name."""
    extracted = "core" in netlist.subcircuit_names(text)
    currents, nodes = {}, {}
    for name, (flat_net, gate, cell, net) in TAILS.items():
        if extracted:
            found = netlist.devices(text, "core", "sg13_lv_nmos", gate, flat_net)
            path, node = "xdut.xcore.", flat_net
        else:
            found = netlist.devices(text, cell, "sg13_lv_nmos", gate, net)
            path, node = CELL_PATHS[cell], net
        currents[name] = [f"@n.{path}{device}.nsg13_lv_nmos[ids]" for device in found]
        nodes[f"v{name}"] = f"v({path}{node})"
    return currents, nodes


def per_volt(values):
    """Relative change per volt from the lowest to the highest supply, in %/V."""
    low, middle, high = (values[supply] for supply in SUPPLIES)
    return 100.0 * (high - low) / (middle * (SUPPLIES[-1] - SUPPLIES[0]))


def main():
    env = osc.environment()
    temp = float(env["SIGNOFF_TEMP"])
    run = Path(env["SIGNOFF_DIR"]) / "supply_sweep"
    top = osc.metered_top(run, ["iba", "ibb", "ibc"])
    tails, tail_nodes = tail_probes(Path(env["SIGNOFF_NETLIST"]).read_text())
    meters = {"iba": "i(v.xdut.viba)", "ibb": "i(v.xdut.vibb)", "ibc": "i(v.xdut.vibc)"}
    nodes = {"vcmq": "v(xdut.vcmq)", "vbias": "v(ibias)"} | tail_nodes
    probes = list(meters.values()) + list(nodes.values()) + [probe for group in tails.values() for probe in group]

    # ONE RUN A SUPPLY
    results = {}
    for vdd in SUPPLIES:
        header = osc.header_at(env["SIGNOFF_HEADER"], temp, vdd)
        wave = osc.simulate(env, f"supply_{vdd:g}", header, CODE, vdd, T_STOP, osc.AREF,
                            probes=probes, levels={"cirquad": top})
        t = wave["time"]
        amp = measure.amplitude(t, wave["v(vo1)"], *WINDOW)
        if amp < osc.MIN_AMPLITUDE:
            raise osc.BenchError(f"no oscillation at {vdd:g} V: {amp * 1e3:.3g} mV peak on vo1")

        def mean(vector):
            return measure.average(t, wave[vector], *WINDOW)

        point = {
            "f_khz": measure.frequency(t, wave["v(vo1)"], *WINDOW) / 1e3,
            "amp_mv": amp * 1e3,
        }
        point |= {f"{name}_mv": mean(vector) * 1e3 for name, vector in nodes.items()}
        # The bench's PTAT source has its 100 Mohm to vdd, so the pin takes more current as vdd rises.
        point["ibias_na"] = PTAT_NA * (temp + 273.15) / 300.15 + (vdd - mean(nodes["vbias"])) / BIAS_SOURCE_OHM * 1e9
        point |= {f"{name}_na": mean(vector) * 1e9 for name, vector in meters.items()}
        # A finger drawn with drain and source swapped reads a negative drain current.
        point |= {f"{name}_na": sum(abs(mean(probe)) for probe in group) * 1e9 for name, group in tails.items()}
        results[vdd] = point

    # FIGURES
    figures = {"code": CODE}
    for vdd, point in results.items():
        figures |= {f"{name}_{vdd:g}": value for name, value in point.items()}
    for name in results[SUPPLIES[0]]:
        low, high = results[SUPPLIES[0]][name], results[SUPPLIES[-1]][name]
        if name.endswith("_na") or name in ("f_khz", "amp_mv"):
            figures[f"{name.rsplit('_', 1)[0]}_pct_per_v"] = per_volt({vdd: results[vdd][name] for vdd in SUPPLIES})
        elif name.endswith("_mv"):
            figures[f"{name}_per_v"] = (high - low) / (SUPPLIES[-1] - SUPPLIES[0])
    osc.report(figures)
    return 0


if __name__ == "__main__":
    osc.run("supply_sweep", main)
