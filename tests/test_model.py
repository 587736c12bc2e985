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
    assert "XREL vdd vss enrel iba ena hold holdb tie tieb kick release" in loop
    assert loop.splitlines()[0].endswith(" tie tieb h1 h2 int enrel")
    assert top.splitlines()[0].endswith("vcmq iba ibb iba_d ibb_d ibc_l ibc h1 h2 int enrel")
    assert "ibc_l en ena tie tieb h1 h2 int enrel amp_loop" in top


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


# WALK

def start_state(vdd=1.2):
    return dict(model.bit_levels(0, vdd), d1=0.0, d2=0.0, trk=0.0, gh1=model.OFF, oh1=0.0,
                wtap=0.0, wgate=0.0, gh2=model.OFF, oh2=0.0, gint=model.OFF, vint=0.6, gb=model.OFF,
                vb=model.B_HELD, vref=model.AREF)


def test_walk_moves_and_marks():
    walk = model.Walk(**start_state())
    walk.to(2)
    walk.to(4, "ramp", d1=0.08)
    walk.move(0.03, d1=0.0)
    assert walk.last == 9
    assert walk.marks["ramp"] == (2, 6)
    assert walk.pwl("d1") == "pwl(v(place), 0, 0, 2, 0, 6, 0.08, 9, 0)"


@pytest.mark.parametrize("change", [{"steps": 0, "d1": 0.1}, {"steps": 2, "d9": 0.1}])
def test_walk_refuses_a_bad_move(change):
    walk = model.Walk(**start_state())
    with pytest.raises(model.ModelError):
        walk.to(**change)


def test_walk_needs_every_stimulus_and_one_mark_a_name():
    state = start_state()
    del state["vref"]
    with pytest.raises(model.ModelError):
        model.Walk(**state)
    walk = model.Walk(**start_state())
    walk.mark("here")
    with pytest.raises(model.ModelError):
        walk.mark("here")


def test_bit_path_is_fine_across_the_switch_window():
    levels = np.array(model.bit_path(1.2, 0.006))
    assert levels[-1] == pytest.approx(1.2)
    assert np.all(np.diff(levels) > 0)
    low, high = model.SWITCH_WINDOW
    inside = np.diff(levels)[(levels[:-1] >= low - 1e-9) & (levels[1:] <= high + 1e-9)]
    assert inside.max() <= 0.006 + 1e-9
    assert np.diff(levels).max() <= model.BIT_STEP + 1e-9


def test_bit_path_halves_its_steps_on_the_way_to_the_window():
    step = 0.005
    levels = np.array(model.bit_path(1.2, step))
    low = model.SWITCH_WINDOW[0]
    below = levels[levels <= low + 1e-12]
    assert below[-1] == pytest.approx(low) and below[0] > 0
    rises = np.diff(below)
    assert rises[-1] == pytest.approx(step)
    assert rises[:-1] / rises[1:] == pytest.approx(np.full(len(rises) - 1, 2.0), rel=0.35)
    assert np.all(np.diff(rises) < 0)


def test_set_code_takes_t5_in_finer_steps():
    walk = model.Walk(**start_state())
    model._set_code(walk, 33, 1.2)
    low, high = model.SWITCH_WINDOW

    def steps_inside(bit):
        levels = np.array([state[bit] for _, state in walk.states])
        rises = np.diff(levels)
        return rises[(rises > 0) & (levels[:-1] >= low - 1e-9) & (levels[1:] <= high + 1e-9)]

    assert steps_inside("t5").max() == pytest.approx(model.MSB_SWITCH_STEP)
    assert steps_inside("t0").max() == pytest.approx(model.SWITCH_STEP)
    assert model.MSB_SWITCH_STEP < model.SWITCH_STEP


