import math
import re
import subprocess
from pathlib import Path

import numpy as np

from cirquad import netlist
from cirquad.measure import MeasurementError, load_figures, load_wrdata

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "cirquad.osdi"
F0 = 50e3
FIT_CODE = 32
AREF = 0.6
T_ENABLE = 10e-6
K_OVER_Q = 8.617333262e-5

# Loop values that the block runs do not reach, from the amp_loop, preamp and pi_ota schematics
DESIGN = {
    "cm": 4.5e-12,                      # preamplifier's mean follower, into XCM
    "kmt": 1 / 32,                      # and its tail over IBA
    "ch": 3.01e-12,
    "hold_sink": 20.0,
    "kz": 0.01,                         # pseudo-resistor, G UT over IBA, 0.8 of IBA/80 in the kit
    "cp": 0.72e-12,
    "cint": 15e-12,
    "kto": 1 / 8,                       # OTA first-stage tails over IBA
    "flarm": 0.75,                      # IBC floor before arming, 6 of its 8 units
    "karm": 0.8,                        # arming tap, a share of the tap difference
    "ck": 26e-15,                       # start charge capacitor onto vo1
    "ttmo": 200e-6,                     # arming timeout after the release at code 32, 27 C
}


FCS_C_TAIL = 2.0                        # FCS-C's tail over IBC, XMCT over XMCB


class ModelError(RuntimeError):
    pass


# PROBE LEVELS
# The block runs instantiate the whole macro in the oscillator's order, so a sample's
# mismatch draws land on the same devices as in the oscillator runs. The upper levels only
# gain ports on nets that the bench forces or senses.

def _replace_once(text, old, new, what):
    if text.count(old) != 1:
        raise ModelError(f"{what}: expected one '{old}'")
    return text.replace(old, new)


def probe_levels(env):
    defined = netlist.subcircuit_names(Path(env["SIGNOFF_NETLIST"]).read_text())
    text = []
    if "core" not in defined:
        text.append((ROOT / "cells" / "core.spice").read_text())
    loop = (ROOT / "cells" / "amp_loop.spice").read_text()
    loop = _replace_once(loop, ".subckt amp_loop vdd vss vo1 vcmq aref ibl iba ibb ibc en ena tie tieb\n",
                         ".subckt amp_loop vdd vss vo1 vcmq aref ibl iba ibb ibc en ena tie tieb h1 h2 int enrel\n",
                         "amp_loop")
    loop = _replace_once(loop, "XREL vdd vss en iba ena hold holdb tie tieb kick release",
                         "XREL vdd vss enrel iba ena hold holdb tie tieb kick release", "amp_loop")
    top = (ROOT / "cells" / "cirquad.spice").read_text()
    top = _replace_once(top, "vo1 vo2 io1 io2\n",
                        "vo1 vo2 io1 io2 vcmq iba ibb iba_d ibb_d ibc_l ibc h1 h2 int enrel\n", "cirquad")
    top = _replace_once(top, "iba ibb ibv ibl trim_dac", "iba_d ibb_d ibv ibl trim_dac", "cirquad")
    top = _replace_once(top, "ibc en ena tie tieb amp_loop", "ibc_l en ena tie tieb h1 h2 int enrel amp_loop", "cirquad")
    return text + [loop, top]


