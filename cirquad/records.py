#!/usr/bin/env python3
"""Table and plot of one long record on the model, from its signoff sim folder."""

import argparse
import csv
import datetime
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cirquad import markers  # noqa: E402
from cirquad.measure import load_figures  # noqa: E402

DOC = ROOT / "doc" / "model_records.rst"
CORNERS = ("tt", "ss_cold", "ff_hot")
TARGET_KHZ = 50.0
TOLERANCE_PCT = 1.5
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def runs(folder, bench, corner):
    """Run folders of one bench at one corner, samples in order."""
    base = Path(folder) / "spec" / bench
    found = [path for path in base.glob(f"{corner}*") if path.is_dir()]

    def order(path):
        name = path.name
        return int(name.rsplit("_", 1)[1]) if "_sample_" in name else 0
    return sorted(found, key=order)


def figures_of(run, names):
    """Figures printed by a run, or the reason it gave none."""
    log = run / "command.log"
    if not log.is_file():
        return None, "no command.log"
    if not log.read_text(errors="replace").strip():
        return None, "command.log is empty: the run stopped before it printed anything"
    values = load_figures(log)
    missing = [name for name in names if name not in values]
    if missing:
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
        return None, re.sub(r"/\S+", "(run folder)", lines[-1])[:160] if lines else "empty command.log"
    return values, None


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines.extend("     - " + str(cell) for cell in row[1:])
    return "\n".join(lines) + "\n"


def stamp(command):
    return (f"Made by ``{command}`` on {datetime.date.today().isoformat()}, on the model with its parameters "
            "from block runs of the extracted core and the schematic blocks (transistor figures on the same "
            "netlists).\n\n")


def finish(figure, axes, xlabel, ylabel, title, name):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(f"{title} (cirquad/records.py)", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)


def failure_list(what, failures):
    """The record's line on runs that gave no figure, which names each of them."""
    if not failures:
        return f"\n{what} whose run gave no figure: none.\n"
    return f"\n{what} whose run gave no figure:\n\n" + "\n".join(f"- {failure}" for failure in failures) + "\n"


def write(section, text):
    markers.replace_between(DOC, f".. begin {section}\n", f".. end {section}\n", "\n" + text + "\n", "records")


# TRIM OVER MISMATCH SAMPLES

