import math
import shutil
from pathlib import Path

import pytest

from cirquad import mismatch
from cirquad.mismatch import RecordError

CASES = Path(__file__).parent / "cases"
FIRST = 10010001
FAILED = "osc: no oscillation at the point: 0.21 mV peak on vo1 from 2 to 3 ms\n"


def run_folder(base, name, seed=None, log=None, temp=70.0, vdd=1.08):
    folder = base / (name if seed is None else f"{name}_sample_{seed}")
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {name}\n.option seed={seed or 1}\n.temp {temp}\n.param vdd={vdd}\n")
    if log is not None:
        (folder / "command.log").write_text(log)
    return folder


def good_log(amplitude, drift):
    return (CASES / "osc_command.log").read_text().replace("amp_mv = 33.2744", f"amp_mv = {amplitude}") \
        .replace("drift_pct = -4.35847", f"drift_pct = {drift}")


def corner_folder(record, corner, logs, finished=True, temp=70.0, vdd=1.08):
    """A signoff sim --out folder and its log for one corner: a run without mismatch, then one a seed."""
    base = record / corner / "spec" / "osc"
    point = f"{corner}_temp_{temp}_vdd_{vdd}"
    run_folder(base, point, log=good_log(35.7, -5.49), temp=temp, vdd=vdd)
    for offset, log in enumerate(logs):
        run_folder(base, point, FIRST + offset, log, temp, vdd)
    last = "Not a sign-off. Schematic of trim_dac, pi_ota, preamp, replica, release; runs in spec\n"
    (record / f"{corner}.log").write_text("osc ff_hot temp=70.0 vdd=1.08: ...\n" + last * finished)


# STATISTICS

def test_summary_of_a_known_set():
    pairs = [(FIRST + k, value) for k, value in enumerate([27.0, 29.0, 31.0, 33.0])]
    summary = mismatch.summarise(pairs, 22.5, 37.5)
    assert summary["count"] == 4
    assert summary["mean"] == pytest.approx(30.0)
    assert summary["sigma"] == pytest.approx(math.sqrt(20.0 / 3.0))
    assert summary["outside"] == 0
    assert not summary["within_three_sigma"]  # 30 +- 7.75 mV reaches past both limits

    tight = mismatch.summarise([(FIRST, 29.0), (FIRST + 1, 30.0), (FIRST + 2, 31.0)], 22.5, 37.5)
    assert tight["sigma"] == pytest.approx(1.0)
    assert tight["within_three_sigma"]


def test_count_outside_the_limits():
    pairs = [(FIRST, -6.2), (FIRST + 1, 0.0), (FIRST + 2, 6.0), (FIRST + 3, 6.01)]
    assert mismatch.summarise(pairs, -6.0, 6.0)["outside"] == 2


@pytest.mark.parametrize("reverse", [False, True])
def test_extremes_of_unequal_values_in_either_order(reverse):
    pairs = [(FIRST, 31.0), (FIRST + 1, 36.5), (FIRST + 2, 24.0), (FIRST + 3, 30.0)]
    summary = mismatch.summarise(list(reversed(pairs)) if reverse else pairs, 22.5, 37.5)
    assert summary["least"] == (24.0, FIRST + 2)
    assert summary["greatest"] == (36.5, FIRST + 1)

    drift = [(FIRST, -5.5), (FIRST + 1, 3.0), (FIRST + 2, -1.0)]
    summary = mismatch.summarise(list(reversed(drift)) if reverse else drift, -6.0, 6.0)
    assert summary["least"] == (-5.5, FIRST)
    assert summary["greatest"] == (3.0, FIRST + 1)


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_extremes_go_to_the_lower_seed(reverse):
    pairs = [(FIRST + 4, 25.0), (FIRST + 1, 25.0), (FIRST + 3, 35.0), (FIRST + 2, 35.0)]
    summary = mismatch.summarise(list(reversed(pairs)) if reverse else pairs, 22.5, 37.5)
    assert summary["least"] == (25.0, FIRST + 1)
    assert summary["greatest"] == (35.0, FIRST + 2)


def test_summary_needs_values():
    with pytest.raises(ValueError):
        mismatch.summarise([], 22.5, 37.5)
    assert mismatch.summarise([(FIRST, 30.0)], 22.5, 37.5)["sigma"] is None


