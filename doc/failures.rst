Design failures
===============

Each entry is a failure met while building the macro, with its cause and the
fix. Runs are schematic runs of the osc bench or of a block bench unless
stated. The entries of the first cut come first.

Detector read too little
------------------------
With 10 nA sinks and 2 pF hold capacitors the followers had a pole near
25 kHz and tracked vo1 instead of holding its log-mean-exp. The reading at
45 mV was 5 mV, so the loop settled near 48 mV and kept creeping.

Fix: 5 nA sinks and 3 pF hold capacitors (pole near 8 kHz). The reading at
30 mV is now 4.2 mV at tt and the taps are set from the ``detector`` bench.

Oscillation killed at enable
----------------------------
The mean filter on vo1 lags the resonator's DC step at enable, so h1 - h2 was
hundreds of mV for tens of microseconds. The integrator drove IBC far past
the oscillation condition, the oscillation died, and the small error at zero
amplitude (the tap difference, 5 mV) took over 1 ms to bring it back.

Fix so far: a shorter mean filter (2 pF), a clamp on h1 referred to a third
follower, a 10 pF integrator, a lower floor, and the FCS fixes below. The
oscillator now starts at every corner, but at ss_cold the integrator still
reaches its limit after the kick and t90 is 1.58 ms (listed in pending). The
clamp cannot be tight, because it fights a follower whose current is also
exponential in h1, so the positive error still saturates the input pairs.

OTA reference inputs swapped
----------------------------
When the OTA was moved into its own cell, its reference ports were connected
in the wrong order. The loop then had positive feedback and int ran to the
rail within 4 ms.

Fix: port order in amp_loop. Any change to the pi_ota ports must be checked
with the ``detector`` and osc benches.

Start level wrong at ff
-----------------------
The start level is a diode-connected replica of the IBC control device. With
L = 1 um the control device saw 1.2 V of Vds against the replica's 0.35 V, and
DIBL gave 225 nA of control current with en low instead of about 10 nA, so
the oscillator started on the damped side at 70 C.

Fix: replica and control device at L = 16 um, floor reduced from 100 nA to
25 nA.

FCS-C diode device in triode at ff_hot
--------------------------------------
A 64 um wide FCS-C pair needs Vgs near zero at ff_hot, so its
diode-connected half (Vds = Vgs) left saturation. The other half took the
tail current and its mirror pushed 0.5 uA into w (``fcs`` bench, ic at zero
input), which pinned the resonator.

Fix: an 8/4 um pair, so the diode device keeps Vds near 3 UT at ff_hot. An
8/8 um pair also worked at ff_hot but needed more IBC at ss_cold than the
control device could give, so the amplitude loop sat at its limit there.

The FCS-A and FCS-B pairs had the same trouble: their input and the output z
both sit at vcmq, so the output device's Vds equals the pair's Vgs, near
20 mV at ff_hot with 16/4 um devices. At 4/8 um the Vgs is above 0.1 V at
ff_hot, THD at ff_hot fell from 5.0 % to 0.9 %, and Iu was raised by 22 % for
the lower gm/I.

Weak-inversion DIBL in the mirrors
----------------------------------
The lv NMOS carries about 25 % more current at 1.0 V of Vds than at 0.3 V
even at L = 8 um (ff, 70 C); the PMOS changes by about 1 %. The NMOS copies
in FCS-B and the vcm follower see different Vds from their diodes, which
gives FCS-A and FCS-B offsets of tens of nA and 10 mV on vcm at ff_hot.

A first fix with every mirror at L = 12 um moved vcmq (the bias ratio of a
mixed-length mirror changed) and lowered the frequency to 35 kHz, so it was
reverted. The vcm follower's PMOS sources at L = 12 um bring vcm - vcmq to
10.0 mV at ff_hot.

Larger detector and OTA devices
-------------------------------
Doubling the areas of the followers, sinks, DDA pairs and mirror for
matching slowed the detector and the first stage, and the tt run at 70 C no
longer restarted after the enable kick. The change was reverted; the
amplitude spread with mismatch stays open.

t90 with no upward crossing
---------------------------
The enable step kicks the resonator above 90 % of its final amplitude at tt,
and the envelope decays onto the final value without crossing 90 % upward.
The measurement raised an error. The definition now takes the time of the
first whole cycle when the envelope is above 90 % from there on.

Attempts on the rows still open
-------------------------------

Each attempt was a schematic run of the osc bench at the named corner.

- amplitude, attempt 1: followers, sinks, DDA pairs and the DDA mirror at
  two to sixteen times their area. The spread at tt stayed at sigma 4.2 mV and
  the mean fell to 21 mV, and the tt run at 70 C no longer restarted after the
  enable kick. Reverted.
- amplitude, attempt 2: the DDA mirror alone at 8/32 um (256 um2). Same
  spread (14.4 to 25.5 mV at tt), same loss of restart at 70 C. Reverted. A
  tt sample at 14 mV showed the loop balancing with the reading at -0.6 mV
  against 5.1 mV of taps, so the offset sits in the OTA input stage rather
  than in the followers, and a 5 mV reading leaves no room for it.
- startup, attempt 1: a 6.8 pF integrator (zero near 1.9 kHz). t90 at
  ss_cold fell to 1.42 ms, but at ss_cold, 0 C and 1.32 V the envelope still
  rippled 200 % at 2 ms and one tt sample overshot 26 % after the aref step.
  Reverted.
- drift: with ideal bias currents and a fixed IBC the core moves 0.7 % from
  1.08 to 1.32 V at ss_cold and 0 C, and the DAC with the bench's bias source
  moves 2.8 % (2.5 % of it from the 100 Mohm shunt). The +6.95 % point
  (ss_cold, 0 C, 1.32 V) has only 3.1 mV of amplitude at 2 to 3 ms: the loop
  has not recovered from the enable kick, so the FCS pairs run uncompressed.
  The drift miss is the start-up fault, not a supply sensitivity.

vo2 lagged vo1 by 91.5 degrees
------------------------------
The first cut measured 91.1 degrees in the osc bench at every corner. A
small-signal bench of the core (an AC current into vo1, the core biased at
213 nA, 213 nA, 500 nA and 100 nA, 0.5 pF loads) gave 91.49 degrees at tt,
91.66 at ss 0 C 1.08 V and 91.23 at ff 70 C 1.32 V, and split it in two:

