import math
from pathlib import Path

import numpy as np
import pytest

from cirquad.measure import (
    MeasurementError,
    amplitude,
    average,
    crossings,
    dip_ratio,
    envelope,
    figure,
    frequency,
    load_figures,
    load_wrdata,
    overshoot,
    peak_ratio,
    phase,
    ripple,
    settle_time,
    t90,
    thd,
    window_envelope,
)

CASES = Path(__file__).parent / "cases"
F0 = 50e3
OMEGA = 2 * math.pi * F0


def uneven_time(stop, mean_step, seed=7):
    # Steps spread over 0.2x..1.8x of the mean, like a simulator with step control
    rng = np.random.default_rng(seed)
    steps = mean_step * (0.2 + 1.6 * rng.random(int(2 * stop / mean_step) + 10))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop - 0.1 * mean_step], stop)


# FILE INPUT

def test_load_wrdata_columns():
    data = load_wrdata(CASES / "osc_wrdata.txt", ["v(vo1)", "i(vdd)"])
    assert set(data) == {"time", "v(vo1)", "i(vdd)"}
    assert data["time"].size == 12
    assert data["time"][2] == pytest.approx(2.5e-6)
    assert data["v(vo1)"][7] == pytest.approx(0.9)
    assert data["i(vdd)"][5] == pytest.approx(-1.25e-4)


def test_load_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        load_wrdata(tmp_path / "absent.txt", ["v(vo1)"])


def test_load_wrdata_missing_column():
    with pytest.raises(MeasurementError, match=r"v\(vo3\)"):
        load_wrdata(CASES / "osc_wrdata.txt", ["v(vo1)", "v(vo3)"])


def _spoil(tmp_path, row, column, text):
    lines = (CASES / "osc_wrdata.txt").read_text().splitlines()
    fields = lines[row].split()
    fields[column] = text
    lines[row] = "  ".join(fields)
    path = tmp_path / "spoiled.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("text", ["1.2.3", "nan", "inf", "0.6V"])
def test_load_wrdata_garbled_value(tmp_path, text):
    path = _spoil(tmp_path, 4, 2, text)
    with pytest.raises(MeasurementError, match=r"line 5, column 'v\(vo2\)'"):
        load_wrdata(path, ["v(vo1)"])


def test_load_wrdata_time_not_increasing(tmp_path):
    path = _spoil(tmp_path, 6, 0, "4.0e-06")
    with pytest.raises(MeasurementError, match="line 7: time does not increase"):
        load_wrdata(path, ["v(vo1)"])


def test_load_wrdata_no_header(tmp_path):
    lines = (CASES / "osc_wrdata.txt").read_text().splitlines()
    path = tmp_path / "headless.txt"
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasurementError, match="header"):
        load_wrdata(path, ["v(vo1)"])


def test_load_wrdata_too_few_rows(tmp_path):
    lines = (CASES / "osc_wrdata.txt").read_text().splitlines()
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines[:9]) + "\n")
    with pytest.raises(MeasurementError, match="8 data rows"):
        load_wrdata(path, ["v(vo1)"])


def test_load_wrdata_short_row(tmp_path):
    lines = (CASES / "osc_wrdata.txt").read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:3])
    path = tmp_path / "ragged.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 4: 3 values"):
        load_wrdata(path, ["v(vo1)"])


def test_figures_echo_and_meas_lines():
    figures = load_figures(CASES / "osc_figures.log", ["fosc", "vpk", "idd"])
    assert figures == {"fosc": 5.01234e4, "vpk": 0.2987, "idd": -1.2345e-4}
    assert figure(CASES / "osc_figures.log", "vpk") == 0.2987


def test_figures_unrequested_garbage_ignored():
    figures = load_figures(CASES / "osc_figures.log")
    assert figures["fosc"] == 5.01234e4
    assert "tstart" not in figures


def test_figure_garbled():
    with pytest.raises(MeasurementError, match="'failed' is not a number"):
        figure(CASES / "osc_figures.log", "tstart")


def test_figure_missing():
    with pytest.raises(MeasurementError, match="thd not found"):
        figure(CASES / "osc_figures.log", "thd")


def test_figure_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        figure(tmp_path / "absent.log", "fosc")


def test_figure_conflicting_repeat(tmp_path):
    path = tmp_path / "twice.log"
    path.write_text("fosc = 5.0e4\nfosc = 4.9e4\n")
    with pytest.raises(MeasurementError, match="given twice"):
        figure(path, "fosc")