def residual_summary(values):
    """Count, mean, sigma, extremes and the count inside the tolerance of residuals in %."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no residuals")
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / max(count - 1, 1))
    return {"count": count, "mean": mean, "sigma": sigma, "lowest": min(values), "highest": max(values),
            "inside": sum(1 for value in values if abs(value) <= TOLERANCE_PCT)}


def worst_residual(residuals):
    """(corner, residual) of largest magnitude over every corner's samples; None if there are none.
    On equal magnitudes the first corner in CORNERS order wins."""
    worst = None
    for corner in sorted(residuals, key=lambda name: CORNERS.index(name) if name in CORNERS else len(CORNERS)):
        for value in residuals[corner]:
            if worst is None or abs(value) > abs(worst[1]):
                worst = (corner, float(value))
    return worst


def record_trim(folder, command):
    plt = pyplot()
    rows = []
    failures = []
    residuals = {}
    for corner in CORNERS:
        values = []
        for run in runs(Path(folder) / corner, "trim_model", corner):
            figures, reason = figures_of(run, ["f_khz", "code"])
            if figures is None:
                failures.append(f"{run.name}: {reason}")
                continue
            values.append(100.0 * (figures["f_khz"] - TARGET_KHZ) / TARGET_KHZ)
        residuals[corner] = values
        if not values:
            rows.append([corner, 0, "", "", "", "", ""])
            continue
        summary = residual_summary(values)
        rows.append([corner, summary["count"], f"{summary['mean']:+.3f}", f"{summary['sigma']:.3f}",
                     f"{summary['lowest']:+.3f}", f"{summary['highest']:+.3f}",
                     f"{summary['inside']} ({100.0 * summary['inside'] / summary['count']:.1f} %)"])
    worst = worst_residual(residuals)
    text = stamp(command)
    text += table(["corner", "samples trimmed", "mean (%)", "sigma (%)", "lowest (%)", "highest (%)",
                   "inside 50 kHz +-1.5 %"], rows)
    if worst is not None:
        text += f"\nThe worst residual is {worst[1]:+.3f} % ({worst[0]}).\n"
    text += failure_list("Samples", failures)
    text += "\n.. image:: model_trim_residual.png\n"
    write("trim", text)

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    bins = [x / 10.0 for x in range(-20, 21)]
    for corner, values in residuals.items():
        axes.hist(values, bins=bins, histtype="step", color=COLOURS[corner], label=corner)
    for edge in (-TOLERANCE_PCT, TOLERANCE_PCT):
        axes.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
    finish(figure, axes, "trimmed frequency - 50 kHz (%)", "samples",
           "Trim on the model over mismatch samples", "model_trim_residual.png")


# FREQUENCY AGAINST CODE

def record_codes(folder, command):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    rows = []
    failures = []
    for corner in CORNERS:
        found = runs(folder, "codes", corner)
        if not found or not (found[0] / "codes.csv").is_file():
            failures.append(f"{corner}: " + (figures_of(found[0], ["spot_err_max_pct"])[1] if found else "no run"))
            continue
        with open(found[0] / "codes.csv") as handle:
            data = list(csv.DictReader(handle))
        codes = [int(row["code"]) for row in data]
        model = [float(row["f_model_khz"]) for row in data]
        axes.plot(codes, model, color=COLOURS[corner], linewidth=1, label=f"{corner} model")
        spots = [(int(row["code"]), float(row["f_model_khz"]), float(row["f_transistors_khz"]))
                 for row in data if row["f_transistors_khz"]]
        axes.plot([s[0] for s in spots], [s[2] for s in spots], "o", color=COLOURS[corner], markersize=4,
                  markerfacecolor="none", label=f"{corner} transistors")
        steps = [model[k + 1] - model[k] for k in range(len(model) - 1)]
        for code, f_model, f_transistors in spots:
            rows.append([corner, code, f"{f_model:.3f}", f"{f_transistors:.3f}",
                         f"{100.0 * (f_model - f_transistors) / f_transistors:+.2f}"])
        rows.append([corner, "0 to 63", f"{model[0]:.2f} to {model[-1]:.2f}", "",
                     f"steps {1e3 * min(steps):.0f} to {1e3 * max(steps):.0f} Hz"])
    text = stamp(command)
    text += table(["corner", "code", "model (kHz)", "transistors (kHz)", "model error (%)"], rows)
    text += failure_list("Corners", failures)
    text += "\n.. image:: model_codes.png\n"
    write("codes", text)

    axes.axhline(TARGET_KHZ, color="grey", linestyle="--", linewidth=0.8)
    finish(figure, axes, "trim code", "frequency (kHz)", "Frequency against code at each corner",
           "model_codes.png")


# LONG SPECTRUM

def record_spectrum(folder, command):
    import numpy as np
    plt = pyplot()
    names = ["code", "f_khz", "cycles", "amp_mv", "thd_pct"] + [f"hd{k}_dbc" for k in range(2, 8)]
    rows = []
    failures = []
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        found = runs(folder, "spectrum", corner)
        figures, reason = figures_of(found[0], names) if found else (None, "no run")
        if figures is None:
            failures.append(f"{corner}: {reason}")
            continue
        rows.append([corner, int(figures["code"]), f"{figures['cycles']:.0f}", f"{figures['amp_mv']:.2f}",
                     f"{figures['thd_pct']:.3f}"] + [f"{figures[f'hd{k}_dbc']:.1f}" for k in range(2, 6)])
        data = np.loadtxt(found[0] / "spectrum.txt")
        peak = data[:, 1].max()
        axes.plot(data[:, 0] / 1e3, 20 * np.log10(np.maximum(data[:, 1] / peak, 1e-9)), color=COLOURS[corner],
                  linewidth=0.7, label=corner)
    text = stamp(command)
    text += table(["corner", "code", "cycles", "amplitude (mV)", "THD (%)", "HD2 (dBc)", "HD3 (dBc)",
                   "HD4 (dBc)", "HD5 (dBc)"], rows)
    text += failure_list("Corners", failures)
    text += "\n.. image:: model_spectrum.png\n"
    write("spectrum", text)

    axes.set_xlim(0, 400)
    axes.set_ylim(-140, 5)
    finish(figure, axes, "frequency (kHz)", "vo1 (dBc)", "Spectrum of vo1 over 2000 cycles, model",
           "model_spectrum.png")


# AMPLITUDE AGAINST AREF

def record_aref(folder, command):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    table_rows = {}
    failures = []
    for corner in CORNERS:
        found = runs(folder, "aref_sweep", corner)
        if not found or not (found[0] / "aref.csv").is_file():
            failures.append(f"{corner}: " + (figures_of(found[0], ["amp_aref060_mv"])[1] if found else "no run"))
            continue
        with open(found[0] / "aref.csv") as handle:
            data = list(csv.DictReader(handle))
        aref = [float(row["aref_v"]) for row in data]
        amplitude = [float(row["amp_model_mv"]) for row in data]
        axes.plot(aref, amplitude, "o-", color=COLOURS[corner], markersize=3, linewidth=1, label=corner)
        for value, amp in zip(aref, amplitude):
            table_rows.setdefault(f"{value:.2f}", {})[corner] = f"{amp:.2f}"
    rows = [[value] + [columns.get(corner, "") for corner in CORNERS] for value, columns in table_rows.items()]
    text = stamp(command)
    text += table(["aref (V)"] + [f"{corner} (mV)" for corner in CORNERS], rows)
    text += failure_list("Corners", failures)
    text += "\n.. image:: model_aref.png\n"
    write("aref", text)

    finish(figure, axes, "aref (V)", "vo1 amplitude (mV peak)", "Amplitude against aref at code 32, model",
           "model_aref.png")


# MODEL AGAINST TRANSISTORS AND ITS PARAMETERS, FROM A SIGN-OFF RUN

AGREEMENT = [("frequency (kHz)", "f_model_khz", "f_transistors_khz", "{:.3f}"),
             ("amplitude (mV)", "amp_model_mv", "amp_transistors_mv", "{:.2f}"),
             ("phase (deg)", "phase_model_deg", "phase_transistors_deg", "{:.2f}"),
             ("t90 (ms)", "t90_model_ms", "t90_transistors_ms", "{:.3f}"),
             ("CPU of the run (s)", "cpu_model_s", "cpu_transistors_s", "{:.2f}")]


def record_agreement(folder, command):
    names = ["f_err_pct", "cpu_blocks_s"] + [name for _, a, b, _ in AGREEMENT for name in (a, b)]
    rows = []
    failures = []
    blocks = []
    for corner in CORNERS:
        found = runs(folder, "model", corner)
        figures, reason = figures_of(found[0], names) if found else (None, "no run")
        if figures is None:
            failures.append(f"{corner}: {reason}")
            continue
        for label, model_name, transistor_name, form in AGREEMENT:
            rows.append([corner, label, form.format(figures[model_name]), form.format(figures[transistor_name])])
        rows.append([corner, "frequency error (%)", f"{figures['f_err_pct']:+.2f}", ""])
        blocks.append(f"{corner} {figures['cpu_blocks_s']:.0f} s")
    text = stamp(command)
    text += table(["corner", "figure", "model", "transistors"], rows)
    text += "\nCPU of the block runs that give the parameters: " + (", ".join(blocks) or "none") + ".\n"
    text += failure_list("Corners", failures)
    write("agreement", text)


def record_parameters(folder, command):
    cards = {}
    for corner in CORNERS:
        found = runs(folder, "model", corner)
        card = found[0] / "blocks" / "card.txt" if found else None
        if card is None or not card.is_file():
            continue
        cards[corner] = dict(line.split(" = ") for line in card.read_text().splitlines() if " = " in line)
    names = sorted({name for card in cards.values() for name in card})
    rows = [[name] + [f"{float(cards[corner][name]):.4g}" if name in cards.get(corner, {}) else ""
                      for corner in CORNERS] for name in names]
    text = stamp(command)
    text += table(["parameter"] + list(CORNERS), rows)
    missing = [corner for corner in CORNERS if corner not in cards]
    text += "\nCorners with no parameters: " + (", ".join(missing) if missing else "none") + ".\n"
    write("parameters", text)


RECORDS = {"trim": record_trim, "codes": record_codes, "spectrum": record_spectrum, "aref": record_aref,
           "agreement": record_agreement, "parameters": record_parameters}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("folder", help="the --out folder of the record's signoff sim run")
    parser.add_argument("command", help="the command that made the run, as recorded")
    args = parser.parse_args()
    RECORDS[args.record](args.folder, args.command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