def test_set_code_raises_one_bit_at_a_time_and_never_lowers():
    walk = model.Walk(**start_state())
    model._set_code(walk, 3, 1.2)
    moved = [sorted(key for key in now if now[key] != before[key])
             for (_, before), (_, now) in zip(walk.states, walk.states[1:])]
    assert all(len(keys) == 1 for keys in moved)
    assert walk.state["t0"] == 1.2 and walk.state["t1"] == 1.2 and walk.state["t2"] == 0.0
    with pytest.raises(model.ModelError):
        model._set_code(walk, 1, 1.2)


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_walk_plan_reaches_every_code_it_reads(vdd):
    walk = model.walk_plan(vdd)
    for code in model.WALK_CODES:
        step = walk.marks[f"code{code}"][0]
        state = [s for n, s in walk.states if n <= step][-1]
        assert model.bit_levels(code, vdd) == {bit: state[bit] for bit in model.bit_levels(code, vdd)}
    for name in ["a0", "b0", "a", "b", "c", "a63", "b63", "r1", "pre", "h1", "h2", "gate", "ota", "ibc", "fit"]:
        first, last = walk.marks[name]
        assert walk.marks["start"][0] < first <= last <= walk.last


def state_at(walk, step):
    return [state for n, state in walk.states if n <= step][-1]


def test_walk_arms_the_loop_before_its_first_state():
    walk = model.walk_plan(1.2)
    assert walk.marks["arm"] == (0, 1)
    arm = state_at(walk, 1)
    assert arm["gh1"] == model.ON and arm["oh1"] == model.ARM_LIFT > 0
    # int and b are free while the loop arms, and held from the next state on
    assert arm["gint"] == model.OFF and arm["gb"] == model.OFF
    start = state_at(walk, walk.marks["start"][0])
    assert start["gh1"] == model.OFF and start["oh1"] == 0.0
    assert start["gint"] == model.ON and start["gb"] == model.ON


def test_walk_sweeps_fcs_c_with_int_raised():
    walk = model.walk_plan(1.2)
    first, last = walk.marks["c"]
    assert all(state_at(walk, step)["vint"] == model.INT_LOOP for step in range(first, last + 1))
    assert state_at(walk, first)["d1"] == -model.PAIR_SPAN and state_at(walk, last)["d1"] == model.PAIR_SPAN
    assert state_at(walk, walk.marks["fit"][0])["vint"] == model.INT_FREE


def test_walk_holds_int_and_b_from_its_first_state_until_the_ota_balance():
    walk = model.walk_plan(1.2)
    release = state_at(walk, 0)
    assert release["gint"] == model.OFF and release["gb"] == model.OFF
    start = walk.marks["start"][0]
    assert start == 2
    held = [state_at(walk, step) for step in range(start, walk.marks["ota"][0] - 2 * model.HOLD_STEPS)]
    assert all(state["gint"] == model.ON and state["gb"] == model.ON for state in held)
    first, last = walk.marks["ota"]
    assert all(state_at(walk, step)["gb"] == model.OFF for step in range(first, last + 1))
    assert all(state_at(walk, step)["gint"] == model.ON for step in range(start, walk.last + 1))


def test_walk_lets_h2_go_at_h1():
    walk = model.walk_plan(1.2)
    states = [state_at(walk, step) for step in range(walk.last + 1)]
    releases = [step for step in range(1, len(states)) if states[step]["gh2"] < states[step - 1]["gh2"]]
    assert releases and all(states[step]["oh2"] == 0.0 for step in releases)