@pytest.mark.parametrize("text", ["nan", "1.2.3", "49.9kHz"])
def test_figure_bad_values(tmp_path, text):
    path = tmp_path / "bad.log"
    path.write_text(f"fosc = {text}\n")
    with pytest.raises(MeasurementError, match="fosc"):
        figure(path, "fosc")


# CROSSINGS, FREQUENCY, AMPLITUDE

def test_crossings_edges():
    t = uneven_time(60e-6, 0.1e-6)
    v = np.sin(OMEGA * t)
    rising = crossings(t, v, 0.0)
    falling = crossings(t, v, 0.0, rising=False)
    assert rising == pytest.approx([20e-6, 40e-6], abs=2e-9)
    assert falling == pytest.approx([10e-6, 30e-6, 50e-6], abs=2e-9)


def test_frequency_uneven_grid():
    f = 47.3e3
    t = uneven_time(400e-6, 0.05e-6)
    v = 0.6 + 0.25 * np.sin(2 * math.pi * f * t + 0.4)
    assert frequency(t, v, 13e-6, 390e-6) == pytest.approx(f, rel=1e-5)


def test_frequency_needs_three_crossings():
    t = uneven_time(60e-6, 0.1e-6)
    v = np.sin(OMEGA * t)
    with pytest.raises(MeasurementError, match="at least 3"):
        frequency(t, v, 5e-6, 45e-6)


def test_frequency_window_outside_data():
    t = uneven_time(100e-6, 0.1e-6)
    with pytest.raises(MeasurementError, match="outside the data"):
        frequency(t, np.sin(OMEGA * t), 10e-6, 200e-6)


def test_amplitude():
    t = uneven_time(200e-6, 0.1e-6)
    v = 0.6 + 0.27 * np.sin(OMEGA * t + 1.0) + 0.01 * np.sin(3 * OMEGA * t)
    one_period = np.linspace(0, 20e-6, 200001)
    reference = 0.27 * np.sin(OMEGA * one_period + 1.0) + 0.01 * np.sin(3 * OMEGA * one_period)
    expected = 0.5 * (reference.max() - reference.min())
    assert amplitude(t, v, 7e-6, 190e-6) == pytest.approx(expected, rel=2e-4)


def test_envelope_of_growing_sine():
    tau = 80e-6
    t = uneven_time(400e-6, 0.05e-6)
    growth = 0.01 * np.exp(t / tau)
    v = 0.6 + growth * np.sin(OMEGA * t)
    t_mid, swing = envelope(t, v, 0.6, 0.0, 400e-6)
    assert t_mid.size == 18
    assert np.diff(t_mid) == pytest.approx(20e-6, rel=1e-4)
    # Half peak-to-peak of an exponentially growing sine sits close to the mid-cycle value
    assert swing == pytest.approx(0.01 * np.exp(t_mid / tau), rel=0.02)
    assert swing[-1] / swing[0] == pytest.approx(math.exp(17 * 20e-6 / tau), rel=1e-3)


def test_envelope_of_still_signal():
    t = uneven_time(100e-6, 0.1e-6)
    with pytest.raises(MeasurementError, match="no full cycle"):
        envelope(t, np.full(t.size, 0.6), 0.6, 0.0, 100e-6)


# SPECTRUM

def test_thd_known_harmonics():
    t = uneven_time(230e-6, 0.02e-6)
    v = 0.6 + 0.3 * (np.sin(OMEGA * t) + 0.01 * np.sin(2 * OMEGA * t + 0.7)
                     + 0.02 * np.sin(3 * OMEGA * t - 1.1))
    assert thd(t, v, 3e-6, 227e-6, F0) == pytest.approx(math.sqrt(5), abs=2e-3)


def test_thd_pure_sine():
    t = uneven_time(230e-6, 0.02e-6)
    v = 0.6 + 0.3 * np.sin(OMEGA * t)
    assert thd(t, v, 3e-6, 227e-6, F0) < 0.01


def test_thd_window_shorter_than_period():
    t = uneven_time(100e-6, 0.1e-6)
    with pytest.raises(MeasurementError, match="shorter than one period"):
        thd(t, np.sin(OMEGA * t), 10e-6, 25e-6, F0)