def test_design_target():
    tight = mismatch.summarise([(FIRST, 29.0), (FIRST + 1, 30.0), (FIRST + 2, 31.0)], 22.5, 37.5)
    assert mismatch.verdict(tight, 0) == "met"
    assert mismatch.verdict(tight, 1) == "missed (1 gave no figure)"
    wide = mismatch.summarise([(FIRST, 23.0), (FIRST + 1, 38.0)], 22.5, 37.5)
    assert mismatch.verdict(wide, 0) == "missed (1 outside, mean not inside by three sigma)"
    assert mismatch.verdict(None, 3) == "missed (3 gave no figure, no figure to judge)"


def test_limits_are_the_specification_rows():
    figures = {figure.name: figure for figure in mismatch.limits()}
    assert (figures["amp_mv"].low, figures["amp_mv"].high) == (22.5, 37.5)
    assert (figures["drift_pct"].low, figures["drift_pct"].high) == (-6.0, 6.0)


def test_limits_file_without_the_rows(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "thd"\nfigure = "osc.thd_pct"\nmax = 3.0\n')
    with pytest.raises(RecordError, match="osc.amp_mv"):
        mismatch.limits(path)


# ONE RUN

def test_run_of_the_osc_bench(tmp_path):
    folder = run_folder(tmp_path, "ff_hot_temp_70.0_vdd_1.08", FIRST)
    shutil.copy(CASES / "osc_command.log", folder / "command.log")
    run = mismatch.read_run(folder)
    assert run.seed == FIRST and (run.temp, run.vdd) == (70.0, 1.08)
    assert run.values == {"amp_mv": pytest.approx(33.2744), "drift_pct": pytest.approx(-4.35847)}


def test_missing_command_log_raises(tmp_path):
    folder = run_folder(tmp_path, "ff_hot", FIRST)
    with pytest.raises(RecordError, match="command.log not found"):
        mismatch.read_run(folder)


def test_missing_header_raises(tmp_path):
    folder = run_folder(tmp_path, "ff_hot", FIRST, good_log(30.0, 1.0))
    (folder / "header.spice").unlink()
    with pytest.raises(RecordError, match="header.spice not found"):
        mismatch.read_run(folder)


def test_header_of_another_seed_raises(tmp_path):
    folder = run_folder(tmp_path, "ff_hot", FIRST, good_log(30.0, 1.0))
    (folder / "header.spice").write_text(".option seed=7\n.temp 70\n.param vdd=1.08\n")
    with pytest.raises(RecordError, match="seed"):
        mismatch.read_run(folder)


@pytest.mark.parametrize("log, complaint", [
    (good_log("3x.4", 1.0), "not a number"),
    (good_log("nan", 1.0), "not finite"),
    (good_log(30.0, 1.0) + "amp_mv = 31.0\n", "printed twice"),
    ("amp_mv = 30.0\n", "drift_pct missing"),
    ("drift_pct = -2.0\nosc: killed\n", "amp_mv missing"),
])
def test_garbled_command_log_raises(tmp_path, log, complaint):
    folder = run_folder(tmp_path, "ff_hot", FIRST, log)
    with pytest.raises(RecordError, match=complaint):
        mismatch.read_run(folder)


def test_failed_run_keeps_its_reason(tmp_path):
    run = mismatch.read_run(run_folder(tmp_path, "ff_hot", FIRST, "trim: step\n" + FAILED))
    assert run.values is None
    assert run.reason == FAILED.strip()

    silent = mismatch.read_run(run_folder(tmp_path, "tt", FIRST, ""))
    assert silent.values is None and "printed nothing" in silent.reason


def test_failed_ngspice_run_names_its_error(tmp_path):
    folder = run_folder(tmp_path, "ss_cold", FIRST)
    (folder / "osc").mkdir()
    (folder / "osc" / "run.log").write_text("Circuit: osc\ndoAnalyses: TRAN:  Timestep too small; time = 1e-3\n")
    (folder / "command.log").write_text(f"osc: ngspice failed in {folder}/osc, see {folder}/osc/run.log\n")
    run = mismatch.read_run(folder)
    assert str(tmp_path) not in run.reason
    assert run.reason.startswith("osc: ngspice failed in osc, see osc/run.log")
    assert "Timestep too small" in run.reason


# WHOLE RECORD

def datasheet(tmp_path):
    path = tmp_path / "datasheet.rst"
    path.write_text("Results\n-------\n\n" + mismatch.BEGIN + "old text\n" + mismatch.END + "\nWaveforms\n")
    return path


def test_record_lists_failures_and_corners_not_run(tmp_path):
    record = tmp_path / "record"
    corner_folder(record, "ff_hot", [good_log(33.0, -5.0), FAILED, good_log(36.0, -5.8)])
    document = datasheet(tmp_path)
    missing = mismatch.write(record, "make records-mismatch", 3, 1001, document, picture=False)
    assert missing == ["tt", "ss_cold"]

    text = document.read_text()
    assert "old text" not in text and text.endswith(mismatch.END + "\nWaveforms\n")
    assert "Not run in this record: tt, ss_cold." in text
    assert "- ff_hot, seed 10010002: osc: no oscillation at the point" in text
    assert "     - 34.50\n     - 2.121\n     - 33.00 (10010001)\n     - 36.00 (10010003)\n     - 0\n" in text
    assert "missed (1 gave no figure, mean not inside by three sigma)" in text
    assert "     - 70 C, 1.08 V\n     - 10010001 to 10010003 (3)\n     - 2\n     - 35.70 mV, -5.49 %\n" in text
    assert "extracted core, other blocks schematic" in text


def test_record_with_every_run_failed(tmp_path):
    record = tmp_path / "record"
    corner_folder(record, "ss_cold", [FAILED, FAILED])
    document = datasheet(tmp_path)
    mismatch.write(record, "make records-mismatch", 2, 1001, document, picture=False)
    text = document.read_text()
    assert text.count("missed (2 gave no figure, no figure to judge)") == 2
    assert "- ss_cold, seed 10010001: osc: no oscillation" in text
    assert "- ss_cold, seed 10010002: osc: no oscillation" in text


def test_record_at_the_trim_point_says_drift_is_zero_there(tmp_path):
    record = tmp_path / "record"
    corner_folder(record, "tt", [good_log(30.0, 0.0), good_log(31.0, 0.0)], temp=27.0, vdd=1.2)
    corner_folder(record, "ff_hot", [good_log(30.0, -5.0), good_log(31.0, -4.0)])
    document = datasheet(tmp_path)
    mismatch.write(record, "make records-mismatch", 2, 1001, document, picture=False)
    text = " ".join(document.read_text().split())
    assert "The point of tt is the trim point itself" in text
    assert "Not run in this record: ss_cold." in text


def test_record_with_other_seeds_raises(tmp_path):
    record = tmp_path / "record"
    corner_folder(record, "tt", [good_log(30.0, 0.0), good_log(31.0, 0.0)])
    with pytest.raises(RecordError, match="asks for"):
        mismatch.write(record, "make records-mismatch", 30, 1001, datasheet(tmp_path), picture=False)
    with pytest.raises(RecordError, match="asks for"):
        mismatch.write(record, "make records-mismatch", 2, 1002, datasheet(tmp_path), picture=False)


def test_record_of_an_unfinished_signoff_sim_raises(tmp_path):
    record = tmp_path / "record"
    corner_folder(record, "tt", [good_log(30.0, 0.0), good_log(31.0, 0.0)], finished=False)
    with pytest.raises(RecordError, match="did not run to its end"):
        mismatch.write(record, "make records-mismatch", 2, 1001, datasheet(tmp_path), picture=False)


def test_record_with_a_missing_command_log_raises(tmp_path):
    record = tmp_path / "record"
    corner_folder(record, "tt", [good_log(30.0, 0.0), None])
    with pytest.raises(RecordError, match="command.log not found"):
        mismatch.write(record, "make records-mismatch", 2, 1001, datasheet(tmp_path), picture=False)


def test_record_of_nothing_raises(tmp_path):
    (tmp_path / "record").mkdir()
    with pytest.raises(RecordError, match="no corner was run"):
        mismatch.write(tmp_path / "record", "make records-mismatch", 2, 1001, datasheet(tmp_path), picture=False)


def test_record_needs_its_markers(tmp_path):
    record = tmp_path / "record"
    corner_folder(record, "tt", [good_log(30.0, 0.0), good_log(31.0, 0.0)])
    document = tmp_path / "datasheet.rst"
    document.write_text("Results\n-------\n")
    with pytest.raises(SystemExit):
        mismatch.write(record, "make records-mismatch", 2, 1001, document, picture=False)