- FCS-B's output current lagged vz by 2.92 degrees at 50 kHz. db1 carries
  four 4/4 um PMOS gates (MB3, MX1, MW1, MI1), and the vcmq half passes two
  mirrors, so the mirror poles sit near 1.5 MHz.
- The x node's own conductance (84 nS, about 12 Mohm) led by 1.44 degrees.

Fix: the PMOS devices of FCS-B (MB3, MB4, MB5, MX1, MW1, MI1) at 4/2 um,
which keeps 8 um2 of gate for matching. The bench then gave 90.44, 90.63
and 90.16 degrees. We also tried 2/2 um (90.23, 90.42, 89.94; 4 um2 of
gate) and 2/2 um with the NMOS halves at 1/2 um (89.76, 90.01, 89.40); the
NMOS halves were left at L = 4 um because of their DIBL. The current
quadrature moved from 89.52 to 89.54 degrees at tt.

vcm buffer with 18 degrees of phase margin
------------------------------------------
The ``vcm`` bench now breaks the buffer's loop at the gate of its PMOS shunt
and combines a voltage and a current injection there. With the first cut's
97 fF (8 x 8 um) compensation the margin was 18 degrees at tt: the crossover
(2.6 MHz) sat on the second pole at vcm, where the shunt's drain, the wire
and R1's own capacitance load a node held only by the follower's gm. The
step settling that the first cut printed (1.6 % after 5 us) did not show
it.

A larger capacitor alone trades margin for impedance at 50 kHz:

.. list-table::
   :header-rows: 1

   * - compensation
     - pm_deg tt / ss_cold / ff_hot
     - z50k_kohm at tt
   * - 12 x 12 um
     - 33.3 / 27.6 / 41.1
     - 7.0
   * - 18 x 18 um
     - 50.8 / 45.4 / 57.1
     - 12.9
   * - 20 x 20 um
     - 55.2 / 50.2 / 60.9
     - 15.4

Fix: 16 x 16 um (0.39 pF) in series with a 200 kohm rhigh, which puts a
zero near 2 MHz: 70.6, 64.1 and 69.3 degrees and 10.7 kohm at 50 kHz
(schematic). The extracted core gives 71.8, 66.4 and 70.8 degrees.

Drawn core: wiring on the FCS mirror gates
------------------------------------------
The first drawing took every net between device rows to a Metal4 bus at the
right edge. DRC and LVS were clean, but the extracted core's phase was
92.08, 92.34 and 91.72 degrees, 1.7 degrees above the schematic, because
internal nets carried 100 to 130 fF each (129 fF on db1, which moves the
mirror pole from about 8 to 2.6 MHz).

Fix, in three steps (``signoff run signoff/core.toml``, extracted):

- internal nets on local Metal4 trunks, the edge bus for ports only: 90.71,
  90.92 and 90.40 degrees, 27 fF on db1. One DRC error (M3.d, minimum area)
  on tracks with a single stub was fixed by a minimum track length;
- the dummy MIM ring, balanced rows and the tails under the pairs: 90.79,
  91.01 and 90.48 degrees;
- quiet tracks (supplies, bias, en) interleaved between signal tracks, which
  cut the vo1 to vo2 coupling from 85 to 14 fF: 90.43, 90.60 and 90.16
  degrees.

A finger width off the 10 nm grid was found by a trial build with changed
device sizes, and fixed in the script.

Wide-metal spacing script against the kit's deck
------------------------------------------------
The first version of ``layout/rules.py`` checked each metal layer against its
own wide part, as the kit's deck does. With the shielding that this implies,
the gap between two wide lines 0.21 um apart is never seen: it measured 0
where 1 was expected. The kit's ``run_drc.py --table=metal1`` misses the same
pair (listed in signoff/pending as a find in the kit). The script now takes
every space of the layer below the limit and keeps those that face a wide
part.

The first tests also let four planted slips through (a square metric, no
wide-edge filter, no merge of markers, shapes read from the top cell only).
Four tests were added: a narrow pair beside a distant wide line, diagonal
corners, a stepped edge, and a tie in a placed subcell.

Simulator stall at the release
------------------------------
About one oscillator run in fifty stopped with "timestep too small, trouble
with node en" at the moment the release's Schmitt inverter regenerated (tt,
0 C, 1.32 V failed in the sign-off run at 85.6 us). With ``set ngdebug`` the
log shows the solution turning NaN at that step; en is only the first node
that the convergence test reads, and every shorter step then starts from the
NaN iterate. The failing run passes with almost any change (the en source's
resistance, one rhigh replaced by an ideal resistor, gmin, reltol), so single
runs cannot judge a fix. A copy of the failing deck was run 96 to 192 times
with the enable edge moved in 7 ns steps (0 to 1.3 us), 120 us each:

.. list-table::
   :header-rows: 1

   * - variant
     - stalled runs
   * - as designed (1 pF on the Schmitt output hs)
     - 3 of 144
   * - the 1 Mohm rhigh before the Schmitt input replaced by a short
     - 2 of 96
   * - 5 pF on hs (ideal capacitor)
     - 0 of 96
   * - the bench's largest step 0.2 us instead of 0.5 us
     - 0 of 96
   * - 5 pF of NMOS gate on hs (20 x 20 um)
     - 0 of 192

Fix: the 20 x 20 um NMOS gate on hs. On a bench of the release alone (tt,
0 C, 1.32 V) hs now falls from 1.2 to 0.12 V in 3.6 us instead of 1.0 us, and
hold crosses half the supply 80.4 us after en instead of 78.9 us. The osc
bench's largest step is left at 0.5 us.

Corrective trim step too short at ss
------------------------------------
With the loop of this issue, the trim at ss (27 C, 1.2 V) measured 42.36 kHz
at code 32, predicted code 49 and measured 47.80 kHz there: the frequency
rises by 320 Hz a code where the proportional prediction assumes 441 Hz,
because the FCS pairs leave weak inversion at ss. The slope step wanted 7
codes but was limited to 4, so the trim ended on code 53 at 49.13 kHz, under
the 49.25 kHz limit (osc bench at ss_cold on the extracted core).

