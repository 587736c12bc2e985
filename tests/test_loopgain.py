import math

import numpy as np
import pytest

from cirquad import loopgain, netlist
from cirquad.measure import MeasurementError

F = np.logspace(2, 9, 561)


def two_pole(gain, p1, p2):
    s = 1j * F
    return gain / ((1 + s / p1) * (1 + s / p2))


def exact_margin(gain, p1, p2):
    # |T| = 1 solved on a fine grid, phase from the poles
    fine = np.logspace(2, 9, 200001)
    magnitude = gain / np.sqrt((1 + (fine / p1) ** 2) * (1 + (fine / p2) ** 2))
    unity = fine[np.argmin(np.abs(magnitude - 1))]
    return unity, 180 - math.degrees(math.atan(unity / p1) + math.atan(unity / p2))


# GENERAL FEEDBACK THEOREM

def test_combine_recovers_loaded_loop_gain():
    # forward gain a, return impedance over forward impedance r
    a = two_pole(300, 1e4, 3e6)
    r = 0.2 + 0.05j * F / 1e6
    tv = a + r
    ti = (1 + a) / r
    assert np.allclose(loopgain.combine(tv, ti), a / (1 + r))


def test_combine_is_voltage_gain_for_an_open_gate():
    a = two_pole(300, 1e4, 3e6)
    ti = np.full(F.shape, 1e12 + 0j)
    assert np.allclose(loopgain.combine(a, ti), a, rtol=1e-6)


def test_combine_rejects_garbled_input():
    a = two_pole(300, 1e4, 3e6)
    with pytest.raises(MeasurementError):
        loopgain.combine(a, a[:-1])
    broken = a.copy()
    broken[5] = np.nan
    with pytest.raises(MeasurementError):
        loopgain.combine(broken, a)


# PHASE MARGIN

@pytest.mark.parametrize("p2", [1e6, 2e6, 4e6])
def test_margin_of_two_pole_loop(p2):
    unity, margin = loopgain.phase_margin(F, two_pole(300, 1e4, p2))
    unity_exact, margin_exact = exact_margin(300, 1e4, p2)
    assert unity == pytest.approx(unity_exact, rel=0.02)
    assert margin == pytest.approx(margin_exact, abs=0.5)


def test_margin_tells_factor_two_in_second_pole():
    _, low = loopgain.phase_margin(F, two_pole(300, 1e4, 1e6))
    _, high = loopgain.phase_margin(F, two_pole(300, 1e4, 2e6))
    assert high - low > 10


def test_margin_negative_past_180_degrees():
    s = 1j * F
    loop = 1e4 / (1 + s / 1e3) / (1 + s / 1e5) ** 2
    _, margin = loopgain.phase_margin(F, loop)
    assert margin < 0


def test_margin_survives_a_resonance_below_crossover():
    s = 1j * F
    w0 = 2 * math.pi * 5e4
    notch = (s ** 2 * (2 * math.pi) ** 2 + s * 2 * math.pi * w0 / 3 + w0 ** 2) / (
        s ** 2 * (2 * math.pi) ** 2 + s * 2 * math.pi * w0 / 30 + w0 ** 2)
    plain = two_pole(300, 1e4, 2e6)
    _, margin = loopgain.phase_margin(F, plain * notch)
    _, expected = loopgain.phase_margin(F, plain)
    assert margin == pytest.approx(expected, abs=1)


def test_margin_takes_last_crossing():
    loop = two_pole(300, 1e4, 2e6)
    dip = 1 - 0.999 * (1 / (1 + ((F - 3e5) / 2e4) ** 2))
    _, margin = loopgain.phase_margin(F, loop * dip)
    _, expected = loopgain.phase_margin(F, loop)
    assert margin == pytest.approx(expected, abs=1)


def test_margin_rejects_positive_feedback():
    with pytest.raises(MeasurementError):
        loopgain.phase_margin(F, -two_pole(300, 1e4, 2e6))


def test_margin_rejects_no_crossing_and_garbled_input():
    with pytest.raises(MeasurementError):
        loopgain.phase_margin(F, two_pole(1e9, 1e9, 1e10))
    with pytest.raises(MeasurementError):
        loopgain.phase_margin(F, two_pole(0.5, 1e4, 2e6))
    with pytest.raises(MeasurementError):
        loopgain.phase_margin(F[::-1], two_pole(300, 1e4, 2e6))
    with pytest.raises(MeasurementError):
        loopgain.phase_margin(F[:-1], two_pole(300, 1e4, 2e6))


# LOOP BREAK IN A NETLIST COPY

CELL = """* cells
.subckt buffer vdd vss q out
XMF1 fd q out vss sg13_lv_nmos w=4u l=16u
XMF2 out fd vdd vdd sg13_lv_pmos
+ w=20u l=1u $ shunt
XMF3 out fd vss vss sg13_lv_nmos w=4u l=4u
XMF4 other fd vdd vdd sg13_lv_pmos w=1u l=1u
.ends buffer
.subckt other vdd out fd
XMF2 out fd vdd vdd sg13_lv_pmos w=20u l=1u
.ends other
"""


def test_cut_moves_only_the_shunt_gate():
    text = netlist.cut_gate(CELL, "buffer", "sg13_lv_pmos", "fd", "out", "brk", ["Vinj brk fd 0"])
    lines = text.splitlines()
    assert "XMF2 out brk vdd vdd sg13_lv_pmos w=20u l=1u $ shunt" in lines
    assert "XMF3 out fd vss vss sg13_lv_nmos w=4u l=4u" in lines
    assert "XMF4 other fd vdd vdd sg13_lv_pmos w=1u l=1u" in lines
    assert "XMF2 out fd vdd vdd sg13_lv_pmos w=20u l=1u" in lines
    assert lines.index("Vinj brk fd 0") == lines.index(".ends buffer") - 1


def test_cut_fails_without_match():
    with pytest.raises(MeasurementError):
        netlist.cut_gate(CELL, "buffer", "sg13_lv_pmos", "fdx", "out", "brk", [])
    with pytest.raises(MeasurementError):
        netlist.cut_gate(CELL, "nothere", "sg13_lv_pmos", "fd", "out", "brk", [])


def test_subcircuit_names():
    assert netlist.subcircuit_names(CELL) == ["buffer", "other"]


# DEVICES FOUND BY THEIR TERMINALS

FINGERS = """* extracted
.subckt core vdd vss iba
X17 xa_tail iba vss vss sg13_lv_nmos w=2u l=4u
X18 vss iba xa_tail vss sg13_lv_nmos
+ w=2u l=4u
X19 xa_tail ibb vss vss sg13_lv_nmos w=2u l=4u
X20 xa_tail iba vss vss sg13_lv_pmos w=2u l=4u
X21 xbc_tailb iba vss vss sg13_lv_nmos w=2u l=4u
.ends core
.subckt other vss iba
X1 xa_tail iba vss vss sg13_lv_nmos w=2u l=4u
.ends other
"""


def test_devices_finds_fingers_in_either_orientation():
    assert netlist.devices(FINGERS, "core", "sg13_lv_nmos", "iba", "xa_tail") == ["x17", "x18"]
    assert netlist.devices(FINGERS, "other", "sg13_lv_nmos", "iba", "xa_tail") == ["x1"]


def test_devices_fails_without_match():
    with pytest.raises(MeasurementError):
        netlist.devices(FINGERS, "core", "sg13_lv_nmos", "ibc", "xa_tail")
    with pytest.raises(MeasurementError):
        netlist.devices(FINGERS, "nothere", "sg13_lv_nmos", "iba", "xa_tail")
