import math
from pathlib import Path

import numpy as np
import pytest

from cirquad import model, records

UT = model.K_OVER_Q * 300.15
CELLS = Path(__file__).resolve().parent.parent / "cells"


def instances(text):
    return [line.split()[0] for line in text.splitlines() if line[:1] in "XxRrCc" and line.split()]


# FITS

def test_tanh_fit_recovers_a_pair():
    x = np.linspace(-0.15, 0.15, 31)
    y = 250e-9 * np.tanh((x - 0.004) / (2 * 1.4 * UT)) + 3e-9
    fit = model.fit_tanh(x, y, UT)
    assert fit["i"] == pytest.approx(250e-9, rel=1e-2)
    assert fit["n"] == pytest.approx(1.4, abs=0.011)
    assert fit["x0"] == pytest.approx(0.004, abs=0.0011)
    assert fit["c"] == pytest.approx(3e-9, abs=1e-9)


def test_tanh_fit_rejects_a_line():
    x = np.linspace(-0.15, 0.15, 31)
    with pytest.raises(model.ModelError):
        model.fit_tanh(x, 1e-6 * x ** 3 + 1e-9 * np.sin(40 * x) + 1e-7, UT)


def test_follower_fit_recovers_sink_and_slope():
    h = np.linspace(0.48, 0.8, 81)
    sink = 6e-9
    current = sink * (np.exp(-(h - 0.6) / (1.15 * UT)) - 1)
    fit = model.fit_follower(h, current, UT)
    assert fit["sink"] == pytest.approx(sink, rel=5e-3)
    assert fit["n"] == pytest.approx(1.15, rel=1e-3)
    assert fit["h_at_sink"] == pytest.approx(0.6, abs=1e-4)


def test_follower_fit_needs_a_sink():
    h = np.linspace(0.5, 0.7, 51)
    with pytest.raises(model.ModelError):
        model.fit_follower(h, np.exp(-h / UT), UT)


def test_window_fit():
    v = np.linspace(0, 1.2, 61)
    i = 0.3e-6 + 0.5e-6 / (1 + np.exp(-(v - 0.7) / 0.1))
    fit = model.fit_window(v, i)
    assert fit["centre"] == pytest.approx(0.7, abs=0.005)
    assert fit["width"] == pytest.approx(0.1, rel=0.05)
    assert fit["floor"] == pytest.approx(0.3e-6, rel=0.05)


def test_crossing_interpolates_and_fails_without_one():
    assert model.crossing([0, 1, 2], [-1, 1, 3]) == pytest.approx(0.5)
    with pytest.raises(model.ModelError):
        model.crossing([0, 1, 2], [1, 2, 3])


# PROBE LEVELS