PROBE = """
* SUPPLY, ENABLE AND REFERENCES
Vdd vdd 0 {vdd}
{enable}
Ren en_src en 10k
Cen en 0 1p
Baref aref_src 0 V=v(norm)*{vref}
Raref aref_src aref 10k
Caref aref 0 1p
Bibias vdd ibsrc I=100n*(temper+273.15)/300.15
Ribias vdd ibsrc 100Meg
Cibias vdd ibsrc 1p
Vsib ibsrc ibias 0

* WALK AND TRIM BITS
* The walk's place is the value of a resistor, which source stepping leaves alone, and every
* level the walk sets is scaled by a 1 V source, which source stepping ramps with the supply.
* A place taken as a step source over a 1 V source put NaN on every node of an ss sample.
Bstep 0 step I=1
Rstep step 0 1
Bplace place 0 V=v(step)-1
Vnorm norm 0 dc 1
{bits}

XDUT vdd 0 en ibias aref t0 t1 t2 t3 t4 t5 vo1 vo2 io1 io2 vcmq iba ibb iba_d ibb_d ibc_l ibc h1 h2 int enrel cirquad

* FORCED RESONATOR NODES
Vd1 vd1 0 dc 0 ac 0
Vd2 vd2 0 dc 0 ac 0
Bvo1 vo1f 0 V=v(vcmq)+v(vd1)+v(norm)*{d1}
Vsvo1 vo1 vo1f 0
* With trk at 1, vo2 follows w and FCS-A's input stays still
Bvo2 vo2f 0 V=v(vcmq)+v(vd2)+v(norm)*{d2}+{trk}*(v(xdut.xcore.w)-v(vcmq))
Vsvo2 vo2 vo2f 0
Vio1 io1 0 0.6
Vio2 io2 0 0.6

* BIAS LINES, SENSED AND OPENED
Vsiba iba_d iba 0
Vsibb ibb_d ibb 0
Vsibc ibc_l ibc 0

* LOOP NODES
* Each is pulled toward its target through a conductance that the walk moves between 1 pS
* (free) and 1 S (held). A hold node's target is the other hold node, which sits at the same
* level within the followers' mismatch, so no level has to be known before the sweep.
Bfh1 h1 fh1 I=exp({gh1})*(v(h1)-v(h2)-v(norm)*{oh1}-{wtap}*(v(xdut.xloop.rhi)-v(xdut.xloop.rlo))
+ -{wgate}*{gain}*(v(vo1)-v(vcmq)))
Vfh1 fh1 0 0
Bfh2 h2 fh2 I=exp({gh2})*(v(h2)-v(h1)-v(norm)*{oh2})
Vfh2 fh2 0 0
Bfint int fint I=exp({gint})*(v(int)-v(norm)*{vint})
Vfint fint 0 0
* b, the OTA's first-stage output, is held from the walk's first state until the OTA balance,
* so that neither its slow slew to a rail after the release nor the first stage turning over
* in the follower sweeps has to be followed by Newton. Nothing read before then depends on b.
Bfb xdut.xloop.b fb I=exp({gb})*(v(xdut.xloop.b)-v(norm)*{vb})
Vfb fb 0 0
Rrel enrel en 1
Rrelo enrel 0 1e12
{nodesets}
* Every node has 1e12 ohm to ground, 1 pA a volt against the nA currents measured here,
* because source stepping met singular nodes without it, and Newton steps above 10 V are
* damped, without which an ss sample once ended with NaN on every node.
.option method=gear reltol=1e-4 itl1=100 rshunt=1e12 nodedamping
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""

# WALK
# An operating point of the enabled macro costs as much as about a hundred points of a
# sweep, so the block runs take every DC figure from one sweep of a step source, along which
# behavioural sources walk the trim bits, the forced resonator nodes and the loop nodes from
# state to state. Each point starts from the one before.

OFF = math.log(1e-12)                   # forcing conductances, as ln of siemens
ON = 0.0
HOLD_STEPS = 6                          # a forcing conductance from OFF to ON
FIT_STEP = 0.01                         # pair sweeps at the fit code, V
END_STEP = 0.02                         # and at codes 0 and 63
PAIR_SPAN = 0.15
LOOP_STEP = 0.02                        # largest step of vo1 between sweeps, V
FOLLOWER_STEP = 0.005                   # and of a held hold node
GATE_STEP = 0.002                       # vo1 with h1 held
GATE_GAIN = 3.0                         # h2's move over vo1's, see the follower gate
AREF_RAISED = 1.5                       # aref while the followers are swept, V
INT_FREE = 0.15                         # int for the first sweeps, near where it rests with vo1 still, V
INT_HELD = 0.6                          # int for the follower and OTA sweeps, V
INT_LOOP = 1.0                          # int near where the loop runs it at 30 mV, V
B_HELD = 0.4                            # b until the OTA balance, between its rails, V

# A switch of the DAC passes from off to on within 5 to 30 mV of its bit line, between 0.43
# and 0.60 V over the corners and samples, and the bias lines jump there. t5 adds half of
# a line's current within 15 mV, and Newton failed in some samples where a step of 7.5 mV
# moved the lines by 45 %, so every bit crosses SWITCH_WINDOW in fine steps, t5 in finer
# ones, only upward and one bit a move.
SWITCH_WINDOW = (0.38, 0.62)
SWITCH_STEP = 0.005
MSB_SWITCH_STEP = 0.0025
BIT_STEP = 0.15                         # outside the window

WALK_CODES = [0, FIT_CODE, 33, 35, 39, 47, 63]      # each adds one weight to the one before
STIMULI = ["t0", "t1", "t2", "t3", "t4", "t5", "d1", "d2", "trk", "gh1", "oh1", "wtap", "wgate", "gh2",
           "oh2", "gint", "vint", "gb", "vb", "vref"]


class Walk:
    """States at integer steps, with straight lines between the states given."""

    def __init__(self, **start):
        if sorted(start) != sorted(STIMULI):
            raise ModelError("walk: the start state must give every stimulus")
        self.states = [(0, dict(start))]
        self.marks = {}

    @property
    def last(self):
        return self.states[-1][0]

    @property
    def state(self):
        return dict(self.states[-1][1])

    def to(self, steps, name=None, **change):
        """Move to the changed state in steps; a name keeps the points moved through, both ends included."""
        unknown = sorted(set(change) - set(STIMULI))
        if unknown:
            raise ModelError("walk: unknown stimulus " + ", ".join(unknown))
        if steps < 1:
            raise ModelError("walk: a move takes one step at least")
        start = self.last
        state = self.state
        state.update(change)
        self.states.append((start + steps, state))
        if name:
            self.mark(name, start)

    def move(self, step, name=None, **change):
        """Move in steps no larger than step."""
        state = self.state
        distance = max(abs(value - state[key]) for key, value in change.items())
        self.to(max(1, math.ceil(distance / step - 1e-9)), name, **change)

    def mark(self, name, start=None):
        if name in self.marks:
            raise ModelError(f"walk: {name} marked twice")
        self.marks[name] = (self.last if start is None else start, self.last)

    def pwl(self, stimulus):
        points = ", ".join(f"{step}, {state[stimulus]:.9g}" for step, state in self.states)
        return f"pwl(v(place), {points})"


def bit_levels(code, vdd):
    return {f"t{index}": vdd if (code >> index) & 1 else 0.0 for index in range(6)}


def bit_path(vdd, step):
    """Levels of a bit line on its way up, in steps of step across the switch window.

    The steps below the window halve on the way to it, because at ff the bit's inverter
    starts to switch below the window: after a step of 127 mV into that, Newton failed at
    the next point of some samples, even where the next point repeated the state."""
    low, high = SWITCH_WINDOW
    levels = []
    rise = distance = step
    while distance < low:
        levels.insert(0, low - distance)
        rise = min(2 * rise, BIT_STEP)
        distance += rise
    levels.append(low)
    across = math.ceil((high - low) / step - 1e-9)
    above = math.ceil((vdd - high) / BIT_STEP - 1e-9)
    levels += [low + (high - low) * k / across for k in range(1, across + 1)]
    levels += [high + (vdd - high) * k / above for k in range(1, above + 1)]
    return levels


def _set_code(walk, code, vdd):
    state = walk.state
    new = bit_levels(code, vdd)
    if any(new[bit] < state[bit] for bit in new):
        raise ModelError(f"walk: code {code} would lower a bit")
    for bit in new:
        if new[bit] > state[bit]:
            for level in bit_path(vdd, MSB_SWITCH_STEP if bit == "t5" else SWITCH_STEP):
                walk.to(1, **{bit: level})


def _pair_sweeps(walk, suffix, step):
    """FCS-A with vo2 swept and vo1 at vcmq, then FCS-B and FCS-C with vo1 swept."""
    count = round(2 * PAIR_SPAN / step)
    for side, drive in (("a", "d2"), ("b", "d1")):
        walk.to(3, **{drive: -PAIR_SPAN})
        walk.to(count, f"{side}{suffix}", **{drive: PAIR_SPAN})
        walk.to(3, **{drive: 0.0})


def walk_plan(vdd):
    walk = Walk(**bit_levels(0, vdd), d1=0.0, d2=0.0, trk=0.0, gh1=OFF, oh1=0.0, wtap=0.0, wgate=0.0,
                gh2=OFF, oh2=0.0, gint=OFF, vint=INT_FREE, gb=OFF, vb=B_HELD, vref=AREF)

    # RELEASE, ARMING AND START
    # The start run passes the release at state 0, where int and b are free, because the
    # hold sets them there. int and b are then held: free, they drift in the OTA's high-gain
    # region for a millisecond after the release, and Newton could not reach the operating
    # point from a state taken 0.3 ms after it.
    # With vo1 still the reading never reaches the arming tap, and the arming latch's jump
    # stopped Newton in the sweep, so the start run arms the loop at state 1 by lifting h1.
    # int and b stay free there, as in a run of the macro: held, the arming edge stalled the
    # transient at three of five ff_hot samples. The latch holds itself from then on, and
    # the sweep begins at state 2.
    walk.to(1, "arm", gh1=ON, oh1=ARM_LIFT)
    walk.to(1, gint=ON, gb=ON, gh1=OFF, oh1=0.0)
    walk.mark("start")

    # CODE 0 AND THE FIT CODE
    # The operating point at the start settles a few 1e-4 away from where the walk's own
    # steps settle, so the first figures are read from the third point. The pairs are swept
    # at each end of the code and at the fit code, because they leave weak inversion as the
    # code rises.
    walk.to(2)
    walk.mark("code0")
    _pair_sweeps(walk, "0", END_STEP)
    _set_code(walk, FIT_CODE, vdd)
    walk.mark(f"code{FIT_CODE}")
    _pair_sweeps(walk, "", FIT_STEP)

    # FCS-C AT THE LOOP'S IBC
    # With int at INT_FREE IBC sits on its floor, well below where the loop runs it, and
    # FCS-C's pair leaves weak inversion on the way up, so FCS-B is swept once more with int
    # raised.
    walk.move(0.04, vint=INT_LOOP)
    walk.to(3, d1=-PAIR_SPAN)
    walk.to(round(2 * PAIR_SPAN / FIT_STEP), "c", d1=PAIR_SPAN)
    walk.to(3, d1=0.0)
    walk.move(0.04, vint=INT_FREE)

    # R1: FCS-A's input held
    walk.to(1, trk=1.0)
    walk.to(2, d1=-0.06)
    walk.to(6, "r1", d1=0.06)
    walk.to(2, d1=0.0)
    walk.to(1, trk=0.0)
    walk.mark("fit")

    # PREAMPLIFIER: vo1 swept against vcmq
    walk.move(LOOP_STEP, d1=-0.1)
    walk.to(10, "pre", d1=0.1)
    walk.move(LOOP_STEP, d1=0.0)

    # FOLLOWERS: each hold node swept about the other, int held
    # aref, which feeds only the tap string, is raised meanwhile, which gives the tap
    # difference at a second level. h2 is brought back to h1 before it is let go.
    walk.move(0.04, vint=INT_HELD)
    walk.move(0.1, vref=AREF_RAISED)
    walk.to(HOLD_STEPS, gh2=ON)
    walk.move(FOLLOWER_STEP, oh2=-0.12)
    walk.to(44, "h2", oh2=0.1)
    walk.move(FOLLOWER_STEP, oh2=0.0)
    walk.to(2 * HOLD_STEPS, gh2=OFF)
    walk.to(HOLD_STEPS, gh1=ON)
    walk.move(FOLLOWER_STEP, oh1=-0.03)

    # FOLLOWER GATE: h1 held 30 mV below its level, vo1 swept
    # h2 follows the preamplifier's output through its own follower, so h1's target adds
    # back GATE_GAIN times vo1's move. The few mV that h1 still moves are taken out in the fit.
    walk.to(1, wgate=1.0)
    walk.move(GATE_STEP, d1=-0.03)
    walk.to(30, "gate", d1=0.03)

    # With o low the h1 follower is off, and h1 let go there would drop onto it in one
    # step, so it is first brought down to h2, near where it rests.
    walk.to(12, wgate=0.0, oh1=0.0)
    walk.to(HOLD_STEPS, gh1=OFF)
    walk.move(LOOP_STEP, d1=0.0)
    walk.to(HOLD_STEPS, gh1=ON)
    walk.move(FOLLOWER_STEP, oh1=-0.12)
    walk.to(44, "h1", oh1=0.1)

    # OTA BALANCE: h1 swept down about h2 plus the tap difference
    # h1 comes from above, so that it meets the balance only in the sweep's fine steps, and
    # is let go below it, where later steps leave the first stage alone.
    walk.move(0.1, vref=AREF)
    walk.to(12, wtap=1.0, oh1=0.01)
    walk.to(3 * HOLD_STEPS, gb=OFF)
    walk.to(10, "ota", oh1=-0.01)
    walk.to(HOLD_STEPS, gh1=OFF)

    # IBC WINDOW: int swept down, to end near where it rests free
    walk.move(0.04, vint=vdd)
    walk.to(30, "ibc", vint=0.0)

    # DAC CODES
    # Each bit is added on top of the fit code and its weight read as the step it adds. The
    # DAC's currents do not depend on the loop nodes, which stay where they are.
    for code in WALK_CODES[2:]:
        _set_code(walk, code, vdd)
        walk.mark(f"code{code}")
    _pair_sweeps(walk, "63", END_STEP)
    return walk


SWEEP_COLUMNS = ["i(vsvo1)", "i(vsvo2)", "v(vo1)", "v(vo2)", "v(vcmq)", "v(xdut.xcore.w)", "v(xdut.xcore.vcm)",
                 "i(vio1)", "i(vio2)", "i(vsiba)", "i(vsibb)", "i(vsibc)", "v(ibias)", "i(vsib)", "i(vdd)",
                 "v(xdut.xloop.rhi)", "v(xdut.xloop.rlo)", "v(aref)", "v(xdut.xloop.o)", "v(xdut.xloop.om)",
                 "v(h1)", "v(h2)", "v(int)", "i(vfh1)", "i(vfh2)", "i(vfint)"]
# BLOCK RUNS
# A fresh operating point of the enabled macro fails in gmin and source stepping at ss_cold.
# ngspice then falls back on a transient from zero with every source at its value at time 0,
# where en is low, so the admittances and the walk started from a disabled macro. The start
# run therefore passes the enable edge and the release in a transient, settles at the walk's
# first state and at the fit state, and writes every node at each (wrnodev). The admittance
# and walk runs take these as node sets, hold en at vdd and allow plain Newton only, so an
# operating point is found from them or the run fails.

SETTLE_CHUNK = 100e-6                   # s
SETTLE_CHUNKS = 30                      # at most, at each settled state
STILL = 2e-3                            # summed move of the slow nodes over the last chunk, V
SLOW_NODES = ["v(xdut.xloop.b)", "v(h1)", "v(h2)", "v(xdut.xloop.om)"]
T_LIMIT = 8e-3                          # the start run's transient, beyond every chunk
ARM_LIMIT = 50e-6                       # arming after the release at most, s
ARM_LIFT = 0.1                          # h1 over h2 that arms the loop, above the arming tap at every corner, V
RELEASE_COLUMNS = ["v(xdut.xloop.hold)", "v(int)", "i(vsibc)", "v(en)", "v(xdut.xloop.xota.rz)",
                   "v(xdut.xcore.vcm)", "v(vcmq)"]
AC_FIGURES = ["y11_re", "y11_im", "y21_re", "y21_im", "i22_re", "i22_im", "pre_gain"]
NEWTON_ONLY = "optran 1 0 0 0 0 0"     # plain Newton, no gmin or source stepping, no transient

# After the release the upper node of the Schmitt stage's PMOS stack is held by leakage alone,
# and Newton cycled there by some 1e-4 of its level in ss samples, so the admittance and walk
# runs tie it to ground through 1 Gohm. No figure is read through the release cell.
RELEASE_STACK = "xdut.xloop.xrel.p1"
STACK_TIE = f"Rstack {RELEASE_STACK} 0 1e9\n"


def start_control(walk, vdd):
    """The transient from the enable edge to the release, on until the loop is armed, then on
    at the walk's first state and at the fit state, each settled and written."""
    release_state = 0
    lines = [f"alter rstep = {release_state + 1}",
             # holdb is low from the start until the release, and reaches 90 % about 1.6 us after
             # hold has crossed half the supply.
             f"stop when v(xdut.xloop.holdb) > {0.9 * vdd:g}",
             f"tran 2u {T_LIMIT:g}",
             "wrdata release.txt " + " ".join(RELEASE_COLUMNS),

             # ARMING
             f"alter rstep = {walk.marks['arm'][1] + 1}",
             "delete all",
             f"stop when v(xdut.xloop.armedb) < {0.1 * vdd:g}",
             "resume",
             "let armed = time[length(time) - 1]",
             "echo armed_at = $&armed"]

    # SETTLING
    # Each state is run on in chunks until the slow nodes rest, because Newton reaches the
    # operating point only from near it: from b some 30 mV off its rail it did, from 100 mV
    # off it did not.
    last = "[length(time) - 1]"
    for name, state in (("start", walk.marks["start"][0]), ("fit", walk.marks["fit"][0])):
        lines += [f"alter rstep = {state + 1}",
                  "let chunks = 0",
                  "let moved = 1",
                  f"while moved > {STILL:g}",
                  *[f"let before{k} = {node}{last}" for k, node in enumerate(SLOW_NODES)],
                  f"let settled = time{last} + {SETTLE_CHUNK:g}",
                  "delete all",
                  "stop when time = $&settled",
                  "resume",
                  "let moved = " + " + ".join(f"abs({node}{last} - before{k})" for k, node in enumerate(SLOW_NODES)),
                  "let chunks = chunks + 1",
                  f"if chunks >= {SETTLE_CHUNKS}",
                  "break",
                  "end",
                  "end",
                  f"echo {name}_chunks = $&chunks",
                  f"echo {name}_moved = $&moved",
                  f"wrnodev {name}.ic"]
    return "\n".join(lines)