def probe_runs(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core vdd vss vo1 vo2 io1 io2 vcmq iba ibb ibc ibv en\n.ends core\n")
    return model.probe_deck({"SIGNOFF_NETLIST": str(netlist)}, "* header", 1.2)


def written_state(extra=None):
    nodes = {"vcmq": 0.485, "int": 0.15, "step": 168.0, "place": 167.0, model.RELEASE_STACK: 0.16}
    nodes.update(extra or {})
    return nodes


def test_start_deck_names_every_stimulus_and_writes_both_states(tmp_path):
    deck = probe_runs(tmp_path).start()
    netlist = deck.split(".control")[0]
    assert "{" not in netlist.replace("{vdd}", "")
    assert netlist.count("pwl(v(place)") == len(model.STIMULI)
    assert "Ven en_src 0 pwl(0 0 1e-05 0 1.001e-05 {vdd})" in netlist
    assert ".nodeset" not in netlist and "Rstack" not in netlist
    control = deck.split(".control")[1]
    assert control.index("wrdata release.txt") < control.index("stop when v(xdut.xloop.armedb) < 0.12")
    assert control.index("echo armed_at") < control.index("wrnodev start.ic") < control.index("wrnodev fit.ic")
    assert f"alter rstep = {probe_runs(tmp_path).walk.marks['arm'][1] + 1}" in control
    assert control.count("while moved > ") == 2 and control.count("echo start_moved = $&moved") == 1
    assert control.splitlines().count("end") == 4


def test_admittance_and_walk_decks_start_from_their_states(tmp_path):
    runs = probe_runs(tmp_path)
    walk = runs.walk
    admittance = runs.admittance(written_state())
    sweep = runs.sweep(written_state({"int": 0.16}))
    for deck in (admittance, sweep):
        netlist = deck.split(".control")[0]
        assert "Ven en_src 0 {vdd}\n" in netlist and "pwl(0 0" not in netlist
        assert f"Rstack {model.RELEASE_STACK} 0 1e9" in netlist
        assert model.NEWTON_ONLY in deck.split(".control")[1]
    assert ".nodeset v(int)=0.15\n" in admittance and ".nodeset v(int)=0.16\n" in sweep
    assert admittance.count("alter rstep = ") == 1 and f"alter rstep = {walk.marks['fit'][0] + 1}" in admittance
    assert "let pre_gain = abs(v(xdut.xloop.o) / (v(vo1) - v(vcmq)))" in admittance
    assert f"dc rstep {walk.marks['start'][0] + 1} {walk.last + 1} 1" in sweep


# WRITTEN STATES

def test_node_sets_leave_the_walk_place_out():
    lines = model.node_sets(written_state({"x#branch": 1e-6})).splitlines()
    assert ".nodeset v(vcmq)=0.485" in lines and ".nodeset v(int)=0.15" in lines
    assert not [line for line in lines if "(step)" in line or "(place)" in line or "#" in line]
    assert len(lines) == 3


def test_held_decks_need_the_release_stack():
    state = written_state()
    assert model.held_deck_lines(state).endswith(model.STACK_TIE)
    del state[model.RELEASE_STACK]
    with pytest.raises(model.ModelError):
        model.held_deck_lines(state)


def write_state(path, time=3.9e-4, lines=None):
    lines = lines or [".ic v(vdd) = 1.2", ".ic v(vcmq) = 0.485073", ".ic v(xdut.xloop.xrel.p1) = 0.160405"]
    path.write_text("* Intermediate Transient Solution\n* Circuit: * cirquad block runs for the model\n"
                    f"* Recorded at simulation time: {time:g}\n" + "\n".join(lines) + "\n")


def test_captured_reads_a_written_state(tmp_path):
    path = tmp_path / "start.ic"
    write_state(path)
    time, nodes = model.captured(path)
    assert time == pytest.approx(3.9e-4)
    assert nodes == {"vdd": 1.2, "vcmq": 0.485073, "xdut.xloop.xrel.p1": 0.160405}


@pytest.mark.parametrize("lines", [[".ic v(vcmq) = 0.48", ".ic v(h1 = 0.5"], [".ic v(vcmq) = 0.48", ".ic v(h1) = 0.5x"],
                                   [".ic v(vcmq) = 0.48", ".ic v(h1) = nan"], [".ic v(h1) = 0.5"]])
def test_captured_refuses_a_garbled_state(tmp_path, lines):
    path = tmp_path / "start.ic"
    write_state(path, lines=lines)
    with pytest.raises(model.ModelError):
        model.captured(path)


def test_captured_refuses_a_missing_state_or_time(tmp_path):
    with pytest.raises(model.ModelError):
        model.captured(tmp_path / "none.ic")
    path = tmp_path / "start.ic"
    path.write_text(".ic v(vcmq) = 0.48\n")
    with pytest.raises(model.ModelError):
        model.captured(path)


# CHECKS OF THE BLOCK RUNS

class FakeRuns:
    """Stands in for ngspice: writes what each of the three runs leaves, with faults to order."""

    def __init__(self, folder, chunks=(4, 1), moved=(5e-4, 2e-4), stops=None, late=0.0, notes="", arming=5e-6):
        self.folder = folder
        self.arming = arming
        self.chunks = chunks
        self.moved = moved
        self.stops = stops
        self.late = late
        self.notes = notes
        self.decks = {}

    def __call__(self, folder, name, deck):
        self.decks[name] = deck
        if name != "start":
            return self.notes if name == "walk" else ""
        release = 86e-6
        rows = ["time " + " ".join(model.RELEASE_COLUMNS)]
        rows += [f"{k * 1e-6:.6e} 1.2 1.17 1e-7 1.2 0.61 0.5 0.485" for k in range(1, 87)]
        (folder / "release.txt").write_text("\n".join(rows) + "\n")
        armed = release + self.arming
        (folder / "start.log").write_text(
            f"armed_at = {armed}\nstart_chunks = {self.chunks[0]}\nstart_moved = {self.moved[0]}\n"
            f"fit_chunks = {self.chunks[1]}\nfit_moved = {self.moved[1]}\n")
        start = armed + self.chunks[0] * model.SETTLE_CHUNK
        write_state(folder / "start.ic", start)
        write_state(folder / "fit.ic", start + self.chunks[1] * model.SETTLE_CHUNK + self.late)
        stops = 2 + sum(self.chunks) if self.stops is None else self.stops
        return "1 : condition met: stop  when time = 1\n" * stops


def test_block_runs_pass_each_state_to_its_runs(tmp_path, monkeypatch):
    fake = FakeRuns(tmp_path)
    monkeypatch.setattr(model, "_ngspice", fake)
    model.run_ngspice(tmp_path, probe_runs(tmp_path))
    assert list(fake.decks) == ["start", "admittance", "walk"]
    assert ".nodeset v(vcmq)=0.485073" in fake.decks["walk"]


@pytest.mark.parametrize("fault", [{"moved": (5e-4, 2.5e-3)}, {"moved": (3e-3, 2e-4)}, {"stops": 5}, {"stops": 6},
                                   {"arming": 0.0}, {"arming": 2 * model.ARM_LIMIT},
                                   {"late": 1e-5}, {"notes": "Note: Starting dynamic gmin stepping"},
                                   {"notes": "Note: Transient op started"}])
def test_block_runs_refuse_an_unsettled_or_unsure_run(tmp_path, monkeypatch, fault):
    monkeypatch.setattr(model, "_ngspice", FakeRuns(tmp_path, **fault))
    with pytest.raises(model.ModelError):
        model.run_ngspice(tmp_path, probe_runs(tmp_path))


def test_block_runs_refuse_a_missing_state(tmp_path, monkeypatch):
    fake = FakeRuns(tmp_path)

    def without_fit(folder, name, deck):
        text = fake(folder, name, deck)
        if name == "start":
            (folder / "fit.ic").unlink()
        return text

    monkeypatch.setattr(model, "_ngspice", without_fit)
    with pytest.raises(model.ModelError):
        model.run_ngspice(tmp_path, probe_runs(tmp_path))


# WALK RECORDS

def write_walk(path, steps, columns):
    rows = [" res-sweep " + " ".join(columns)]
    rows += [f" {step + 1:.8e} " + " ".join(f"{10 * step + k:.6e}" for k in range(len(columns))) for step in steps]
    path.write_text("\n".join(rows) + "\n")


def test_read_walk_and_stretch(tmp_path):
    walk = model.walk_plan(1.2)
    path = tmp_path / "walk.txt"
    write_walk(path, range(walk.last + 1), ["i(a)", "v(b)"])
    table = model.read_walk(path, ["i(a)", "v(b)"], walk)
    part = model.stretch(table, (5, 8))
    assert list(part["step"]) == [5, 6, 7, 8]
    assert list(part["v(b)"]) == pytest.approx([51, 61, 71, 81])
    with pytest.raises(model.ModelError):
        model.stretch(table, (walk.last - 1, walk.last + 1))


@pytest.mark.parametrize("steps", [[0, 1, 2, 4, 5, 6, 7, 8, 9, 10, 11], [0, 1, 2, 3, 3.5, 4, 5, 6, 7, 8, 9]])
def test_read_walk_refuses_missing_or_broken_steps(tmp_path, steps):
    path = tmp_path / "walk.txt"
    write_walk(path, steps, ["i(a)"])
    with pytest.raises(model.ModelError):
        model.read_walk(path, ["i(a)"], model.walk_plan(1.2))


def test_read_walk_refuses_a_missing_column_or_file(tmp_path):
    path = tmp_path / "walk.txt"
    write_walk(path, range(20), ["i(a)"])
    with pytest.raises(model.ModelError):
        model.read_walk(path, ["i(a)", "v(b)"], model.walk_plan(1.2))
    with pytest.raises(model.ModelError):
        model.read_walk(tmp_path / "none.txt", ["i(a)"], model.walk_plan(1.2))


def test_read_walk_refuses_garbled_values(tmp_path):
    path = tmp_path / "walk.txt"
    write_walk(path, range(20), ["i(a)"])
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError):
        model.read_walk(path, ["i(a)"], model.walk_plan(1.2))