def test_probe_levels_keep_the_device_order(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core vdd vss vo1 vo2 io1 io2 vcmq iba ibb ibc ibv en\n.ends core\n")
    loop, top = model.probe_levels({"SIGNOFF_NETLIST": str(netlist)})
    assert instances(loop) == instances((CELLS / "amp_loop.spice").read_text())
    assert instances(top) == instances((CELLS / "cirquad.spice").read_text())
    assert "XREL vdd vss enrel hold holdb release" in loop
    assert top.splitlines()[0].endswith("vcmq iba ibb iba_d ibb_d ibc_l ibc vm h1 h2 int enrel")


def test_probe_levels_add_the_core_when_it_is_not_drawn(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fcs_a vdd vss p n z io1 vcmq iba en\n.ends fcs_a\n")
    texts = model.probe_levels({"SIGNOFF_NETLIST": str(netlist)})
    assert len(texts) == 3 and texts[0].startswith(".subckt core")


def test_replace_once_refuses_a_missing_line():
    with pytest.raises(model.ModelError):
        model._replace_once("XA a b c\n", "XB", "XC", "cell")


# MODEL DECK

def test_model_deck_replaces_the_macro(monkeypatch, tmp_path):
    osdi = tmp_path / "cirquad.osdi"
    osdi.write_text("")
    monkeypatch.setattr(model, "OSDI", osdi)
    bench = "XDUT vdd 0 en ibias aref t0 t1 t2 t3 t4 t5 vo1 vo2 io1 io2 cirquad\n.control\nrun\n.endc\n"
    deck = model.model_deck(bench, {"c1": 1e-11, "ka": 1.1})
    assert "XDUT" not in deck
    assert "NDUT vdd 0 en ibias aref t0 t1 t2 t3 t4 t5 vo1 vo2 io1 io2 cirquad_model" in deck
    assert ".model cirquad_model cirquad c1=1e-11 ka=1.1" in deck
    assert f".control\npre_osdi {osdi}\n" in deck


def test_model_deck_needs_the_compiled_model(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "OSDI", tmp_path / "missing.osdi")
    with pytest.raises(model.ModelError):
        model.model_deck("XDUT vdd 0 en ibias aref t0 t1 t2 t3 t4 t5 vo1 vo2 io1 io2 cirquad\n.control\n", {})


def test_model_deck_needs_one_macro():
    with pytest.raises(model.ModelError):
        model.model_deck("* no macro\n.control\n", {})


# RESIDUALS OF THE TRIM RECORD

def test_residual_summary():
    summary = records.residual_summary([0.5, -1.0, 2.0, 1.5])
    assert summary["count"] == 4
    assert summary["mean"] == pytest.approx(0.75)
    assert summary["lowest"] == -1.0 and summary["highest"] == 2.0
    assert summary["inside"] == 3
    assert summary["sigma"] == pytest.approx(math.sqrt(((0.25 ** 2) + 1.75 ** 2 + 1.25 ** 2 + 0.75 ** 2) / 3))


def test_residual_summary_needs_values():
    with pytest.raises(ValueError):
        records.residual_summary([])


@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt")])
def test_worst_residual_over_unequal_corners_in_either_order(order):
    results = {"tt": [0.2, -0.4], "ss_cold": [1.1, -1.3, 0.0], "ff_hot": [0.9]}
    residuals = {corner: results[corner] for corner in order}
    assert records.worst_residual(residuals) == ("ss_cold", -1.3)
    reversed_samples = {corner: list(reversed(results[corner])) for corner in order}
    assert records.worst_residual(reversed_samples) == ("ss_cold", -1.3)


def test_worst_residual_tie_goes_to_the_first_corner():
    assert records.worst_residual({"ff_hot": [-0.8], "tt": [0.8]}) == ("tt", 0.8)
    assert records.worst_residual({"tt": []}) is None


def test_bias_law_is_a_line_in_the_log_of_the_bias():
    reference = 250e-9
    fits = []
    for bias in (170e-9, 250e-9, 330e-9):
        level = math.log(bias / reference)
        fits.append((bias, {"i": bias * (1.1 - 0.05 * level), "n": 1.6 + 0.3 * level}))
    law = model.bias_law("a", fits, reference)
    assert law["ka"] == pytest.approx(1.1) and law["kla"] == pytest.approx(-0.05)
    assert law["na"] == pytest.approx(1.6) and law["nla"] == pytest.approx(0.3)
    assert law["iba0"] == reference


def test_bias_law_needs_two_currents():
    with pytest.raises(model.ModelError):
        model.bias_law("b", [(250e-9, {"i": 2.6e-7, "n": 1.6})], 250e-9)


def write_sweep(path, values):
    rows = [" v-sweep i(x)"] + [f" {v:.4f} {2 * v:.4f}" for v in values]
    path.write_text("\n".join(rows) + "\n")


def test_sweep_halves_are_joined_in_order(tmp_path):
    write_sweep(tmp_path / "sweep_a_up.txt", [0.01 * k for k in range(16)])
    write_sweep(tmp_path / "sweep_a_down.txt", [-0.01 * k for k in range(1, 16)])
    sweep = model._sweep(tmp_path, "sweep_a.txt", ["i(x)"])
    assert list(np.round(sweep["v-sweep"], 4)) == [round(0.01 * k, 4) for k in range(-15, 16)]
    assert np.allclose(sweep["i(x)"], 2 * sweep["v-sweep"])


def test_sweep_half_missing_fails(tmp_path):
    write_sweep(tmp_path / "sweep_a_up.txt", [0.01 * k for k in range(16)])
    with pytest.raises(model.ModelError):
        model._sweep(tmp_path, "sweep_a.txt", ["i(x)"])