def admittance_control(walk):
    """The two AC runs at f0, from the fit state's node sets.

    y22 comes from the second run with both nodes driven (vo2 a quarter period ahead), less
    y21 from the first. The preamplifier's gain is taken against its own input, vo1 - vcmq,
    because the forced vo1 also carries what vcmq picks up from vo1 and vo2."""
    lines = [NEWTON_ONLY,
             f"alter rstep = {walk.marks['fit'][0] + 1}",
             "alter @vd1[acmag] = 1",
             f"ac lin 1 {F0:g} {F0:g}"]
    for name, expression in [("y11", "i(vsvo1)"), ("y21", "i(vsvo2)")]:
        lines += [f"let {name}_re = real({expression})",
                  f"let {name}_im = imag({expression})",
                  f"echo {name}_re = $&{name}_re",
                  f"echo {name}_im = $&{name}_im"]
    lines += ["let pre_gain = abs(v(xdut.xloop.o) / (v(vo1) - v(vcmq)))",
              "echo pre_gain = $&pre_gain",
              "alter @vd2[acmag] = 1",
              "alter @vd2[acphase] = 90",
              f"ac lin 1 {F0:g} {F0:g}",
              "let i22_re = real(i(vsvo2))",
              "let i22_im = imag(i(vsvo2))",
              "echo i22_re = $&i22_re",
              "echo i22_im = $&i22_im"]
    return "\n".join(lines)