Fix: the corrective step may move up to 8 codes (cirquad/trim.py, with a test
built from these two measurements). The ss_cold trim now ends on code 56 at
50.04 kHz (``signoff sim signoff/cirquad.toml osc --corner ss_cold``,
extracted core).

Amplitude loop, second design
-----------------------------
The first cut's loop failed three rows (amplitude with mismatch, drift and
start-up at ss_cold; see the first entries). Its reading at 30 mV was only 4
to 6 mV, so about 2.5 mV of detector and OTA offset at one sigma moved the
amplitude by a third, and the enable kick wound the integrator to its limit.
The loop was rebuilt as the revised plan describes:

- a preamplifier before the followers, its gain a ratio of rhigh resistors
  (a tail of 8 nUT ln 8 / RB from a self-biased reference with a start-up
  trickle, rhigh loads);
- the second follower on the preamplifier's own low-passed output, so the
  preamplifier's offset is common to both hold nodes;
- IBC counted in units of a damping replica (a quarter of IBA through a
  quarter of R1, read by an FCS-B copy), a floor of 8 units and 16 more
  steered by int, so the integrator only trims around the replica;
- a start sequence: a 16.8 Mohm rhigh and 5 pF MIM delay into a Schmitt
  inverter hold int at a start level, tie the hold nodes, short the taps and
  close the OTA around int for about 80 us after en rises.

Choices made on the way, each noted beside its devices in the cells:

- current fractions are stacks of the reference device (replica, start level,
  OTA hold replica), because in this kit the weak-inversion current does not
  scale as 1/L;
- the OTA's NMOS mirror and its second stage are degenerated by 0.1 V, which
  keeps the mirror saturated at ff_hot and cuts its share of the offset;
- during the hold the OTA's tails are cut and its Miller node b is held by a
  replica of the second stage, so that neither capacitor winds up (the
  design review's SR4);
- the release's Schmitt inverter stalled the simulator at its edge (see
  'Simulator stall at the release').

At ff_hot the amplitude sits near the top of its window (29.7 to 37.2 mV over
five samples against 37.5 mV), because the detector's reading at 30 mV is
about 13 % lower there than at tt; this is met but has little margin.

IBC moves by a third just after the release
-------------------------------------------
The design review's SR4 asks that int move IBC by less than 2 % in the first
20 us after the release. The ``clamp`` bench reads IBC on an ammeter in its own
copy of the top level and finds 32 % (tt), 38 % (ss_cold) and 61 % (ff_hot)
(``signoff run``, extracted core). At tt the release itself moves IBC by
-3 % and then +2 %; the large move follows some microseconds later. During
the hold the resonator grows open loop to about 100 mV peak, the followers
read that at once after the release, and the OTA's full tail current through
the 30 Mohm proportional resistor moves int by about 0.45 V. It is loop
action on a real error, not windup of the hold, and start-up, restart and the
two recovery rows are met at every corner.

An estimate: into CI (10 pF) alone the OTA's 17 nA would still move
int by 34 mV in 20 us (at tt IBC fell 238 nA for 0.45 V of int, so about
18 nA, 2.6 % of IBC, on a linear reading). So 2 % needs the
proportional step gone (the envelope loop's zero moves from 0.5 kHz toward
16 kHz for RZ near 1 Mohm) and a slower integrator, which lengthens the
recovery from the limits.

Attempts, each a ``clamp`` bench run at tt on a copy of the cells with CP
(across RZ, 0.5 pF, 18 x 18 um) enlarged, which slows the proportional step
(RZ CP from 15 us upward):

.. list-table::
   :header-rows: 1

   * - CP
     - ibc_move_20us_pct
     - recover_up_ms
     - recover_down_ms
   * - 0.5 pF (18 x 18 um, as designed)
     - 32.2
     - 0.61
     - 0.46
   * - 2 pF (36 x 36 um)
     - 5.86
     - 0.70
     - 0.45
   * - 2.9 pF (44 x 44 um)
     - 5.84
     - 0.75
     - 0.41
   * - 4 pF (52 x 52 um)
     - 6.45
     - 0.66
     - 0.35

The move levels off near 6 %, the integrator's own share, so CP alone cannot
reach 2 %. None was adopted: each moves the proportional path's pole from
11 kHz to 1.3 to 2.7 kHz, which would need the loop rerun at every corner
and sample, for a figure that stays out of reach. Listed in signoff/pending
with the best figure, 5.84 %.

Model read the amplitude too high
---------------------------------
The first model wrote each detector follower as Is exp((vg - vh - Vgs)/(n UT))
with the one slope factor that a sweep of the hold node gives (1.14 at tt).
The gate of a weak-inversion follower acts through 1/n of that slope, so the
model read 51.7 mV at 30 mV against the transistors' 38.2, and its loop settled
at 25.2 mV against 29.7 mV, which left 1.3 % of frequency error at code 32
(tt, through the tanh compression).

Fix: the block runs sweep the follower's gate as well (h1 held, vo1 swept
through the preamplifier) and the model takes the two slope factors apart
(1.35 at the gate, 1.19 at the source, fitted over half to ten times the sink
current). The model then settled at 29.4 mV and its error at code 32 fell to
0.45 % at tt (``signoff sim signoff/cirquad.toml model``, 2026-12-25).

Model block runs stalled on operating points
--------------------------------------------
Each operating point of the enabled macro fails plain Newton and gmin
stepping and is found by source stepping, about 5 s each, so the first block
runs took 110 s. With gmin stepping skipped they took 37 s. Two things then
went wrong:

- A sweep of the trim code through behavioural bit sources, meant to take
  each code from its neighbour, started source stepping at every code and ran
  for 8 minutes. The codes are now seven separate operating points.
- At ss with seed 2 (27 C, 1.2 V) every operating point failed, with NaN on
  every node, also with gmin stepping, 40 source steps, nodesets from a settled
  transient, and for the plain macro with no probes. A short transient
  (``tran 1n 2n``) ahead of the first operating point makes every later one
  converge, so the block runs now start with it.
