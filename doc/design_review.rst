Design review
=============

The plan was reviewed before design by working concrete cases through it
(headroom, range, stability and start-up at the worst corner, budgets). The
table keeps each finding, its fix and the test or run that covers it in this
project. A second reading of the plan added the cases R1 to R3; the review of
the first cut added R4 to R7 and SR1 to SR5; the review of the landed design
added T1 to T6 and N1 to N5; the reading of its waveforms added M1 to M4 and
V1 to V3, against the loop rebuilt with time constants from IBA; the run at
the crossings added X1; a power-up with en already high added P1. "Covered"
names a bench or test
that exists and runs; where that run still misses a figure, signoff/pending
says so. Figures of the osc, restart, clamp, ota, vcm and preamp_ref benches
come from ``signoff run signoff/cirquad.toml`` of 2026-12-26 (the rows of
the rebuilt loop) or of 2026-12-25 (the rows before it, where they name no
later run), on the extracted core with the other blocks as schematics; figures
of the other block benches from ``make blocks`` of 2026-12-25 (the vcm bench on the extracted
core, the rest on schematics); core_phase from ``signoff run
signoff/core.toml`` (extracted).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - A weak-inversion follower with a hold capacitor reads nUT ln I0(A/nUT),
       about 6.4 mV at 30 mV, not the peak. Compared with a 30 mV gap the loop
       settles near 70 mV.
     - blocks amplitude, THD
     - The reference is a tap difference of an rhigh string on aref, set from
       the detector bench (5.05 mV taps against a 4.19 mV reading at 30 mV at
       tt, the rest is the OTA's own balance).
     - ``detector`` bench (reading at 30 mV, each corner); osc ``amp_mv`` and
       ``thd_pct``, every corner
   * - DR2
     - vcmq derived from aref moves the resonator's DC level on the aref step
       and kicks the envelope by about 100 %.
     - blocks loop_overshoot
     - vcmq comes from a two-Vgs stack on the PTAT bias in fcs_bc; aref only
       feeds the tap string and the differential-difference input.
     - ``vcmq`` bench (at most 0.78 mV after a 0.6 to 0.864 V step, every corner); osc
       ``overshoot_pct``
   * - DR3
     - A plain flipped voltage follower sits one Vgs below vcmq and latches the
       resonator through R1.
     - blocks, if built so
     - vcm is a follower whose gate is raised by a matched Vgs (MQ1 copied by
       MF1) with a PMOS shunt that closes a local loop.
     - ``vcm`` bench: vcm - vcmq, impedance at 50 kHz and settling after a
       30 nA step, each corner
   * - DR4
     - ibias through 10 kohm cannot deliver 100 nA.
     - blocks every bench
     - ibias is a PTAT current source with 100 Mohm and 1 pF across it in every
       bench; 10 kohm is used for en, aref and the trim bits.
     - every bench; ``dac`` bench prints IBA and IBB against the PTAT value
   * - DR5
     - Detector and OTA offsets enter the amplitude about 2.5 times; FCS-B's
       offset also entered through vz's DC level.
     - likely misses amplitude with mismatch
     - The second follower reads the preamplifier's own low-passed output, so
       FCS-B's offset and the preamplifier's cancel; the preamplifier raises
       the reading at 30 mV to 33 to 38 mV (see R5).
     - osc ``amp_mv`` with 5 samples at each corner: 28.1 to 31.6 mV (tt),
       29.2 to 33.2 (ss_cold), 29.7 to 37.1 (ff_hot)
   * - DR6
     - A model with small-signal gm reads 4 to 6 % high, against a 3 % limit.
     - likely misses model_agreement
     - The model writes each FCS as Itail tanh(v/2nUT), with FCS-C as its
       inverse at w, and takes Itail, n and the offset of each from tanh fits
       of block runs of the whole macro at the corner; C1 and C2 come from
       the admittances at 50 kHz, so they carry the parasitics.
     - ``model`` bench, row model_agreement at every corner (doc/model_records.rst);
       ``fcs`` bench for the 30 mV compression
   * - DR7
     - Code 32 sized without compression and loads gives 45 kHz at tt.
     - margin risk on freq_trimmed
     - Iu was set with the 0.5 pF loads and the loop at 30 mV: code 32 gives
       47.3 kHz at tt (extracted core), and the trim lands on codes 39 (tt),
       56 (ss_cold) and 25 (ff_hot); over five mismatch samples a corner the
       codes span 20 to 61, inside 0..63.
     - osc ``code`` and ``f_untrimmed_khz`` at each corner; ``trim_model``
       row model_trim with five samples a corner, and ``make records-trim``
       over 200 samples a corner (doc/model_records.rst)
   * - DR8
     - A fixed floor with 2 to 6 times excess gain lets the envelope grow to
       several times its final value; the integrator then winds up.
     - margin risk on t90, ripple
     - Replaced by the start sequence and the damping replica of R4 and SR2:
       IBC is held between a floor and a limit that track the replica.
     - osc ``t90_ms`` (at most 0.97 ms), ``ripple_pct`` (at most 2.5 %),
       ``overshoot_pct`` (at most 17.9 %) over every point and sample
   * - DR9
     - Q does not filter harmonics; about 1 % THD at tt from the FCS pairs, and
       detector ripple through the proportional path adds HD2.
     - margin risk on the THD stretch
     - A pole near 10 kHz in the proportional path (CP across RZ).
     - osc ``thd_pct`` every corner (0.37 % at tt, at most 1.34 % over every
       point and sample)
   * - DR10
     - Budget arithmetic slips (supply sum, growth time constant).
     - none
     - Corrected in the budget.
     - osc ``idd_ua`` at tt (5.47 uA with the 100 nA bias)
   * - R1
     - Envelope overshoot needs one definition: the peak of the envelope after
       the aref step against the settled values before and after it.
     - measurement
     - overshoot = 100 (peak - final)/(final - initial), with initial and final
       the settled envelope means before the step and late after it.
     - ``test_overshoot_*`` (second-order envelope with a known peak, rising
       and falling); osc ``overshoot_pct``
   * - R2
     - Trim done without the service loads shifts the trimmed frequency when
       they are connected; 0.3 % is left in the frequency budget for any load
       change after trim.
     - margin risk on freq_trimmed
     - Trim is done with the service loads connected (osc bench, trim
       procedure and datasheet). A load change of at most 60 fF on vo1 (or 30
       fF on each output) after trim stays inside 0.3 %.
     - ``load`` bench: -0.27 to -0.32 % for +64 fF on vo1 over the corners
   * - R3
     - t90 taken at the first crossing of 90 % misses an envelope that
       overshoots, dips below 90 % and rises again.
     - measurement
     - t90 is the last upward crossing of 90 % of the settled amplitude before
       the aref step; an envelope above 90 % from its first whole cycle gives
       that cycle's time.
     - ``test_t90_takes_last_crossing``, ``test_t90_above_from_first_cycle``
   * - R4
     - ss, 0 C, 1.32 V: the enable kick wound the integrator past the
       oscillation condition and the resonator was dead from 0.2 to 3.3 ms;
       drift read +6.95 % on a 3 mV signal and t90 was 1.58 ms at ss_cold.
     - blocks drift, startup, amplitude
     - A start sequence (cells/release.spice): for about 80 us after en rises
       int is held at a start level from the damping replica, the hold nodes
       are tied, the taps shorted and the OTA closed around int; IBC is
       bounded by the replica.
     - osc ``t90_ms`` at every point and sample (at most 0.97 ms); the ss,
       0 C, 1.32 V point now oscillates at 28.6 mV with +3.67 % drift;
       ``restart`` row (0.050, 0.067, 0.252 ms); the crossings
       (doc/crossings.rst, t90 at most 0.65 ms)
   * - R5
     - Amplitude 14.2 to 35.4 mV over five samples at tt: a 4 to 6 mV reading
       against about 2.5 mV of detector and OTA offset.
     - blocks amplitude
     - A preamplifier before the followers, its gain a ratio of rhigh
       resistors, raises the reading at 30 mV to 38.2 mV (tt), 32.9 (ss_cold)
       and 33.2 (ff_hot); follower sinks at 1/120 um instead of 1/40 um and
       the OTA's mirror degenerated by 0.1 V.
     - osc ``amp_mv`` with 5 samples at each corner (28.1 to 37.1 mV over all);
       ``detector`` bench with 20 mismatch seeds at tt (``--samples 20``:
       sigma 0.98 mV, 3.3 % of 30 mV)
   * - R6
     - vo1 led vo2 by 91.1 degrees at every corner on the schematic.
     - margin risk on phase
     - Cause named on a small-signal bench of the core: FCS-B's mirror poles
       (2.92 degrees of lag) and the x node's conductance (1.44 of lead). The
       PMOS devices of FCS-B went to 4/2 um (failure notes, 'vo2 lagged vo1 by
       91.5 degrees').
     - ``resonator`` bench, row core_phase (extracted: 90.43, 90.60, 90.16
       degrees); osc ``phase_deg`` (extracted core: 90.01, 89.91, 89.90)
   * - R7
     - The vcm buffer's local loop had no stability figure.
     - gap in the evidence
     - The ``vcm`` bench breaks the loop at the shunt's gate (voltage and
       current injection); a zero in the compensation (16 x 16 um MIM with
       200 kohm) gives the margin.
     - row vcm_phase_margin (extracted core: 71.8, 66.4, 70.8 degrees); the
       same row at the eight crossings in signoff/crossings.toml (65.7 to
       76.4)
   * - SR1
     - A gain of 4 from a weak-inversion gm ratio clips at 16 to 20 mV, so the
       loop would settle near 15 to 18 mV.
     - blocks amplitude
     - rhigh loads and a tail of 8 nUT ln 8 / RB from a self-biased reference
       with a start-up trickle; the gain is a resistor ratio.
     - ``detector`` bench, reading against 0 to 50 mV at every corner and
       crossing (75.4 mV at 50 mV, tt: no clipping); row preamp_start (70.6,
       61.9, 84.0 mV) with the planted fault tests/faults/startup_trickle.patch
   * - SR2
     - A fixed start level cannot keep the excess gain between 1.5 and 4 over
       the corners.
     - blocks startup, ripple
     - The start level and the IBC window come from a damping replica (IBA
       through a quarter of R1, read by an FCS-B copy); vo1 and vo2 parked
       with en low; release 77 us (tt), 126 (ss_cold), 44 (ff_hot).
     - osc ``t90_ms`` at every corner; ``restart`` row; ``clamp`` bench
       ``release_us``
   * - SR3
     - The PI's large-signal rate (about one IBC a ms) makes the travel from
       the floor to the clamp take 1.2 to 2.6 ms.
     - blocks startup, ripple
     - IBC is a floor of 8 replica units and 16 more steered by int, so the
       integrator only trims around the replica.
     - ``clamp`` bench: int held at each rail for 0.3 ms; rows
       recover_from_upper_limit (0.61, 0.73, 0.36 ms) and recover_from_floor
       (0.46, 0.60, 0.49 ms)
   * - SR4
     - Tying the hold nodes while the taps differ leaves the OTA saturated for
       the whole hold, and IBC drops about 20 % at release.
     - margin risk on startup
     - During the hold the taps are shorted, the OTA's tails are cut, its
       Miller node is held by a replica of the second stage and int is tied
       to the start level.
     - ``clamp`` bench ``ibc_move_20us_pct`` on the rebuilt loop, where the
       OTA stays held until the loop is armed: 0.70 % (tt) and 0.72 %
       (ss_cold), met; 30.1 % at ff_hot, where the arming comparator's
       mirror is below 4 UT and arms the loop as the hold falls (signoff run
       of 2026-12-26); listed in signoff/pending
   * - SR5
     - An 82 x 82 um cap_cmim breaks the kit's 5625 um2 limit a MIM device.
     - blocks DRC
     - C1 and C2 as two 57.26 x 57.26 um devices each (5 pF, 3279 um2) in a
       2 x 2 common centroid with a dummy ring; the schematic repeats the
       instances.
     - ``signoff run signoff/core.toml``: DRC zero errors, LVS match
   * - T1
     - ff, 70 C, 1.08 V: drift -5.5 % with no mismatch and -6.0 to -6.2 % on
       three further seeds; the frequency moved 15 to 20 %/V and the
       amplitude rose from 27.3 to 35.7 mV over the points; amplitude sigma
       9 % at ff_hot.
     - blocks drift and amplitude with mismatch
     - The supply bench named the causes (failure notes, 'Frequency followed
       the supply at 18 %/V'): the ibias pin is held a fixed drop below vdd,
       the DAC outputs, MV2 and the preamplifier reference are cascoded, the
       DAC line is degenerated for the frequency's temperature slope, and a
       PTAT part in the tap difference centres the amplitude. Drift -2.74 to
       +1.28 % and amplitude 28.5 to 32.1 mV over every corner's four points;
       supply sensitivity 6.0 to 9.6 %/V against the 5 %/V target, listed in
       signoff/pending.
     - ``make supply-sweep``; osc ``drift_pct`` and ``amp_mv`` at every point;
       ``make records-mismatch`` (30 seeds at each corner's worst point, in
       the datasheet)
   * - T2
     - The release's 200 fF loads on n1, p1, hold and holdb, and 20 to 100 fF
       more, were design elements labelled as wire loads.
     - margin risk on every run, once drawn
     - Each is a cap_cmim with its reason (100 fF on enf, 200 fF on n1, p1,
       hold and holdb) or went (hs, di, enb, enbuf).
     - ``benches/release_stall.py``: 0 of 192 runs stall with the enable edge
       moved in 7 ns steps (the old 1 pF load on hs: 7 of 144)
   * - T3
     - pi_ota's CI was one 81 x 81 um cap_cmim, above the kit's 5625 um2 a
       MIM device.
     - blocks DRC, once drawn
     - CI is now three 57.26 x 57.26 um devices (15 pF, after the OTA change
       in 'Slow return after the release at ss_cold'), the schematic
       repeating the instances; CP is one 25.5 x 25.5 um device.
     - DRC of the drawn block, when the loop is drawn (pi_ota is not drawn
       yet; listed in signoff/pending)
   * - T4
     - In a fresh Python environment ``make test`` stopped at "No module named
       pytest" and ``make sim`` at "No module named gdstk".
     - blocks a new user
     - requirements.txt pins every package that the project imports;
       ``make deps`` installs it and test, layout, gmid, plots and sim depend
       on it; .ci/run calls it.
     - ``make test`` and ``make sim`` from a clone in a fresh venv with an
       empty HOME (README, 'Using the project')
   * - T5
     - The model's block runs took 92 to 97 s a corner, 1.6 times one
       transistor oscillator run.
     - margin risk on the records
     - The block runs are now a transient from the enable edge that settles at
       two states, two AC runs and one walked DC sweep, each from its
       state's node sets (failure notes, 'Model block runs in one walk'):
       8.0, 11.9 and 7.9 s of CPU at tt, ss_cold and ff_hot with the
       previous loop. On the rebuilt loop they take 17 to 23 s, 0.38 to 0.40
       of the model bench's own 3 ms transistor run (model bench in the
       clean-clone CI run of 2026-12-26); not met and listed in
       signoff/pending.
     - model bench ``cpu_blocks_s`` and ``cpu_blocks_ratio`` beside the
       model's and the transistors' run
   * - T6
     - At tt the envelope grew to about 100 mV in the hold, dipped to about
       10 mV after the release and came back by 0.60 ms.
     - margin risk on startup
     - Cause: int sat at vdd through the hold, held only through RZ against
       the second stage's imbalance (failure notes, 'Integrator at vdd
       through the hold'). The rebuilt start holds vo1 and vo2 on vcm and int
       at its start level directly.
     - osc ``dip_ratio``: 0.85 or more over every osc run of the signoff run
       of 2026-12-26 (asked: above 0.5); closed
   * - N1
     - At 10 kHz on ff_hot FCS-C's diode device and FCS-A's output device
       would leave saturation if the currents of fixed devices were scaled.
     - blocks the range rows at ff_hot
     - Not built here: the FCS stages become parallel units that the octave
       bits enable, in the 10 to 100 kHz range of the plan.
     - covered by the range's headroom bench and range rows when they are
       built; listed in signoff/pending
   * - N2
     - A lock clocked by a 32.768 kHz reference aliases I, and one clocked by
       I stops with vo1 parked.
     - blocks the logic's bench and reset test
     - Not built here: the frequency lock of the plan runs on the chip's
       system clock with a two-flop synchroniser.
     - covered by the lock's reset test and bench when they are built;
       listed in signoff/pending
   * - N3
     - A plain successive approximation leaves up to a whole step plus one
       count.
     - blocks the trimmed frequency when the lock trims
     - Not built here: the lock's seventh measurement at the found code plus
       one.
     - covered by the lock's bench when it is built; listed in
       signoff/pending
   * - N4
     - A DAC cascode with each weight at 0.1 V of Vds gives back 1.35 % of
       drift at 70 C.
     - margin risk on drift
     - The cascode gate is two PMOS diodes below vdd, so the weights sit at
       one Vsg: 339 to 474 mV at code 32, the cascodes 350 to 847 mV.
     - ``dac`` bench ``weight_vsd_mv`` and ``cascode_vsd_mv`` at every
       corner; the drift row
   * - N5
     - The range's samples and the passives kept in the loop did not fit the
       CPU and area budgets.
     - margin risk on the CI aim
     - CI keeps one nominal point per frequency and corner when the range is
       built; samples and the lock's sequence become make targets.
     - CI wall time and CPU in the README; the area of each drawn block, when
       drawn
   * - M1
     - The enable edge rang the resonator: the envelope peaked at 4 to 7 times
       its final value and settled within 10 % only after 0.32 to 1.64 ms.
     - margin risk on startup and ripple
     - Start from the common mode: through a hold of about 3.5 cycles (an
       IBA/8 copy discharging 2.6 pF) switches in the core tie vo1 and vo2 to
       vcm; at the release a 26 fF capacitor from the release block's kick
       node onto vo1 gives a defined start charge. The osc bench prints
       peak_ratio and settle_ms from the release (before it vo1 sits on vcm).
     - osc ``peak_ratio`` and ``settle_ms``, rows start_peak and start_settle
       (nominal, the drift points and the samples); ``start`` bench. Peak 1.09
       to 1.56 and settling 0.16 to 0.93 ms over the points of ``signoff run
       signoff/cirquad.toml`` (2026-12-26), up to 1.73 and 1.12 ms over the
       samples: the ring is gone (old design 5.1 at tt on the same measure),
       the 1.3 and 50-cycle targets are not met everywhere; listed in
       signoff/pending
   * - M2
     - Loop overshoot after the aref step up to 24.1 % on held-out ff seeds.
     - margin risk on loop_overshoot
     - The PI network's zero and pole follow IBA (pseudo-resistor); the
       window of IBC is six replica units a step.
     - osc ``overshoot_pct`` (row loop_overshoot): up to 23.0 % at ff, 70 C,
       1.08 V in the sign-off run, 27.0 % on an ff_hot sample and 27.4 % at
       ff_passives_wcs, 1.08 V; the 15 % target is not met; listed in
       signoff/pending
   * - M3
     - Supply current 5.66 uA at tt against 6 uA, with more IBA copies coming.
     - margin risk on supply_current
     - R1 at 0.9 Mohm restores the IBC that the removed 10 Mohm RF had
       spared; bias copies at IBA/8 to IBA/160.
     - osc ``idd_ua`` (row supply_current): 5.84 uA at tt; the 5.4 uA target
       is not met; listed in signoff/pending
   * - M4
     - The loop's rhigh body was 50,227 um2 against a 0.13 mm2 macro budget.
     - blocks the area budget
     - RF, RM, RZ, the release delay and its output resistors went (gm-C
       means, a pseudo-resistor, I t / C from IBA copies).
     - ``python3 layout/area.py build/gds/core.gds``: 17,524 um2 of rhigh
       body in the loop (target 20,000); the macro is still estimated far
       above 0.13 mm2 until it is drawn
   * - V1
     - At the release the proportional path puts IBC on its floor and the
       integrator winds while the envelope grows: peak 1.4 to 1.65.
     - blocks the start's peak target
     - Conditional integration: int is held at a start level with two floor
       units off until the reading passes 80 % of the tap difference (an
       arming comparator on a tap of the string), then the floor steps to 8
       units and the OTA is freed; a timeout about ten cycles after the
       release arms the loop when the start level is above the need.
     - osc ``peak_ratio`` at ss_cold and at ff, 70 C, 1.08 V (1.56 and
       1.21): the replica predicts the needed IBC only within 11 to 16
       units, so no start level is both below the need and near it (failure
       notes, 'Start level from vr'); listed in signoff/pending
   * - V2
     - With en low the hold switches would tie vcm to parked nodes, and the
       vcm buffer has 15 to 25 degrees of margin with 21 pF on it.
     - blocks restart and the start targets at 100 kHz
     - tie is the hold and the filtered enable; during the hold a diode on fd
       makes the shunt a mirror of the follower and a fivefold sink raises
       it, with a matched follower device that keeps vcm's level.
     - ``vcm`` bench ``pm_hold_deg`` with C1, C2 and their loads (62, 90 and
       59 degrees at tt, ss_cold and ff_hot, extracted core);
       ``restart`` ``idd_off_ua`` and ``vcm_release_mv``; 100 kHz comes with
       the range
   * - V3
     - An en pulse shorter than the release's filter parked the resonator
       without emptying the delay: a 4.4 times envelope after 50 ns low.
     - margin risk on restart
     - One enable tree: every en-gated device takes ena, the release block's
       filtered enable, whose fall also resets the delay within about 10 ns.
     - ``restart`` bench with en low for 20 ns, 80 ns, 1 us, 5 us, 1 ms and a
       1 us pulse inside a hold (rows restart_peak_* and restart_settle_*)
   * - X1
     - ff, wcs passives, 70 C: t90 1.60 ms. The freed int jumped 0.3 V, as
       vst's fall at en had dragged b below vss.
     - blocks startup
     - A copy of M6 at M7's current holds b until armed.
     - signoff/crossings.toml rows startup, ripple at ff_passives_wcs: 0.51,
       0.46 ms
   * - P1
     - en high as vdd ramps: CD is precharged only while ena is low, so no
       hold runs.
     - blocks startup
     - None in the circuit; en rises after vdd (pins tables, Conditions of
       use).
     - None; start-up rows run from en's edge.