# DAC WEIGHTS

def test_dac_weights_from_the_walked_codes():
    unit = 0.025
    current = {code: unit * (64 + code) for code in model.WALK_CODES}
    weights = model.dac_weights("a", current)
    assert weights["a64"] == pytest.approx(64 * unit)
    for k in range(6):
        assert weights[f"a{k}"] == pytest.approx(unit * (1 << k))


def test_dac_weights_show_two_swapped_switches():
    unit = 0.025
    swapped = {0: 16, 4: 1}
    current = {}
    for code in model.WALK_CODES:
        units = 64 + sum(swapped.get(k, 1 << k) for k in range(6) if (code >> k) & 1)
        current[code] = unit * units
    weights = model.dac_weights("a", current)
    assert weights["a0"] == pytest.approx(16 * unit) and weights["a4"] == pytest.approx(unit)


def test_dac_weights_refuse_a_dead_line_a_negative_step_or_a_missing_code():
    current = {code: 0.025 * (64 + code) for code in model.WALK_CODES}
    with pytest.raises(model.ModelError):
        model.dac_weights("b", {**current, 0: 0.1 * current[32]})
    with pytest.raises(model.ModelError):
        model.dac_weights("b", {**current, 35: current[33] - 0.001})
    del current[39]
    with pytest.raises(model.ModelError):
        model.dac_weights("b", current)