def walk_control(walk):
    """The walk's sweep, from its first state's node sets."""
    return "\n".join([NEWTON_ONLY,
                      f"dc rstep {walk.marks['start'][0] + 1} {walk.last + 1} 1",
                      "wrdata walk.txt " + " ".join(SWEEP_COLUMNS)])


def captured(path):
    """Time and node voltages of a state written by wrnodev."""
    if not Path(path).is_file():
        raise ModelError(f"{path} not written: the start run did not reach that state")
    time = None
    nodes = {}
    for line in Path(path).read_text().splitlines():
        stamp = re.match(r"\*\s*Recorded at simulation time:\s*(\S+)", line)
        if stamp:
            time = float(stamp.group(1))
            continue
        if not line.strip() or line.startswith("*"):
            continue
        match = re.match(r"\s*\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise ModelError(f"{path}: unreadable line '{line}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}: unreadable value in '{line}'") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: {match.group(1)} is {value}")
        nodes[match.group(1)] = value
    if time is None or "vcmq" not in nodes:
        raise ModelError(f"{path}: no time stamp or no vcmq")
    return time, nodes


def node_sets(nodes):
    """.nodeset lines from a written state, with the walk's place left out, because each held
    run starts from its state's sets at another place."""
    kept = {name: value for name, value in nodes.items() if "#" not in name and name not in ("step", "place")}
    return "".join(f".nodeset v({name})={value:.9g}\n" for name, value in sorted(kept.items()))


def held_deck_lines(nodes):
    """Node sets and the stack tie of an admittance or walk run."""
    if RELEASE_STACK not in nodes:
        raise ModelError(f"the written state has no node {RELEASE_STACK}, which the admittance and walk runs tie")
    return node_sets(nodes) + STACK_TIE


class BlockRuns:
    """The three decks of the block runs at one supply: start, admittance and walk."""

    def __init__(self, env, header, vdd):
        self.vdd = vdd
        self.walk = walk_plan(vdd)
        self.levels = [f".include {env['SIGNOFF_NETLIST']}"] + probe_levels(env)
        self.header = header

    def deck(self, control, enable, nodesets=""):
        walk = self.walk
        bits = "\n".join(f"Bt{index} t{index} 0 V=v(norm)*{walk.pwl(f't{index}')}" for index in range(6))
        fields = {name: walk.pwl(name) for name in STIMULI[6:]}
        text = PROBE.format(vdd="{vdd}", enable=enable, bits=bits, gain=f"{GATE_GAIN:g}", nodesets=nodesets,
                            control=control, **fields)
        return "\n".join(["* cirquad block runs for the model", self.header] + self.levels + [text])

    def start(self):
        enable = f"Ven en_src 0 pwl(0 0 {T_ENABLE:g} 0 {T_ENABLE + 10e-9:g} {{vdd}})"
        return self.deck(start_control(self.walk, self.vdd), enable)

    def admittance(self, fit_state):
        return self.deck(admittance_control(self.walk), "Ven en_src 0 {vdd}", held_deck_lines(fit_state))

    def sweep(self, start_state):
        return self.deck(walk_control(self.walk), "Ven en_src 0 {vdd}", held_deck_lines(start_state))


def probe_deck(env, header, vdd):
    """The block runs at vdd, which run_ngspice runs in order."""
    return BlockRuns(env, header, vdd)


def _ngspice(folder, name, deck):
    """One run in folder; its log, and the notes that ngspice wrote on stderr."""
    (folder / f"{name}.sp").write_text(deck)
    # Notes on stderr would split the figures echoed on stdout, so the two go apart
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"
    with open(log, "w") as handle, open(errors, "w") as error_handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=error_handle)
    text = log.read_text(errors="replace") + errors.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small|aborted", text):
        raise ModelError(f"ngspice failed in {folder}, see {log} and {errors}")
    return text