- With the DAC fault planted (ss, seed 4) the first point of a sweep 150 mV
  off vcmq failed source stepping, and so did the first points of the OTA and
  IBC sweeps. The vo1 and vo2 sweeps now run out from 0 in both directions,
  and every node has 1e12 ohm to ground, after which every block run of that
  sample and of ss seed 2 converged. The fitted parameters at tt moved by
  under 0.2 %.

Figures of the block runs split by notes
----------------------------------------
The block runs echo their figures on stdout while ngspice prints its notes on
stderr. Written to one file, a note landed inside an echoed line at ff_hot
(``code32_7 = Note: ...``), and the figure went missing. The block runs now
keep stdout and stderr in two files.

Model too steep against the code
--------------------------------
The first model took the tail ratio and n of FCS-A and FCS-B from one tanh fit
at code 32 and scaled the tail with IBA. It met model_agreement at code 32, but
the first frequency-against-code record (``make records-codes``) put it 7.9 %
low at code 0 and 7.5 % high at code 63 against the transistors at ss_cold,
and 7.2 % low to 8.1 % high at ff_hot. The pairs leave weak inversion as the
code rises (n goes from about 1.52 to 1.76 at tt over the code range), so gm
grows more slowly than the bias, which the trim's corrective step already
allows for on transistors.

Fix: the block runs fit both pairs at codes 0, 63 and 32, and the model takes
the tail ratio and n as straight lines in ln(IBA / IBA at code 32). The same
record then gave -0.10 to +1.27 % (tt), -0.42 to +1.40 % (ss_cold) and +0.31
to +1.41 % (ff_hot) at codes 0, 21, 42 and 63 (``signoff sim
signoff/cirquad.toml codes``, 2026-12-25).

Planted DAC fault gave no value
-------------------------------
The first planted fault crossed the gates of the t0 and t5 switches of DAC A.
At code 32 IBA then carried 65 units instead of 96, so at ss the trim's
prediction left 0..63 and the procedure stopped with an error in 4 of the 15
samples. signoff counts a run that gives no value as an error, not as a miss,
so the faults check did not see model_trim go from pass to fail. The patch now
crosses t0 and t4, which leaves code 32 alone: every trim ends on a code, and
the final code is 15 units off wherever t0 and t4 differ.

Frequency followed the supply at 18 %/V
---------------------------------------
The landed design moved the frequency by 15.5 to 20.3 %/V over the corners and
temperatures, which took the drift to -5.5 % at ff, 70 C, 1.08 V. The supply
bench (``benches/supply_sweep.py``, code 32, vdd at 1.08, 1.2 and 1.32 V,
extracted core with the other blocks as schematics) named four causes at tt,
27 C, before anything was resized:

- the bench's PTAT source has its 100 Mohm to vdd, and the ibias pin sat at a
  fixed 0.42 V, so the pin current rose 9.2 %/V and every bias line with it;
- vcmq rose 45 mV/V, because the stack's current came through MV2, an
  L = 4 um NMOS whose drain followed vdd (the lv NMOS carries 3 % more current
  for 50 mV more Vds there); the FCS tails, whose Vds follows vcmq, then rose
  8 %/V (FCS-A) and 4 %/V (FCS-B) faster than IBA;
- the amplitude fell 30 %/V, because the preamplifier's reference current rose
  16 %/V through MB's DIBL, and a smaller amplitude compresses the pairs less;
- the DAC's PMOS weights added 1.1 %/V.

Fixes: the pin is now the source of a common-gate PMOS whose gate sits 0.22 V
below a matched diode, so it stays about 0.25 V below vdd; MV2 and MB got
cascodes; IBA and IBB leave the DAC through cascodes two diodes below vdd.
Three steps were measured at tt, 27 C (``make supply-sweep`` and single runs of the
same bench):

.. list-table::
   :header-rows: 1

   * - step
     - frequency
     - IBA
     - amplitude
   * - landed design
     - 17.8 %/V
     - 10.3 %/V
     - -30.7 %/V
   * - pin held below vdd, MV2 cascoded
     - 9.0
     - 1.7
     - -29.6
   * - MB cascoded
     - 8.5
     - 1.7
     - -18.6
   * - DAC outputs cascoded (final, with the later loop changes)
     - 7.7
     - 0.8
     - -22.3

The design target of 5 %/V is not met: the final design gives 6.0 to 9.6 %/V
over the nine corner and temperature points (``make supply-sweep``, 2026-12-25). The
rest is in the core itself. A run with fcs_bc on its own fixed 1.2 V supply
(schematic core, tt) cut the frequency's move from 2.14 % to 1.09 % over
1.08 to 1.32 V, and one with fcs_a on it to 1.69 %. The PMOS copies of FCS-B
(L = 2 um, kept short for the mirror poles) and FCS-A's output mirror carry
2 to 3 %/V more current through DIBL, and the DC level of w and vo2 rises 27
and 50 mV/V, which raises FCS-A's tail Vds. The amplitude's remaining -22 %/V
adds about 2.5 %/V. The drift target is met all the same (worst -2.74 % at ff,
70 C, 1.08 V).

Frequency fell 2 % at 70 C with a flat amplitude
------------------------------------------------
With the amplitude held flat, the supply sweep at code 32 still gave 48.04,
47.66 and 46.67 kHz at 0, 27 and 70 C (tt, 1.2 V), although IBA followed the
PTAT reference to 0.2 %. gm/I of the weak-inversion pairs falls with
temperature faster than 1/T. The DAC line's NMOS now has 150 kohm of rhigh in
its source, about 0.2 nUT at its current; the mirror ratio is e^-0.2 of its
width ratio and rises 0.045 %/K as rhigh falls. XPDAC went from 17 to 13
fingers for the lost 18 % and to centre the codes (30, 46 and 15 at tt,
ss_cold and ff_hot). The drift over the four points of each corner then went
from -3.6..+1.9 % (ff) to -2.7..+1.2 % (``signoff sim`` of the osc bench at
every point, extracted core).

vcmq stack started on leakage
-----------------------------
The first cascode on MV2 had its gate on vcmq. With vcmq at 0 the cascode is
off, so no current reaches the stack and vcmq stays at 0: a second operating
point. At ss, 0 C, 1.08 V vcmq left it only on leakage, 0.3 ms after the
enable edge, and vo1 sat at 0.09 V meanwhile. Fix: a cascode diode on the ibv
input (MV1C) gives the gate, as the DAC's own input does; vcmq is up 40 us
after the edge.