# FOLLOWER GATE AND RELEASE

def test_gate_slope_with_a_held_source():
    o = np.linspace(0.66, 0.87, 31)
    sink = 6e-9
    current = sink * (2.65 * np.exp((o - 0.7687) / (1.35 * UT))) - sink
    assert model.gate_slope(o, np.full_like(o, 0.58), current, sink, 1.19, UT) == pytest.approx(1.35, rel=1e-6)


def test_gate_slope_takes_out_a_moving_source():
    o = np.linspace(0.66, 0.87, 31)
    h = 0.58 + 0.04 * (o - 0.7687)
    sink = 6e-9
    current = sink * 2.65 * np.exp((o - 0.7687) / (1.35 * UT) - (h - 0.58) / (1.19 * UT)) - sink
    assert model.gate_slope(o, h, current, sink, 1.19, UT) == pytest.approx(1.35, rel=1e-6)
    assert model.gate_slope(o, h, current, sink, 2.38, UT) != pytest.approx(1.35, rel=1e-3)


def test_gate_slope_needs_the_exponential_region():
    o = np.linspace(0.66, 0.87, 31)
    with pytest.raises(model.ModelError):
        model.gate_slope(o, np.full_like(o, 0.58), np.full_like(o, 1e-6), 6e-9, 1.19, UT)


def release_run(fall=87e-6, rise=10.2e-6):
    t = np.arange(0, 95e-6, 0.5e-6)
    hold = np.where((t > rise) & (t < fall), 1.2, 0.0) + np.where(t <= rise, 1.2, 0.0)
    hold = np.where(t >= fall, 1.2 - 1.2 * np.clip((t - fall) / 1e-6, 0, 1), hold)
    return {"time": t, "v(xdut.xloop.hold)": hold, "v(xdut.xloop.xota.rz)": 0.5 + 1e3 * t,
            "v(int)": np.full_like(t, 1.17), "v(xdut.xcore.vcm)": 0.5 + 100 * t, "v(vcmq)": np.full_like(t, 0.485)}


def test_release_known_answer():
    run = release_run()
    figures = model.release(run, 1.2)
    assert figures["trel"] == pytest.approx(87.5e-6 - 10e-6, abs=1e-9)
    assert figures["vst"] == pytest.approx(0.5 + 1e3 * 85.5e-6)
    assert figures["vih"] == pytest.approx(1.17)
    assert figures["vcmh"] == pytest.approx(0.015 + 100 * 85.5e-6)


def test_release_fails_without_the_fall():
    run = release_run(fall=1.0)
    with pytest.raises(model.ModelError):
        model.release(run, 1.2)
    run["v(xdut.xloop.hold)"] = np.zeros_like(run["time"])
    with pytest.raises(model.ModelError):
        model.release(run, 1.2)