def run_ngspice(folder, runs):
    """The start run, then the admittance and walk runs from the states it wrote."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = _ngspice(folder, "start", runs.start())
    try:
        release_time = float(load_wrdata(folder / "release.txt", RELEASE_COLUMNS)["time"][-1])
        settling = load_figures(folder / "start.log",
                                ["armed_at", "start_chunks", "start_moved", "fit_chunks", "fit_moved"])
    except MeasurementError as error:
        raise ModelError(str(error)) from None
    # Each stop of the start run is reported as an interruption: the release, the arming, then
    # every chunk
    stops = len(re.findall(r"condition met: stop", text))
    if stops != 2 + settling["start_chunks"] + settling["fit_chunks"]:
        raise ModelError(f"start run in {folder}: {stops} stops, not the release, the arming and every chunk")
    states = {}
    written = settling["armed_at"]
    if not release_time < written < release_time + ARM_LIMIT:
        raise ModelError(f"start run in {folder}: armed at {written:g} s, release at {release_time:g} s")
    for name in ("start", "fit"):
        moved = settling[f"{name}_moved"]
        if not moved <= STILL:
            raise ModelError(f"start run in {folder}: the {name} state still moved by {moved:.3g} V "
                             f"after {settling[f'{name}_chunks']:g} chunks")
        time, nodes = captured(folder / f"{name}.ic")
        written += settling[f"{name}_chunks"] * SETTLE_CHUNK
        if abs(time - written) > 1e-3 * SETTLE_CHUNK:
            raise ModelError(f"{folder / name}.ic: written at {time:g} s, not at {written:g} s")
        states[name] = nodes
    for name, deck in (("admittance", runs.admittance(states["fit"])), ("walk", runs.sweep(states["start"]))):
        text = _ngspice(folder, name, deck)
        if re.search(r"(?i)stepping|transient op|interrupted", text):
            raise ModelError(f"{name} run in {folder}: an operating point needed more than Newton from its node sets")
    return folder / "walk.log"


# FITS

def fit_tanh(x, y, ut, span=0.1):
    """Least-squares fit of y = I tanh((x - x0) / (2 n UT)) + c over |x - x0| < span, on a
    grid of n (0.01) and x0 (1 mV), with I and c solved at each grid point."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    slopes = np.arange(0.9, 3.0, 0.01)
    offsets = np.arange(-0.03, 0.0301, 0.001)
    keep = np.abs(x[None, :] - offsets[:, None]) < span
    count = keep.sum(axis=1)
    if count.max() < 8:
        raise ModelError("tanh fit: too few points")

    # GRID OF TWO-PARAMETER FITS
    basis = np.tanh((x[None, None, :] - offsets[None, :, None]) / (2 * slopes[:, None, None] * ut)) * keep
    target = y[None, :] * keep
    sum_t = basis.sum(axis=2)
    sum_y = target.sum(axis=1)[None, :]
    centred_t = basis - (sum_t / count)[:, :, None] * keep
    with np.errstate(divide="ignore", invalid="ignore"):
        current = np.sum(centred_t * target[None, :, :], axis=2) / np.sum(centred_t * centred_t, axis=2)
        offset = (sum_y - current * sum_t) / count
        error = np.sum((current[:, :, None] * basis + offset[:, :, None] * keep - target[None, :, :]) ** 2,
                       axis=2) / count
    error = np.where((count >= 8)[None, :] & np.isfinite(error), error, np.inf)

    i, j = np.unravel_index(np.argmin(error), error.shape)
    rms = math.sqrt(error[i, j])
    if rms > 0.05 * abs(current[i, j]):
        raise ModelError(f"tanh fit: residual {rms:.3g} against {current[i, j]:.3g}")
    return {"i": float(current[i, j]), "n": float(slopes[i]), "x0": float(offsets[j]), "c": float(offset[i, j]),
            "rms": rms}


