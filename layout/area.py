import argparse
import sys
from pathlib import Path

import gdstk

from core import flatten, number, read_subcircuits

ROOT = Path(__file__).resolve().parent.parent
KINDS = ("mos", "rhigh", "cmim")
UNDRAWN = ("trim_dac", "amp_loop")


def kind_of(model):
    lowered = model.lower()
    if "mos" in lowered or "tap" in lowered:
        return "mos"
    if "rhigh" in lowered:
        return "rhigh"
    if "cmim" in lowered:
        return "cmim"
    return None


def device_area(subcircuits, cell):
    """um2 of each kind of device in a cell: gate plus drain and source for a MOS, the
    body for rhigh, the plate for cap_cmim."""
    areas = dict.fromkeys(KINDS, 0.0)
    for device in flatten(subcircuits, cell):
        kind = kind_of(device["model"])
        if kind is None:
            continue
        params = {name: number(value) for name, value in device["params"].items()}
        area = params["w"] * params["l"]
        if kind == "mos":
            area += params.get("ad", 0.0) + params.get("as", 0.0)
        areas[kind] += area * 1e12
    return areas


def drawn_regions(gds):
    """The core's bounding box and, for each kind, the box around its placed devices (um2)."""
    top = gdstk.read_gds(gds).top_level()[0]
    boxes = {}
    for reference in top.references:
        name = reference.cell.name if isinstance(reference.cell, gdstk.Cell) else reference.cell
        kind = kind_of(name)
        if kind is None:
            continue
        (x0, y0), (x1, y1) = reference.bounding_box()
        if kind in boxes:
            a0, b0, a1, b1 = boxes[kind]
            boxes[kind] = (min(a0, x0), min(b0, y0), max(a1, x1), max(b1, y1))
        else:
            boxes[kind] = (x0, y0, x1, y1)
    (x0, y0), (x1, y1) = top.bounding_box()
    regions = {kind: (box[2] - box[0]) * (box[3] - box[1]) for kind, box in boxes.items()}
    return (x1 - x0) * (y1 - y0), regions


def main():
    parser = argparse.ArgumentParser(description="Area estimate of the blocks not drawn yet, scaled on the drawn core.")
    parser.add_argument("gds", help="the drawn core (build/gds/core.gds)")
    args = parser.parse_args()

    subcircuits = read_subcircuits(sorted((ROOT / "cells").glob("*.spice")))
    core_box, regions = drawn_regions(args.gds)
    core_devices = device_area(subcircuits, "core")
    missing = [kind for kind in KINDS if kind not in regions or core_devices[kind] == 0]
    if missing:
        sys.exit(f"area: the drawn core has no {', '.join(missing)} to scale on")

    # SCALE FACTORS FROM THE DRAWN CORE
    factors = {kind: regions[kind] / core_devices[kind] for kind in KINDS}
    spread = core_box / sum(regions.values())
    print(f"core: box {core_box:.0f} um2, routing and margins {spread:.2f} over the device regions")
    for kind in KINDS:
        print(f"  {kind}: {core_devices[kind]:.0f} um2 of devices in {regions[kind]:.0f} um2, factor {factors[kind]:.2f}")

    # ESTIMATE
    total = 0.0
    for cell in UNDRAWN:
        areas = device_area(subcircuits, cell)
        estimate = spread * sum(factors[kind] * areas[kind] for kind in KINDS)
        total += estimate
        parts = ", ".join(f"{kind} {areas[kind]:.0f}" for kind in KINDS)
        print(f"{cell}: devices {parts} um2, estimate {estimate:.0f} um2")
    print(f"not drawn, estimate: {total:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