@pytest.fixture
def quadrature():
    t = uneven_time(230e-6, 0.05e-6)
    return t, np.sin(OMEGA * t), np.sin(OMEGA * t - math.pi / 2), np.sin(OMEGA * t + math.pi / 2)


def test_phase_lead(quadrature):
    t, reference, behind, _ = quadrature
    assert phase(t, reference, behind, 3e-6, 227e-6, F0) == pytest.approx(90.0, abs=0.05)


def test_phase_lag(quadrature):
    t, reference, _, ahead = quadrature
    assert phase(t, reference, ahead, 3e-6, 227e-6, F0) == pytest.approx(-90.0, abs=0.05)


def test_phase_swapped_arguments(quadrature):
    t, reference, behind, _ = quadrature
    assert phase(t, behind, reference, 3e-6, 227e-6, F0) == pytest.approx(-90.0, abs=0.05)


def test_phase_small_offset():
    t = uneven_time(230e-6, 0.05e-6)
    lead = 0.6 + 0.3 * np.sin(OMEGA * t + math.radians(2.5))
    lag = 0.6 + 0.2 * np.sin(OMEGA * t - math.radians(88.0))
    assert phase(t, lead, lag, 3e-6, 227e-6, F0) == pytest.approx(90.5, abs=0.05)


def test_phase_wraps_past_180():
    t = uneven_time(230e-6, 0.05e-6)
    lead = np.sin(OMEGA * t + math.radians(100.0))
    lag = np.sin(OMEGA * t - math.radians(100.0))
    assert phase(t, lead, lag, 3e-6, 227e-6, F0) == pytest.approx(-160.0, abs=0.05)


# ENVELOPE FIGURES

def test_t90_takes_last_crossing():
    # Overshoot to 1.05 V, dip to 0.85 V, then settle: 90 % of 1 V is crossed twice
    t_env = np.array([0, 10, 20, 30, 40, 50, 60, 70, 80]) * 1e-6
    env = np.array([0.0, 0.5, 0.95, 1.05, 0.85, 0.98, 1.0, 1.0, 1.0])
    first = 10e-6 + 0.4 / 0.45 * 10e-6
    last = 40e-6 + 0.05 / 0.13 * 10e-6
    result = t90(t_env, env, 5e-6, 1.0, 75e-6)
    assert result == pytest.approx(last - 5e-6, rel=1e-9)
    assert result != pytest.approx(first - 5e-6, rel=1e-3)


def test_t90_monotonic_envelope():
    tau = 50e-6
    t_env = uneven_time(600e-6, 0.2e-6)
    env = 0.3 * (1 - np.exp(-(t_env - 20e-6) / tau))
    env[t_env < 20e-6] = 0.0
    assert t90(t_env, env, 20e-6, 0.3, 550e-6) == pytest.approx(tau * math.log(10), rel=1e-4)


def test_t90_not_yet_settled():
    t_env = np.array([0, 10, 20, 30, 40]) * 1e-6
    env = np.array([0.0, 0.5, 0.95, 0.85, 0.8])
    with pytest.raises(MeasurementError, match="under 90 %"):
        t90(t_env, env, 0.0, 1.0, 40e-6)


def test_t90_above_from_first_cycle():
    # Kicked above 90 % by the enable step and decaying onto the final value
    t_env = np.array([12, 22, 32, 42, 52]) * 1e-6
    env = np.array([4.0, 1.6, 1.2, 1.05, 1.0])
    assert t90(t_env, env, 10e-6, 1.0, 52e-6) == pytest.approx(2e-6, rel=1e-9)


def test_dip_ratio_after_first_crossing():
    # Rises through 0.9 V, dips to 0.4 V, settles at 1 V; the zeros before the rise do not count
    t_env = np.arange(9) * 20e-6
    env = np.array([0.0, 0.3, 0.95, 1.1, 0.7, 0.4, 0.8, 1.0, 1.0])
    assert dip_ratio(t_env, env, 1.0, t_env[-1]) == pytest.approx(0.4, rel=1e-9)
    assert dip_ratio(t_env, 2 * env, 2.0, t_env[-1]) == pytest.approx(0.4, rel=1e-9)


def test_dip_ratio_counts_from_first_crossing_not_last():
    t_env = np.arange(7) * 20e-6
    env = np.array([0.0, 0.5, 0.95, 0.3, 0.95, 1.0, 1.0])
    assert dip_ratio(t_env, env, 1.0, t_env[-1]) == pytest.approx(0.3, rel=1e-9)