Preamplifier cascode on the mean input
--------------------------------------
MB's cascode first took its gate from the preamplifier's mean input vm, a
quiet node near vcmq. vm follows vo1, which is parked at vss with en low, so
the reference stayed off until vm passed about 0.3 V, and at ss_cold the
detector bench, whose own vo1 level sat at 0.39 V, read from a starved
reference. Fix: the gate comes from a stack of two NMOS diodes fed from the
bias line pl (XPNC, XNC1, XNC2), which is up as soon as the bias is.

Common drop against the pair's headroom
---------------------------------------
The cascode on MB took out MB's DIBL and with it 10 % of the preamplifier's
tail, which raised the output level by about 30 mV and starved the OTA's
first input pair at ss, 0 C, 1.08 V. A larger common resistor RC (0.8 Mohm)
fixed that but left the preamplifier's pair 0.18 V of Vds at ss, 70 C, 1.08 V,
where the negative swings left saturation, the gain collapsed and the
amplitude went to 41.8 mV. RC went back to 0.5 Mohm and RB from 2.06 to
1.79 Mohm, which restores the old tail.

Slow return after the release at ss_cold
----------------------------------------
With the PTAT part in the tap difference the taps are 40 mV at ss, 0 C, where
the OTA's reference pair sits at tanh 0.58. After the release int started
0.5 V below its final level, and the OTA's 17 nA tails moved it at 0.2 to
0.4 V/ms into CI, so the amplitude came down from 44 mV at 1 ms to 33 mV at
2 ms. Ripple rose to 3.4 %, and the ``clamp`` bench gave no value at ss_cold,
because its reference window (1.0 to 1.2 ms) fell inside the settling
(38.2 mV against 34.1 mV later). Attempts, each an osc and clamp run at
ss_cold, 0 C, 1.08 V and at tt and ff_hot, 27 C, 1.2 V:

.. list-table::
   :header-rows: 1

   * - change to pi_ota
     - ss_cold ripple
     - clamp at ss_cold
     - overshoot at ff_hot, 27 C
   * - none
     - 3.35 %
     - no value
     - 0.01 %
   * - tails and M7 doubled
     - 0.37 %
     - met
     - 29.8 %
   * - as above, RZ halved, CI 20 pF
     - 3.74 %
     - no value
     - 0.01 %
   * - as above, RZ halved, CI 10 pF
     - 0.10 %
     - met
     - 26.1 %
   * - as above, RZ halved, CI 15 pF
     - 0.34 %
     - met
     - 7.9 %

Doubling CI with the current keeps the slew, so only a smaller CI helps, and
CI at 15 pF raises the integral gain by a third. The mirror and second-stage
degeneration resistors were halved with the current, so each still drops
0.1 V, and the hold replica passes a fifth of M7's new 100 nA.