def fit_follower(h, i, ut):
    """Sink current, slope factor and Vgs of a follower from its current against its source.

    The slope comes from the range of currents that a follower carries on a 30 mV sine
    through the preamplifier, half to ten times its sink."""
    h = np.asarray(h, float)
    i = np.asarray(i, float)
    sink = -float(np.min(i))
    if sink <= 0:
        raise ModelError("follower fit: no sink current")
    ratio = (i + sink) / sink
    keep = (ratio > 1.5) & (ratio < 11)
    if keep.sum() < 4:
        raise ModelError("follower fit: too few points in the exponential region")
    slope, intercept = np.polyfit(h[keep], np.log(ratio[keep]), 1)
    n = -1.0 / (slope * ut)
    return {"sink": sink, "n": float(n), "h_at_sink": float(-intercept / slope)}


def bias_law(side, fits, reference):
    """Tail ratio and slope factor of a pair as straight lines in ln(bias / reference), by
    least squares over its fits at several bias currents."""
    if len(fits) < 2:
        raise ModelError(f"FCS-{side.upper()}: fits at two bias currents at least are needed")
    level = np.array([math.log(bias / reference) for bias, _ in fits])
    ratio = np.array([fit["i"] / bias for bias, fit in fits])
    slope_factor = np.array([fit["n"] for _, fit in fits])
    k_slope, k_zero = np.polyfit(level, ratio, 1)
    n_slope, n_zero = np.polyfit(level, slope_factor, 1)
    return {f"k{side}": float(k_zero), f"kl{side}": float(k_slope), f"n{side}": float(n_zero),
            f"nl{side}": float(n_slope), f"ib{side}0": float(reference)}


def gate_slope(o, h, current, sink, source_slope, ut):
    """Slope factor of a follower seen from its gate, from its current against the gate
    voltage o over 0.3 to 30 times its sink. Its source h may move a few mV meanwhile,
    which is taken out through the follower's slope factor seen from the source."""
    o = np.asarray(o, float)
    h = np.asarray(h, float)
    ratio = (np.asarray(current, float) + sink) / sink
    keep = (ratio > 0.3) & (ratio < 30)
    if keep.sum() < 5:
        raise ModelError("follower gate: too few points in the exponential region")
    level = np.log(ratio[keep]) + (h[keep] - h[keep][0]) / (source_slope * ut)
    return float(1.0 / (np.polyfit(o[keep], level, 1)[0] * ut))


def release(run, vdd, enable=T_ENABLE):
    """Release time after the enable edge, and the integrator capacitor, int and vcm less vcmq
    2 us before it."""
    t = np.asarray(run["time"], float)
    hold = np.asarray(run["v(xdut.xloop.hold)"], float)
    high = np.nonzero((t > enable) & (hold > vdd / 2))[0]
    if len(high) == 0:
        raise ModelError("release: hold never rises after en")
    after = np.nonzero((t > t[high[0]]) & (hold < vdd / 2))[0]
    if len(after) == 0:
        raise ModelError("release: hold not released within the run")
    edge = after[0]
    t_release = crossing(t[edge - 1:edge + 1], hold[edge - 1:edge + 1] - vdd / 2)
    # The hold ties the integrator capacitor to the start level and leaves int where the
    # second stage's replica bias puts it, so the two differ until the release.
    return {"trel": t_release - enable,
            "vst": float(np.interp(t_release - 2e-6, t, run["v(xdut.xloop.xota.rz)"])),
            "vih": float(np.interp(t_release - 2e-6, t, run["v(int)"])),
            "vcmh": float(np.interp(t_release - 2e-6, t, run["v(xdut.xcore.vcm)"] - run["v(vcmq)"]))}