def test_dip_ratio_above_from_first_cycle():
    # Kicked above 90 % at the enable, then falling through it
    t_env = np.array([12, 32, 52, 72, 92]) * 1e-6
    env = np.array([1.6, 1.2, 0.7, 0.9, 1.0])
    assert dip_ratio(t_env, env, 1.0, 92e-6) == pytest.approx(0.7, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_dip_ratio_deeper_dip_in_either_order(order):
    dips = [0.55, 0.35][::order]
    t_env = np.arange(8) * 20e-6
    env = np.array([0.2, 0.95, dips[0], 1.0, dips[1], 1.0, 1.0, 1.0])
    assert dip_ratio(t_env, env, 1.0, t_env[-1]) == pytest.approx(0.35, rel=1e-9)


def test_dip_ratio_stops_at_before():
    # The fall after the amplitude step at 120 us is not part of the start-up
    t_env = np.arange(9) * 20e-6
    env = np.array([0.0, 0.95, 0.8, 1.0, 1.0, 1.0, 1.0, 0.5, 0.6])
    assert dip_ratio(t_env, env, 1.0, 120e-6) == pytest.approx(0.8, rel=1e-9)


def test_dip_ratio_of_measured_envelope():
    # Growth past 1 V, a slow dip to about 0.25 V near 400 us, settling at 1 V, read through
    # envelope(); each cycle's half swing averages the dip's curvature, hence 2 %
    t = uneven_time(1000e-6, 0.05e-6)
    growth = 1.2 * (1 - np.exp(-t / 30e-6))
    dip = 0.75 * np.exp(-(((t - 400e-6) / 200e-6) ** 2))
    a = growth - dip - 0.2 * (1 - np.exp(-t / 100e-6))
    t_env, env = envelope(t, 0.6 + a * np.sin(OMEGA * t), 0.6, 0.0, 1000e-6)
    expected = a[t > 150e-6].min() / a[-1]
    assert dip_ratio(t_env, env, a[-1], t_env[-1]) == pytest.approx(expected, rel=0.02)


def test_dip_ratio_never_reaches_90_percent():
    t_env = np.arange(5) * 20e-6
    env = np.array([0.0, 0.3, 0.6, 0.85, 0.88])
    with pytest.raises(MeasurementError, match="never rises"):
        dip_ratio(t_env, env, 1.0, t_env[-1])


@pytest.mark.parametrize("settled", [0.0, -1.0, float("nan")])
def test_dip_ratio_bad_settled(settled):
    t_env = np.arange(5) * 20e-6
    with pytest.raises(MeasurementError, match="settled"):
        dip_ratio(t_env, np.ones(5), settled, t_env[-1])


def test_dip_ratio_garbled_envelope():
    t_env = np.arange(5) * 20e-6
    env = np.array([0.0, 0.95, np.nan, 1.0, 1.0])
    with pytest.raises(MeasurementError, match="NaN"):
        dip_ratio(t_env, env, 1.0, t_env[-1])
    with pytest.raises(MeasurementError, match="points"):
        dip_ratio(t_env, env[:4], 1.0, t_env[-1])
    with pytest.raises(MeasurementError, match="outside"):
        dip_ratio(t_env, np.ones(5), 1.0, 1e-3)


def test_ripple_sinusoidal_modulation():
    t_env = np.arange(0, 1000) * 25e-6
    env = 0.3 * (1 + 0.04 * np.sin(2 * math.pi * t_env / 1e-3))
    assert ripple(t_env, env, 0.0, t_env[-1]) == pytest.approx(8.0, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_either_order(order):
    env = np.array([0.30, 0.33, 0.28, 0.31, 0.29])[::order]
    t_env = np.arange(env.size) * 20e-6
    assert ripple(t_env, env, 0.0, t_env[-1]) == pytest.approx(100 * 0.05 / 0.302)


def second_order_step(t_env, t_step, initial, final, zeta, omega_n):
    elapsed = np.clip(t_env - t_step, 0.0, None)
    omega_d = omega_n * math.sqrt(1 - zeta ** 2)
    decay = np.exp(-zeta * omega_n * elapsed)
    ringing = np.cos(omega_d * elapsed) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(omega_d * elapsed)
    return final - (final - initial) * decay * ringing


ZETA = 0.3
EXPECTED_OVERSHOOT = 100 * math.exp(-ZETA * math.pi / math.sqrt(1 - ZETA ** 2))


@pytest.mark.parametrize("initial, final", [(0.25, 0.30), (0.30, 0.22)])
def test_overshoot_second_order_step(initial, final):
    t_env = uneven_time(3e-3, 2e-6)
    env = second_order_step(t_env, 1e-3, initial, final, ZETA, 2 * math.pi * 2e3)
    result = overshoot(t_env, env, 1e-3, (0.2e-3, 0.9e-3), (2.5e-3, 3e-3))
    assert result == pytest.approx(EXPECTED_OVERSHOOT, rel=2e-3)


def test_overshoot_first_order_step():
    t_env = uneven_time(3e-3, 2e-6)
    env = 0.25 + 0.05 * (1 - np.exp(-np.clip(t_env - 1e-3, 0, None) / 50e-6))
    result = overshoot(t_env, env, 1e-3, (0.2e-3, 0.9e-3), (2.5e-3, 3e-3))
    assert result == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_overshoot_peak_in_either_order(order):
    bumps = [0.33, 0.31][::order]
    t_env = np.arange(10) * 1e-4
    env = np.array([0.25, 0.25, 0.25, 0.25, bumps[0], bumps[1], 0.30, 0.30, 0.30, 0.30])
    result = overshoot(t_env, env, 0.35e-3, (0.0, 0.3e-3), (0.6e-3, 0.9e-3))
    assert result == pytest.approx(100 * 0.03 / 0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_overshoot_falling_peak_in_either_order(order):
    bumps = [0.18, 0.21][::order]
    t_env = np.arange(10) * 1e-4
    env = np.array([0.30, 0.30, 0.30, 0.30, bumps[0], bumps[1], 0.22, 0.22, 0.22, 0.22])
    result = overshoot(t_env, env, 0.35e-3, (0.0, 0.3e-3), (0.6e-3, 0.9e-3))
    assert result == pytest.approx(100 * 0.04 / 0.08)


def test_overshoot_without_step():
    t_env = np.arange(10) * 1e-4
    env = np.array([0.300, 0.300, 0.300, 0.300, 0.305, 0.303, 0.302, 0.302, 0.302, 0.302])
    with pytest.raises(MeasurementError, match="no step"):
        overshoot(t_env, env, 0.35e-3, (0.0, 0.3e-3), (0.6e-3, 0.9e-3))


# SUPPLY

def test_average_on_uneven_steps():
    # 100 uA floor with a 20 us triangular pulse to 600 uA, sampled densely
    # only around the pulse, as a simulator does. A plain sample mean would
    # weigh the pulse far too much.
    coarse = np.linspace(0.0, 100e-6, 11)
    fine = np.linspace(40e-6, 60e-6, 401)
    t = np.union1d(coarse, fine)
    current = 100e-6 + 500e-6 * np.clip(1 - np.abs(t - 50e-6) / 10e-6, 0, None)
    expected = 100e-6 + 0.5 * 500e-6 * 20e-6 / 100e-6
    assert average(t, current, 0.0, 100e-6) == pytest.approx(expected, rel=1e-9)
    assert np.mean(current) > 2 * expected


def test_average_window_edges_between_samples():
    t = np.array([0.0, 1.0, 3.0, 3.5, 6.0, 10.0]) * 1e-6
    current = 2e-4 + 10.0 * t
    assert average(t, current, 0.5e-6, 8.2e-6) == pytest.approx(2e-4 + 10.0 * 4.35e-6, rel=1e-12)


def test_average_rejects_nan():
    t = np.linspace(0, 1e-5, 20)
    current = np.ones(20)
    current[4] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        average(t, current, 0.0, 1e-5)


# START FROM THE ENABLE EDGE

PERIOD = 1 / F0
T_EN = 10e-6
T_RELEASE = 80e-6


def start_signal(peak=1.0, tau=20e-6, step=0.45, settled=0.03, seed=7):
    """vo1 from the enable edge: a common-mode step to 0.45 V, held quiet until the
    release, then an envelope that rises with time constant tau and overshoots to peak
    times settled before settling exponentially."""
    t = uneven_time(1.5e-3, 0.1e-6, seed)
    level = np.where(t < T_EN, 0.0, step * (1 - np.exp(-(t - T_EN) / 1e-6)))
    grown = t > T_RELEASE
    x = np.where(grown, (t - T_RELEASE) / tau, 0.0)
    rise = 1 - np.exp(-x)
    ring = (peak - 1) * np.exp(-x / 4) * np.sin(np.minimum(x / 2.2, math.pi)) / 0.68
    amplitude_t = np.where(grown, settled * (rise + ring), 0.0)
    return t, level + amplitude_t * np.sin(OMEGA * t), amplitude_t.max() / settled


def test_window_envelope_of_steady_sine():
    t = uneven_time(200e-6, 0.05e-6)
    starts, env = window_envelope(t, 0.5 + 0.03 * np.sin(OMEGA * t), PERIOD, 0.0, 200e-6)
    assert starts.size == 10
    # Half peak-to-peak, not peak-to-peak: a factor 2 fails here
    assert env == pytest.approx(0.03, rel=1e-3)


def test_window_envelope_needs_a_period():
    t = uneven_time(100e-6, 0.05e-6)
    with pytest.raises(MeasurementError, match="shorter than one period"):
        window_envelope(t, np.sin(OMEGA * t), PERIOD, 90e-6, 100e-6)


def test_window_envelope_rejects_garbled_signal():
    t = uneven_time(100e-6, 0.05e-6)
    v = np.sin(OMEGA * t)
    v[40] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        window_envelope(t, v, PERIOD, 0.0, 100e-6)


@pytest.mark.parametrize("peak", [1.0, 1.5])
def test_peak_ratio_of_start(peak):
    t, v, expected = start_signal(peak=peak)
    # From the release, after the common-mode step
    starts, env = window_envelope(t, v, PERIOD, T_RELEASE, 1.5e-3)
    ratio = peak_ratio(starts, env, 0.03, 1.5e-3)
    # Windows fixed in time read the top of the envelope within a few per cent
    assert ratio == pytest.approx(expected, rel=0.03)
    assert expected == pytest.approx(peak, abs=0.25)


@pytest.mark.parametrize("order", [(1.6, 1.2), (1.2, 1.6)])
def test_peak_ratio_takes_the_larger_peak_in_either_order(order):
    starts = np.arange(40) * PERIOD
    env = np.full(40, 0.03)
    env[5], env[30] = 0.03 * order[0], 0.03 * order[1]
    assert peak_ratio(starts, env, 0.03, starts[-1] + PERIOD) == pytest.approx(1.6)


def test_peak_ratio_stops_at_before():
    starts = np.arange(40) * PERIOD
    env = np.full(40, 0.03)
    env[30] = 0.09
    assert peak_ratio(starts, env, 0.03, starts[20]) == pytest.approx(1.0)


def test_settle_time_of_first_order_growth():
    tau = 20e-6
    t, v, _ = start_signal(peak=1.0, tau=tau)
    starts, env = window_envelope(t, v, PERIOD, T_EN, 1.5e-3)
    # Within 10 % once exp(-x) < 0.1, quantised to the end of a one-period window
    expected = T_RELEASE + tau * math.log(10) - T_EN
    assert settle_time(starts, env, 0.03, T_EN, 1.5e-3) == pytest.approx(expected, abs=PERIOD)


@pytest.mark.parametrize("order", ["early", "late"])
def test_settle_time_takes_the_last_excursion(order):
    starts = np.arange(50) * PERIOD
    env = np.full(50, 0.03)
    env[[3, 20] if order == "early" else [20, 3]] = [0.02, 0.04]
    assert settle_time(starts, env, 0.03, 0.0, starts[-1] + PERIOD) == pytest.approx(21 * PERIOD)


def test_settle_time_already_settled():
    starts = np.arange(20) * PERIOD
    assert settle_time(starts, np.full(20, 0.03), 0.03, 0.0, 20 * PERIOD) == 0.0


def test_settle_time_not_settled():
    starts = np.arange(20) * PERIOD
    env = np.full(20, 0.03)
    env[-1] = 0.05
    with pytest.raises(MeasurementError, match="outside"):
        settle_time(starts, env, 0.03, 0.0, 20 * PERIOD)


@pytest.mark.parametrize("settled", [0.0, -0.03, float("nan")])
def test_start_figures_bad_settled(settled):
    starts = np.arange(20) * PERIOD
    env = np.full(20, 0.03)
    with pytest.raises(MeasurementError, match="settled amplitude"):
        peak_ratio(starts, env, settled, 20 * PERIOD)
    with pytest.raises(MeasurementError, match="settled amplitude"):
        settle_time(starts, env, settled, 0.0, 20 * PERIOD)