The aref step of the osc bench then had to change as well (see 'aref step
of the stability row'). With a step that moves the amplitude by a quarter,
as the loop_overshoot row asks, overshoot with RZ at 15 Mohm was 10.8 % (tt),
0.4 % (ss_cold) and 22.1 % (ff_hot) at the corners' nominal points. RZ at
20 Mohm, with CP at 0.72 pF for the same 11 kHz pole, puts the PI zero back at
0.54 kHz and gives 4.4, 0.7 and 18.4 % (adopted; ss_cold ripple 0.31 %, every
clamp row met; osc and clamp benches, extracted core).

Runs that read a cell edited during the run
-------------------------------------------
The benches include the upper levels (core, amp_loop, cirquad) from cells/ at
the moment each deck is written, while signoff copies the leaf cells when the
run starts. Six osc runs at tt failed with 'ngspice failed' after the
preamplifier's ports were changed while they ran. Experiments now run from a
copy of the tree.

Detector bench with two operating points at ss_cold
---------------------------------------------------
At ss, 0 C, 1.08 V the detector bench's vo1 level, a replica of vcmq from two
diodes and a 10 nF capacitor, starts each transient at 0.39 V, although an
``op`` of the same deck gives 0.57 V. Its reading at zero amplitude is then
-0.8 to -1.3 mV and its lock amplitude 35 to 37 mV, against 31 to 33 mV in the
osc bench at the same point. An ``op`` before each transient did not change
it. The bench's figures at ss_cold are not used for design; the osc bench
gives the amplitude there.

OTA's hold never reached its start state
----------------------------------------
Found while looking for the start-up dip of the design review's T6. With en
low the start level vst has no current and floats near vdd. When en rises it
falls to about 0.53 V within the hold and, through CI, drags the OTA's Miller
node b to -0.23 V (tt). b's hold replica sources only 10 nA and brings it back
at about 1 mV/us, so M6 stays off for the whole hold and int sits at vdd: IBC
is at its upper limit (783 nA at tt) and the resonator is damped. The 100 mV
seen during the hold is the enable kick decaying, not growth. At the release b
snaps to about 0.35 V and pushes rz up 0.42 V through CI, int restarts at
0.85 V with IBC still above the oscillation condition, and the envelope falls
to 11.6 mV at 0.37 ms before the integrator walks IBC down. At ss_cold the
settled IBC is near the upper limit, so there is no dip. Three attempts (osc,
restart and clamp benches at each corner's nominal point, extracted core):

- vst and b parked at vss with en low: no dip at any corner, but an off
  switch on b leaks at ff_hot and moved the amplitude from 33.6 to 28.5 mV
  (27.6 and 32.0 mV with other switch sizes), and the clamp bench gave no
  value at ss_cold;
- vst alone parked at vss: dip_ratio 0.996, 0.996 and 1.000, every other
  figure equal or better, but the clamp bench again gave no value at ss_cold,
  because the envelope was still coming down from about 80 mV at the release;
- as the second, with the start level 0.8 instead of 1.6 Mohm below pvh: the
  clamp bench is met, but the envelope undershoots to 0.79 (tt) and 0.68
  (ff_hot) of its final value after the restart kick, and restart takes
  0.485 ms at tt instead of 0.050 ms.

None was adopted. vst is now parked at vdd with en low, which makes the state
that leakage left at tt deterministic; the dip stays (dip_ratio 0.35, 1.00
and 0.15 at tt, ss_cold and ff_hot in the final sign-off run). The loop is rebuilt
with time constants that follow f0 in the next part of the plan.

Operating point of the enabled macro at ss_cold
-----------------------------------------------
The osc run from the enable edge at ss_cold fails its DC operating point
(gmin and source stepping both fail) and ngspice falls back to a transient
operating point, so the loop nodes that float with en low start from values
that move with any netlist edit (b at 0.32, 0.56 and 0.004 V in three
versions). That explains why the ss_cold start-up moved between versions for
reasons unrelated to a change. Parking vst removes one such node; b and int
still float with en low.

Off switch on the OTA's Miller node
-----------------------------------
Any off device on b moves the settled amplitude at ff_hot through its
leakage (33.6 mV with none, 32.0 mV with a 0.5/8 um NMOS, 27.6 mV with
1/0.5 um). No device may sit on b.

Stall count missed stalls
-------------------------
The first version of ``benches/release_stall.py`` matched "timestep too
small" with its case, but ngspice writes "Timestep", so the 7 stalls of a
check run with the old 1 pF load on hs were counted as failed runs. The
match is now case-insensitive; the check gives 7 of 144.

Amplitude spread at ff_hot from the hold sinks' switches
--------------------------------------------------------
The first mismatch record (``make records-mismatch``, 30 seeds) gave an
amplitude sigma of 3.08 mV (9.7 %) at ff, 70 C, 1.08 V, one seed at 41.4 mV,
against 1.24 mV at tt and 1.36 mV at ss_cold. The loop was run alone in a
lock bench (the detector bench's lock step, 20 samples, seed 2001, ff, 70 C,
1.08 V) on copies of the cells with the mismatch of one device group switched
off (mm_ok=0):

.. list-table::
   :header-rows: 1

   * - mismatch off in
     - amplitude sigma
   * - nothing
     - 2.19 mV
   * - the preamplifier
     - 2.00
   * - the OTA
     - 2.04
   * - the tap string and its PTAT copies
     - 2.05
   * - the bias line and vo1's mean filter
     - 1.84
   * - the followers, their sinks and the raised hold sinks
     - 1.27
   * - the followers alone
     - 2.59
   * - the sinks alone
     - 2.77
   * - the raised hold sinks and their switches alone
     - 1.24

With 20 samples a sigma is known to about 16 %, so only the last group
stands out. After the release the raised sinks were cut by a 1/0.5 um NMOS in
series with h1 and h2, which still leaked into the hold nodes at ff_hot with
0.4 V across it, and by a different amount in each, against sinks of 5 to
8 nA. Fix: the raised sinks hang on h1 and h2 directly and are switched at
their common gate (ibl during the hold, vss after it), so an off sink is a
2/4 um device at Vgs = 0. The same lock bench then gave 1.19 mV.

Model block runs in one walk
----------------------------
The block runs took 92 to 97 s a corner, 1.6 times the transistor run of the
model bench (the design review's T5). Timed at tt, nearly all of it was 31
operating points of the enabled macro (0.55 to 0.68 s each, about 870 Newton
iterations, 500 of them plain Newton that always failed) and the start-up
transient. The runs are now one DC sweep of a stepped resistor that walks
the trim bits, the forced resonator nodes and the loop's forcings from state
to state, after a start-up transient that stops at the release and two AC
runs. The section 'Model block runs stalled on operating points' above
describes the separate operating points that this replaced. Traps met on the
way, each fixed in cirquad/model.py:

- Source stepping scaled the step source itself and so walked through the
  plan; every level is now scaled by a 1 V source instead.
- IBA jumps within 5 to 30 mV of a bit line's level, so bits only rise, one at
  a time, in fine steps across the switch window; two-bit swaps and
  multi-bit falls failed.
- The OTA's first stage turns over where h1 - h2 meets the tap difference, so
  aref is raised to 1.5 V during the follower sweeps and the balance is
  approached from above; this also gives the tap at two aref levels, from
  which the model takes the PTAT part apart.
- Hold nodes move in 5 mV steps, and int is first held where it rests before
  it is moved.
- vcmq carries 2 % of vo1 at f0, so vm is held to a filtered copy of it and
  the preamplifier's gain is taken against vo1 - vm.
- At ss_cold sample 4 NaN came from four places (a Jacobian entry from the
  walk position, the first Newton run after the transient, a behavioural
  source reading hold, source stepping at an AC operating point); fixed by
  the swept resistor, the ACs before the walk, a stop on holdb and
  ``nodedamping``.
- Looser transient tolerances and coarser follower or IBC grids stalled or
  moved figures, and were left.

On the circuits of the margins work the walk's first points failed at tt and
ss_cold (source stepping and the transient operating point both failed);
gmin stepping before the walk fixed tt (see 'Model block runs on the margins
circuits').

Model block runs on the margins circuits
----------------------------------------
With the circuits of the margins work the walk failed at ss_cold even with gmin
stepping. When a fresh operating point of the enabled macro failed gmin and
source stepping, ngspice fell back on its transient operating point, a 10 us
transient from zero with every source at its time-0 value. en's source starts
at 0, so the admittance figures were read on a disabled macro (en at 5e-7 V,
preamplifier gain 6e-10), and the following walk point jumped from that state
to an enabled one. Each new ngspice analysis starts from scratch: a second
``op`` at exactly the same state failed with plain Newton. Fixes in
cirquad/model.py:

- a start run passes the enable edge and the release and then runs on at the
  walk's first state and at the fit state, in 100 us pieces, until five slow
  nodes move less than 2 mV in a piece; the admittance and walk runs hold en
  high, take those states as node sets and allow plain Newton only, and any
  stepping or transient-op note in them is an error;
- int and the OTA's Miller node b are held from the walk's first state (b is
  let go before the OTA balance), because each drifts for about a millisecond
  after the release and Newton converged only close to where it ends;
- a 1 Gohm tie on the release's Schmitt stack node p1, held by leakage alone
  after the release, in the DC runs only; Newton cycled there by 70 uV in
  four ss samples (a global rshunt of 1e11 also fixed it but moved the DAC
  weights by 0.3 %);
- 5 mV steps across every bit's switch window, 2.5 mV for t5, and halving
  steps below the window (at ff the bit inverter starts switching below
  0.38 V).

Over seeds 1 to 25 at tt, ss_cold and ff_hot (27 C, 1.2 V) all 75 block runs
converged, and they still did with every step count halved, but not with a
third of the steps. The block runs now take 8.4, 12.7 and 6.8 s of CPU at tt,
ss_cold and ff_hot (``signoff sim signoff/cirquad.toml model``, two runs
sharing the machine), 0.38 to 0.54 of the model bench's 3 ms transistor run;
in the final sign-off run 8.0, 11.9 and 7.9 s, 0.37 to 0.44 of it.

aref step of the stability row
------------------------------
The osc bench stepped aref from 0.6 to 0.864 V, which moved the amplitude by
about 28 % while the tap difference was a fixed share of aref. With the PTAT
part taken off the tap difference, the same step moved it by 46 to 52 %, far
beyond the 'about 20 %' that the loop_overshoot row describes, and in a
regime where the OTA slews. The step is now 0.6 to 0.75 V, which moves the
amplitude by 1.28 times at each corner (osc bench at 27 C and 1.2 V, extracted
core).

Loop rebuilt with time constants from IBA
-----------------------------------------
The entries below were met while the loop's resistors gave way to IBA copies
and the start moved to the common mode. Runs are the block benches and the osc
and start benches on schematics at the corner's nominal point, unless stated.

vcm buffer with C1 and C2 on it
-------------------------------
With the hold switches closed, about 21 pF hangs on vcm and becomes the
buffer's dominant pole. The margin fell to 10 degrees (``vcm`` bench,
pm_hold_deg, tt). A fivefold sink alone left 14 degrees, and a switched second
compensation capacitor made it 1.4 degrees, because the node it slows is then
the second pole.

Fix: during the hold a diode on fd turns the shunt into a 1:40 mirror of the
follower, which moves fd's pole above the crossover. The diode's current
shifted the follower's Vgs by 19 mV, which would have started the resonator
at that level, so a second follower device takes it at MQ1's current density
through a switch in its source (a switch in its drain hung its gate on vcm and
cost 10 degrees in normal operation). Hold margin 55, 92 and 52 degrees at tt,
ss_cold and ff_hot; vcm moves by 3 to 5 mV between hold and run.

Release kick from the vcm buffer
--------------------------------
Two attempts left the start 20 to 40 mV high instead of a few mV. With CF
disconnected during the hold, its floating plate jumped when it was tied back
and vcm spiked to 1.04 V at the release. With CF kept but tieb from a static
inverter in the core, the hold sink was cut at once while the shunt still
sourced 1.2 uA into a node no longer loaded by C1 and C2, and vcm spiked the
same way.

Fix: CF stays connected (margin above 50 degrees without the cut), and tieb
comes from the release block, rising on an IBA/8 copy about 4 us after tie has
fallen, so the hold drive fades out after the switches are open.

Integrator at vdd through the hold
----------------------------------
int followed the start level only through RZ. The second stage's imbalance
across 10 Mohm put int at 1.18 V through the hold, which is the cause found for
the start-up dip (review T6); with a pseudo-resistor of a few nA it would have
been worse. Fix: int is switched to the start level directly as well.

Arming latch and the simulator
------------------------------
A NOR latch set by the comparator stalled ngspice ('timestep too small') at the
arming edge, and the comparator's first stage reached only 0.66 V, at an
inverter's threshold. Cutting the comparator's tails with a static inverter's
sharp edge stalled it again at ff_hot, and a 1 um wide pull-down leaked enough
at ff_hot to hold the arming node near 0.7 V.

Fix: a second stage charges a 200 fF node (arm) from IBA/4 once the reading is
past the tap. arm itself cuts the comparator's tails as it rises, so the first
stage falls and nothing pulls arm down until the next hold. armedb comes from a
starved inverter; the pull-down is 1/2 um.

Start level from vr
-------------------
The integrator's settled level is 0.69, 0.71 and 0.79 V at ss_cold, tt and
ff_hot, while vr (a Vsg below vdd) runs from 0.65 to 1.08 V and the replica
predicts the needed IBC only within 11 to 16 units of its unit current. A start
level 0.3 V below vr gave an envelope peak of 1.65 at ss_cold, and aref as the
start level gave 1.66 at ff_hot (``start`` bench).

Fix: a self-biased inverter's threshold (0.60, 0.76 and 0.91 V), footed off
once the loop is armed and while disabled. Peak 1.04, 1.25 and 1.13 at tt,
ss_cold and ff_hot.

vo1-mean follower offset
------------------------
The gm-C follower that replaced RF had its input pair's drains at different
levels (vdd less a Vsg on one side, vm on the other), which gave it 13.6 mV of
systematic offset at ff_hot. It moved the preamplifier's operating point with
the corner, and at ss_cold int sat at its rail. The reading is taken against
the preamplifier's own mean, so its reference only has to be near vo1's DC
level: the preamplifier now reads vcmq, and the follower and its 2.2 pF went.

Output-mean follower out of saturation
--------------------------------------
A wide output-mean pair (16/16 um) had only 40 mV of Vgs at ff_hot, and its
diode side left saturation with 15 mV of systematic offset. Long pairs (4/64 um)
keep it to about 1.4 mV over the corners.

Leakage against the loop's smallest currents
--------------------------------------------
At ff, 70 C an NMOS with its gate at vss leaks about 2.5 nA per um of width.
Hold sinks switched off at their gates leaked 1.4 to 1.7 nA into 7 nA nodes, a
ratio of 5. They are switched at their sources, which are pulled to vdd after
the hold (ratio 408, ``loop_bias`` bench). A fingered NMOS diode at 8 nA a
finger sat 44 mV above vss at ff_hot and its copies ran 78 % high, so every
small current is a stack of the IBA diode's device instead. In the release, a
reset PMOS fast enough to empty the delay in a few ns would leak about 5 nA
into a 37 nA node; two in series with their midpoint grounded leak 0.1 nA. The
kick node's pull-downs are 0.13 um long, the length that leaks least at ff.

Gate capacitor tunnelling
-------------------------
The release's 20 x 20 um NMOS gate capacitor on the Schmitt output is high
while the macro runs once the delay discharges rather than charges, and it
tunnels 153 nA at tt (774 nA at ff, 70 C). The supply rose to 5.84 uA. A PMOS of
the same size to vdd tunnels 31 nA.

Pseudo-resistor in the PI network
---------------------------------
A single weak-inversion device in place of RZ passes current freely one way
and saturates the other, so it charged rz to the peaks of int's ripple and the
loop went into a limit cycle (ripple 66 %, overshoot 38 %). Two devices, one
referred to each end, give a current odd in the voltage. The copy that takes the
second twin's current back out of rz passed 60 % more than its diode through
DIBL and set 36 mV across the pair; it is cascoded from the iba line, and diode
and copy are stacks of four. Note that the old XRZ was 10.1 Mohm in the kit,
not 20, so the zero and pole were 1.07 and 21.6 kHz; the pseudo-resistor keeps
those.

Start level above the need
--------------------------
With int held at the start level until the reading passed the arming tap, the
osc bench at tt, 70 C, 1.08 V never armed: the start level gave IBC above what
the resonator needed there, the envelope decayed to 5 mV and stayed, and the
bench stopped with the envelope under 90 % of its settled value. The model,
which needs about 30 % less IBC than the transistors, did the same at tt and
ss_cold and gave no figure for model_agreement and model_trim.

Fix: a timeout node charged by IBA/160 from the release pulls the comparator's
output down about ten cycles after the release, so the loop is armed and finds
the level itself; the model has the same timeout. At that point the start is
slow (t90 1.13 ms, peak 1.96), which signoff/pending lists.

IBC window too narrow at ss_cold
--------------------------------
With four steered units a step the loop ran out of IBC at ss_cold: int at
1.08 V, h1 - h2 at 71 to 80 mV against a 37 mV tap difference, the amplitude at
45 to 53 mV and the aref step without effect, so the osc bench stopped. Without
RF on vo1 the resonator needs about a tenth more IBC, and the replica predicts
the need at ss_cold less well than at tt. Fix: R1 at 0.9 Mohm and six steered
units a step; the amplitude at ss_cold is 30.0 mV.

Simulation time of the rebuilt loop
-----------------------------------
The first cut of the rebuilt loop had about 300 MOS devices against 95, most
of them stacks of 32 and 40 of the IBA diode's device, and one osc point took
about three times as long. The followers' sinks and the output mean's tail are
now stacks of ten and eight quarter-width units.

Restart bench reference at the crossings
----------------------------------------
The restart bench took the amplitude from 0.9 to 1.2 ms as its reference, but
at ff_passives_wcs and fs_hot_hv the first start had not settled by then, so
the first pulse's window never came within 10 % of it and the bench stopped.
The pulses now start at 2 ms and the reference is taken from 1.7 to 2.0 ms.

Model block runs stalled at the arming edge
-------------------------------------------
The model's start run arms the loop by lifting h1 above h2. With int and b held
by the walk's strong ties while the OTA's hold opened, ngspice stopped with
'timestep too small' at the arming edge in three of five ff_hot samples of the
trim on the model (the CI run of 2026-12-26), and arming by the loop's own
timeout stalled the same way at tt. Fix: int and b are free while the loop
arms, as in a run of the macro, and held from the next state on; the five
ff_hot samples and the model bench at the three corners then ran.

Start-up at ff with wcs passives
--------------------------------
At ff_passives_wcs (ff, rhigh and cap_cmim at wcs, 70 C) the osc bench's t90
was 1.595 ms at 1.32 V and 1.603 ms at 1.08 V against the specification's
1.5 ms (``make crossings`` of 2026-12-26, extracted core). Waveforms of the
start at the trimmed code 39 with the loop's nodes probed showed the loop
armed 13 to 17 us after the release with int at its start level (0.92 and
0.73 V), then int rising to 1.21 and 1.01 V within a few microseconds as the
OTA was freed. The integrator brought it down at about 0.8 V/ms, past the need
(0.76 and 0.59 V) to 0.56 and 0.39 V, while the envelope decayed to a quarter,
overshot to 1.5 times and rang below 90 % until 1.6 ms.

Cause: when en rises, vst falls from vdd to the start level and drags the
OTA's Miller node b below vss through CI. b's replica sources only 20 nA into
15 pF, so at the arming b was 0.05 to 0.11 V against its operating level of
0.24 to 0.36 V, and int rose until M6 took up M7's current. The same step of
0.16 to 0.30 V came at tt and ff_hot; at ss_cold b had come back in time.

Attempts, each a start at the trimmed code from the enable edge at
ff_passives_wcs (both supplies) and at the three corners' nominal points,
then ``signoff run signoff/cirquad.toml`` on a copy of the tree:

- A copy of M6 and RS6 at M7's current holds bq beside the replica until the
  loop is armed, switched off below its resistor by armedb, so that bb rose
  from its diode level to vdd once the loop was armed: t90 0.49 and 0.45 ms,
  peak 1.15 and 1.25, int rising by 0.06 V at the arming. In the sign-off run
  ngspice stopped with 'timestep too small' in the restart bench at ss_cold
  (at the en pulse of 7.6 ms) and in the trim on the model at ff_hot sample 5
  (at the arming edge of its block run).
- The same copy cut at its PMOS source by arm, which rises over some
  microseconds, with its diode left in place so that bb never leaves its
  level (adopted): t90 0.51 and 0.46 ms, and both runs that had stopped ran
  through.

The comparator that arms the loop was found not to work at ff, 70 C: its
NMOS mirror's diode sits at about 44 mV (1.5 UT), so kb stays within 0.06 V
of vss during the hold whatever the reading, and arm rises as soon as the
hold falls. At tt, code 32, its output fell about 30 us after the release
while the reading stayed below 3.3 mV, against a 27.6 mV arming tap. This is
why the loop is armed within 20 us at ff_hot (the design review's SR4). It was
left as it is, listed in signoff/pending.