def crossing(x, y):
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    sign = np.sign(y)
    index = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if len(index) == 0:
        raise ModelError("no zero crossing in the sweep")
    k = index[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def fit_window(v, i):
    """IBC against int: floor, steered span, centre and slope."""
    v = np.asarray(v, float)
    i = np.asarray(i, float)
    low = float(np.min(i))
    high = float(np.max(i))
    span = high - low
    if span <= 0:
        raise ModelError("IBC window: int does not move IBC")
    middle = low + span / 2
    centre = crossing(v, i - middle)
    slope = float(np.max(np.gradient(i, v)))
    return {"floor": low, "span": span, "centre": centre, "width": span / (4 * slope)}


def read_walk(path, columns, walk):
    """A sweep of the walk, as a dict of arrays with the step index under 'step'."""
    try:
        table = load_wrdata(path, columns, scale="res-sweep")
    except MeasurementError as error:
        raise ModelError(str(error)) from None
    steps = table.pop("res-sweep") - 1
    index = np.rint(steps).astype(int)
    if np.any(np.abs(steps - index) > 1e-6) or np.any(np.diff(index) != 1):
        raise ModelError(f"{path}: the steps are not consecutive integers")
    if index[-1] > walk.last:
        raise ModelError(f"{path}: step {index[-1]} beyond the walk's {walk.last}")
    table["step"] = index
    return table


def stretch(table, span):
    """The rows of a walk's sweep from step span[0] to span[1], both included."""
    first, last = span
    start = first - int(table["step"][0])
    if start < 0 or last > table["step"][-1]:
        raise ModelError(f"steps {first} to {last} are not all in the sweep")
    return {key: values[start:start + last - first + 1] for key, values in table.items()}


def dac_weights(side, current):
    """The DAC's offset and bit weights from its current at each code of the walk, per unit of ibias."""
    missing = [code for code in WALK_CODES if code not in current]
    if missing:
        raise ModelError(f"DAC {side.upper()}: no current at codes {missing}")
    weights = {f"{side}64": current[0]}
    for previous, code in zip(WALK_CODES, WALK_CODES[1:]):
        weights[f"{side}{(code - previous).bit_length() - 1}"] = current[code] - current[previous]
    # An operating point of this macro can settle with a bias line off, which no fit survives
    if not current[0] > 0.3 * current[FIT_CODE]:
        raise ModelError(f"DAC {side.upper()}: {current[0]:.3g} at code 0 against "
                         f"{current[FIT_CODE]:.3g} at code {FIT_CODE}, per unit of ibias")
    bits = [weights[f"{side}{k}"] for k in range(6)]
    if min(bits) <= 0:
        raise ModelError(f"DAC {side.upper()}: a weight is not positive: {bits}")
    return weights


def extract(folder, temp, vdd):
    """Model parameters from the block runs left in folder."""
    ut = K_OVER_Q * (temp + 273.15)
    walk = walk_plan(vdd)
    log = folder / "admittance.log"
    try:
        scalars = load_figures(log, AC_FIGURES)
    except MeasurementError as error:
        raise ModelError(str(error)) from None
    sweep = read_walk(folder / "walk.txt", SWEEP_COLUMNS, walk)
    if sweep["step"][0] != walk.marks["start"][0] or sweep["step"][-1] != walk.last:
        raise ModelError(f"{folder}: the sweep does not cover the walk")

    def part(name):
        return stretch(sweep, walk.marks[name])

    def point(name):
        return {key: float(values[0]) for key, values in part(name).items()}

    codes = {code: point(f"code{code}") for code in WALK_CODES}
    at = codes[FIT_CODE]
    w0 = 2 * math.pi * F0
    pin = at["i(vsib)"]
    p = {"rin": at["v(ibias)"] / pin}

    # DAC
    iba = at["i(vsiba)"]
    ibb = at["i(vsibb)"]
    for side, column in (("a", "i(vsiba)"), ("b", "i(vsibb)")):
        p.update(dac_weights(side, {code: values[column] / values["i(vsib)"] for code, values in codes.items()}))

    # FCS-A
    def drive_a(s):
        return s["v(xdut.xcore.w)"] - s["v(vo2)"]

    def drive_b(s):
        return s["v(vo1)"] - s["v(vcmq)"]

    a = part("a")
    fa = fit_tanh(drive_a(a), a["i(vsvo1)"], ut)
    p["offa"] = fa["x0"]
    fio1 = fit_tanh(a["v(vcmq)"] - a["v(vo2)"], a["i(vio1)"], ut)
    p["kio1"] = -fio1["i"] / fa["i"]
    p["offio1"] = fio1["x0"]
    slope_vo2 = np.polyfit(a["v(vo2)"] - a["v(vcmq)"], a["i(vsvo2)"], 1)[0]
    p["g2"] = max(-slope_vo2, 1e-12)
    ends = []
    for code in (0, 63):
        end = part(f"a{code}")
        ends.append((float(np.median(end["i(vsiba)"])), fit_tanh(drive_a(end), end["i(vsvo1)"], ut)))
    p.update(bias_law("a", [(iba, fa)] + ends, iba))

    # FCS-B AND FCS-C
    b = part("b")
    fb = fit_tanh(drive_b(b), b["i(vsvo2)"], ut)
    p["offb"] = fb["x0"]
    ends = []
    for code in (0, 63):
        end = part(f"b{code}")
        ends.append((float(np.median(end["i(vsibb)"])), fit_tanh(drive_b(end), end["i(vsvo2)"], ut)))
    p.update(bias_law("b", [(ibb, fb)] + ends, ibb))
    fio2 = fit_tanh(drive_b(b), b["i(vio2)"], ut)
    p["kio2"] = -fio2["i"] / fb["i"]
    ibw = fb["i"] * np.tanh((drive_b(b) - fb["x0"]) / (2 * fb["n"] * ut))
    # w swings too little for a fit to tell FCS-C's tail from its slope factor, so the tail
    # is taken as the device ratio and the slope factor from the fitted slope.
    fits = []
    for pair in (b, part("c")):
        ibw = fb["i"] * np.tanh((drive_b(pair) - fb["x0"]) / (2 * fb["n"] * ut))
        fc = fit_tanh(pair["v(xdut.xcore.w)"] - pair["v(vcmq)"], ibw, ut, span=0.06)
        ibc = float(np.median(pair["i(vsibc)"]))
        tail = FCS_C_TAIL * ibc
        fits.append((ibc, {"i": tail, "n": fc["n"] * tail / fc["i"]}))
        if pair is b:
            p["offc"] = fc["x0"]
    p.update(bias_law("c", fits, fits[1][0]))
    p["kbw"] = 1.0

    # R1, with every other DC load on vo1
    r = part("r1")
    slope = np.polyfit(r["v(vo1)"] - r["v(xdut.xcore.vcm)"], r["i(vsvo1)"], 1)[0]
    p["r1"] = -1.0 / slope
    p["vcmq0"] = at["v(vcmq)"]
    p["vcmoff"] = at["v(xdut.xcore.vcm)"] - at["v(vcmq)"]

    # CAPACITANCES AND PHASE ERROR
    y21 = complex(scalars["y21_re"], scalars["y21_im"])
    y22 = (complex(scalars["i22_re"], scalars["i22_im"]) - y21) / 1j
    p["c1"] = -scalars["y11_im"] / w0
    p["c2"] = -y22.imag / w0
    lag = -math.atan2(y21.imag, y21.real)
    if y21.real < 0:
        lag = -math.atan2(-y21.imag, -y21.real)
    p["taux"] = math.tan(lag) / w0

    # PREAMPLIFIER
    pre = part("pre")
    fp = fit_tanh(drive_b(pre), pre["v(xdut.xloop.o)"], ut)
    p["gpre"] = scalars["pre_gain"]
    p["npre"] = fp["n"]
    p["opre"] = point("fit")["v(xdut.xloop.o)"]

    # FOLLOWERS
    for k, name in ((1, "h1"), (2, "h2")):
        f = part(name)
        ff = fit_follower(f[f"v({name})"], f[f"i(vf{name})"], ut)
        gate = float(np.median(f["v(xdut.xloop.o)" if k == 1 else "v(xdut.xloop.om)"]))
        p[f"vgs{k}"] = gate - ff["h_at_sink"]
        if k == 1:
            p["isf"] = ff["sink"]
            p["nf"] = ff["n"]
    gate = part("gate")
    p["ng"] = gate_slope(gate["v(xdut.xloop.o)"], gate["v(h1)"], gate["i(vfh1)"], p["isf"], p["nf"], ut)

    # OTA BALANCE
    o = part("ota")
    tap = o["v(xdut.xloop.rhi)"] - o["v(xdut.xloop.rlo)"]
    # The tap difference is a share of aref less a PTAT part, read at aref's two levels.
    raised = part("h2")
    tap_at = at["v(xdut.xloop.rhi)"] - at["v(xdut.xloop.rlo)"]
    tap_raised = float(np.median(raised["v(xdut.xloop.rhi)"] - raised["v(xdut.xloop.rlo)"]))
    aref_raised = float(np.median(raised["v(aref)"]))
    if abs(aref_raised - at["v(aref)"]) < 0.1:
        raise ModelError(f"aref did not move between the tap readings ({at['v(aref)']:.3g} and {aref_raised:.3g} V)")
    p["ktap"] = (tap_raised - tap_at) / (aref_raised - at["v(aref)"])
    p["vtap"] = p["ktap"] * at["v(aref)"] - tap_at
    p["voff"] = crossing(o["v(h1)"] - o["v(h2)"] - tap, o["i(vfint)"] - np.median(o["i(vfint)"][[0, -1]]))

    # IBC WINDOW, per unit of IBA IBB
    window = part("ibc")
    fw = fit_window(window["v(int)"], window["i(vsibc)"])
    p["iab0"] = iba * ibb
    p["ibcfl"] = fw["floor"]
    p["ibcst"] = fw["span"]
    p["vmid"] = fw["centre"]
    p["vw"] = fw["width"]

    # START SEQUENCE
    try:
        p.update(release(load_wrdata(folder / "release.txt", RELEASE_COLUMNS), vdd))
    except MeasurementError as error:
        raise ModelError(str(error)) from None
    # The start run releases at code 0, and the delay is an IBA copy's I t / C
    p["trel"] *= codes[0]["i(vsiba)"] / iba

    # SUPPLY
    p["idd0"] = -at["i(vdd)"] - iba - ibb - at["i(vsibc)"] - pin

    p.update(DESIGN)
    return p


# MODEL RUNS

def model_card(name, params):
    fields = " ".join(f"{key}={value:.8g}" for key, value in sorted(params.items()))
    return f".model {name} cirquad {fields}"


def model_deck(bench_text, params):
    """An oscillator bench with the model in place of the macro."""
    dut = "XDUT vdd 0 en ibias aref t0 t1 t2 t3 t4 t5 vo1 vo2 io1 io2 cirquad"
    if bench_text.count(dut) != 1:
        raise ModelError("bench text has no single macro instance")
    text = bench_text.replace(dut, "NDUT vdd 0 en ibias aref t0 t1 t2 t3 t4 t5 vo1 vo2 io1 io2 cirquad_model\n"
                              + model_card("cirquad_model", params))
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} not found, run make model")
    text = text.replace(".control\n", f".control\npre_osdi {OSDI}\n", 1)
    return text


def write_card(path, params):
    Path(path).write_text("".join(f"{key} = {value:.8g}\n" for key, value in sorted(params.items())))
