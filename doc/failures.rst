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
