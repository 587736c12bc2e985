# cirquad

cirquad is a 50 kHz quadrature sine oscillator hard macro for IHP SG13G2. It supplies the excitation and the I/Q reference for bioimpedance measurement in a wearable chip, from a 1.2 V rail on about 5.8 uA at typical (`signoff run`, extracted core). The core is a single voltage differencing gain amplifier (VDGA) in the canonic quadrature oscillator with grounded passives only: one rhigh resistor R1 and two 10 pF cap_cmim capacitors. The frequency is set by sqrt(gmA gmB / C1 C2), so a PTAT bias keeps it flat over temperature and R1 only sets the damping that FCS-C cancels. A 6-bit trim DAC scales the bias of FCS-A and FCS-B together, and an amplitude loop holds vo1 at 30 mV peak.

The core (the VDGA with R1, C1 and C2) is drawn, DRC and LVS clean, and the oscillator's sign-off runs on its extracted netlist with the other blocks as schematics. A Verilog-A model of the whole macro (model/cirquad.va, compiled by OpenVAF) takes its parameters from block runs of the same netlists at each corner and for each mismatch sample; it is held to the transistors' frequency and carries the production trim across mismatch and the long records (doc/model_records.rst). signoff/pending lists every open item with its reason.

## Block diagram

```
                 t0..t5      en
                   |          |
 ibias (PTAT) -> trim_dac <---+--- ena (one enable tree, from release) ----+
                   | iba ibb ibv          ibl, iba, ibb                    |
                   v                            v                          |
            +-------------- core --------------+   +------------- amp_loop -------------+
            |  fcs_a: iz = gmA (vw - vx)       |   | preamp: gain about 3 from a        |
            |        + io1 replica (from vx)   |   |   resistor ratio, against vcmq;    |
            |  fcs_bc: ix = gmB (vz - vcmq)    |   |   its mean a gm-C follower         |
            |         copies to w and io2      |   | followers on both, h1 - h2         |
            |         FCS-C loads w (1/gmC)    |   |   against an aref tap string       |
            |         vcmq stack, vcm buffer   |   | pi_ota: DDA Miller OTA, zero from  |
            |         with its hold drive      |   |   an IBA pseudo-resistor           |
            |  hold switches vo1, vo2 to vcm   |   | arming: comparator at 80 % of the  |
            |  R1: vo1 - vcm, C1: vo1, C2: vo2 |<--+   taps, or a timeout, frees int    |
            |  (drawn, extracted)              |ibc| replica: IBC_rep from R1/4        |
            +---+---------+---------+-----+----+<--+ release: I t / C from IBA, ena,   |
                |         |         |     |    tie |   tie, tieb and kick             |
               vo1       vo2       io1   io2       +-------------^----------------------+
                                                             vo1, vcmq, aref
```

![drawn core](doc/core_layout.png)

The drawn core, 268.3 x 272.0 um (72983 um2): C1 and C2 as four 5 pF MIM devices in a 2 x 2 common centroid with a dummy ring, the FCS pairs in one common-centroid row with dummies, R1 as straight rhigh segments, the two hold switches and the vcm buffer's hold drive among the other devices, and the mirrors in one N-well (`make layout`, picture by layout/plot.py).

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | CMOS level; high runs the macro, low parks every node and gates every bias. It is filtered (about 100 ns) in the release block, whose output ena drives every enable-gated device, so a pulse too short to reset the start parks nothing. After en rises vo1 and vo2 are held at their common mode for about 3.5 cycles, then released. Hold en low while vdd comes up and raise it once vdd is within 1.08 to 1.32 V. The start-up figures are from en's rising edge. With en already high during a fast supply ramp the hold is skipped, and the start can take longer than 1.5 ms. |
| ibias | input | PTAT reference current, 100 nA at 27 C, sunk by the macro; the pin is held about 0.25 V below vdd (0.22 to 0.28 V over the corners), so the source's own output conductance adds no supply sensitivity |
| aref | input | amplitude reference, 0.6 V for 30 mV peak. It is a resistive input (the rhigh tap string), and every figure holds with a source of at most 10 kohm, as in the benches |
| t0..t5 | input | trim code, CMOS levels, t0 the LSB; IBA = IBB = Iu (64 + code) |
| vo1, vo2 | output | voltage outputs in quadrature (vo2 lags vo1 by 90 degrees), high impedance, trimmed with 0.5 pF each |
| io1, io2 | output | current outputs in quadrature (io1 leads io2), class A, into a node held near 0.6 V |

The trim must be done with the service loads connected: 0.5 pF (a CMOS gate) on vo1 and vo2, and io1 and io2 into their load. After trim, the load on vo1 may change by at most 60 fF (or 30 fF on each of vo1 and vo2), which moves the frequency by at most 0.3 %, the part of the frequency budget left after the trim residual and the measurement (`load` bench, see the datasheet).

The macro has no clocked logic. The trim bits drive the DAC's switches directly, and en gates the bias and starts the release delay. The specification's logic checks (reset test, digital flow, logic fault) therefore do not apply to this macro.

## Results

<!-- results: generated by cirquad/results.py, do not edit -->
| row | limit | unit | netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| freq_trimmed | ≥ 49.25 and ≤ 50.75 | kHz | extracted core, other blocks schematic | 50.05 | 49.97 | 50.04 |
| drift | ≥ -6 and ≤ 6 | % | extracted core, other blocks schematic | -2.063 to 1.236 | -1.97 to 1.251 | -2.722 to 1.318 |
| phase | ≥ 87 and ≤ 93 | deg | extracted core, other blocks schematic | 91.21 | 91.02 | 91.4 |
| amplitude | ≥ 22.5 and ≤ 37.5 | mV | extracted core, other blocks schematic | 28.41 to 32.05 | 29.19 to 33.11 | 28.62 to 31.76 |
| thd | ≤ 3 | % | extracted core, other blocks schematic | 0.3142 | 0.5974 | 0.6896 |
| startup | ≤ 1.5 | ms | extracted core, other blocks schematic | 0.2639 | 0.1174 | 0.1684 |
| ripple | ≤ 10 | % | extracted core, other blocks schematic | 0.002951 | 0.3083 | 0.002142 |
| supply_current | ≤ 6 | uA | extracted core, other blocks schematic | 5.835 | not bound | not bound |
| thd_typical (stretch) | ≤ 1.5 | % | extracted core, other blocks schematic | 0.3142 | not bound | not bound |
| current_quadrature | ≥ 87 and ≤ 93 | deg | extracted core, other blocks schematic | 88.61 | not bound | not bound |
| loop_overshoot | ≤ 25 | % | extracted core, other blocks schematic | 9.595 | 0.3816 | 20.04 |
| ota_phase_margin | ≥ 45 | deg | schematic | 145.7 | 138.4 | 143.8 |
| vcm_phase_margin | ≥ 45 | deg | extracted core | 67.24 | 64.25 | 65.11 |
| model_agreement | ≥ -3 and ≤ 3 | % | model against extracted core, other blocks schematic | -0.8522 | -0.9524 | -0.6141 |
| model_trim | ≥ 49.25 and ≤ 50.75 | kHz | model, parameters from extracted core, other blocks schematic | 49.81 to 50.13 | 49.86 to 50.18 | 49.73 to 50.06 |
| start_peak | ≤ 1.3 |  | extracted core, other blocks schematic | 1.118 | 1.564 | 1.086 |
| start_peak_points | ≤ 1.3 |  | extracted core, other blocks schematic | 1.107 to 1.307 | 1.118 to 1.564 | 1.086 to 1.266 |
| start_peak_samples | ≤ 1.3 |  | extracted core, other blocks schematic | 1.101 to 1.172 | 1.366 to 1.731 | 1.056 to 1.249 |
| start_settle | ≤ 1 | ms | extracted core, other blocks schematic | 0.4758 | 0.9326 | 0.1597 |
| start_settle_points | ≤ 1 | ms | extracted core, other blocks schematic | 0.4033 to 0.5857 | 0.6305 to 0.9326 | 0.1597 to 0.3375 |
| start_settle_samples | ≤ 1 | ms | extracted core, other blocks schematic | 0.4192 to 0.5964 | 0.8123 to 1.116 | 0.1389 to 0.3186 |
| start_amplitude | ≥ 22.5 and ≤ 37.5 | mV | extracted core, other blocks schematic | 29.64 | 29.2 | 31.06 |
| restart | ≤ 1.5 | ms | extracted core, other blocks schematic | 0.2434 | 0.1257 | 0.1926 |
| restart_peak_20ns | ≤ 1.3 |  | extracted core, other blocks schematic | 1.001 | 1.001 | 1 |
| restart_settle_20ns | ≤ 1 | ms | extracted core, other blocks schematic | 0 | 0 | 0 |
| restart_peak_80ns | ≤ 1.3 |  | extracted core, other blocks schematic | 1 | 1.001 | 0.9998 |
| restart_settle_80ns | ≤ 1 | ms | extracted core, other blocks schematic | 0 | 0 | 0 |
| restart_peak_1us | ≤ 1.3 |  | extracted core, other blocks schematic | 1.133 | 1.422 | 1.101 |
| restart_settle_1us | ≤ 1 | ms | extracted core, other blocks schematic | 0.4762 | 0.8109 | 0.2918 |
| restart_peak_5us | ≤ 1.3 |  | extracted core, other blocks schematic | 1.131 | 1.42 | 1.102 |
| restart_settle_5us | ≤ 1 | ms | extracted core, other blocks schematic | 0.4958 | 0.8113 | 0.292 |
| restart_peak_1ms | ≤ 1.3 |  | extracted core, other blocks schematic | 1.129 | 1.513 | 1.103 |
| restart_settle_1ms | ≤ 1 | ms | extracted core, other blocks schematic | 0.4964 | 0.8779 | 0.2923 |
| restart_peak_hold | ≤ 1.3 |  | extracted core, other blocks schematic | 1.132 | 1.476 | 1.101 |
| restart_settle_hold | ≤ 1 | ms | extracted core, other blocks schematic | 0.4954 | 0.8547 | 0.2918 |
| preamp_start | ≥ 40 | mV | schematic | 61.42 | 55.55 | 70.94 |
| recover_from_upper_limit | ≤ 1.5 | ms | extracted core, other blocks schematic | 0.5191 | 0.7725 | 0.4524 |
| recover_from_floor | ≤ 1.5 | ms | extracted core, other blocks schematic | 0.4405 | 0.629 | 0.4983 |
| lu_b | ≤ 20 | um | drawn core (GDS) | 5.9 | 5.9 | 5.9 |
| wide_metal_spacing | ≤ 0 |  | drawn core (GDS) | 0 | 0 | 0 |
| core_phase | ≥ 87 and ≤ 93 | deg | extracted core | 90.37 | 90.57 | 90.06 |

Figures from `signoff run signoff/cirquad.toml and signoff/core.toml in the clean-clone CI run, 2026-12-26`. The netlist column says what each row was judged on: the extracted core, the extracted core with the other blocks as schematics, schematics alone, the drawn core's GDS, or the model. A cell gives the range over the points that the row runs at that corner (supply and temperature points, or mismatch samples). A row that misses or gives no figure somewhere is listed in signoff/pending.
<!-- end of results -->

Rows judged on both netlists: the core's own phase (core_phase) is 90.37, 90.57 and 90.06 degrees extracted (`signoff run signoff/core.toml`, 2026-12-26); it was not rerun on the schematic core after the hold switches went in. The vcm buffer's margin on the schematic core is 71.9, 68.1 and 68.6 degrees, and 68.4, 95.2 and 66.4 degrees during the hold with C1, C2 and their loads on vcm (`signoff sim signoff/cirquad.toml vcm --corner C --schematic`, 2026-12-26). The oscillator rows were not rerun on the schematic core.

In the clean-clone CI run of 2026-12-26 signoff/core.toml ended SIGNOFF PASS, and signoff/cirquad.toml and signoff/crossings.toml SIGNOFF OPEN. Every locked row of the specification is met at the three corners. The open items of signoff/cirquad.toml are the rebuilt loop's own start rows (start_peak at the nominal points, the drift points and the samples, start_settle over the samples, and the restarts' peaks after 1 us, 5 us, 1 ms and inside a hold), each listed in signoff/pending with its best figure and attempts. signoff/crossings.toml misses the loop_overshoot row's 25 % at ff_passives_wcs (26.0 and 27.4 %), which is listed with the same row's misses at points of the ranges that no corner runs and on two ff_hot samples. The pending list also holds the plan's targets that are missed or not re-measured on the rebuilt loop (overshoot, supply current, the amplitude's and the frequency's supply sensitivity, the amplitude sigma over 30 seeds), the design review's SR4 at ff_hot and T5, the parts of the plan not built yet (the 10 to 100 kHz range, the frequency lock, the DAC and the loop drawn) and a find in the kit's DRC deck. The design review's T6 (the start-up dip) is closed: dip_ratio is 0.85 or more in every osc run.

## Amplitude loop and start

Every time constant of the loop is a current from IBA over a capacitor, so the loop runs the same number of cycles at every code and, later, at every frequency: the preamplifier's mean is a gm-C follower (IBA/32 into 4.5 pF), the followers' droop is IBA/40, the integrator's tails are IBA/8, the PI zero and pole come from a pseudo-resistor whose twins run at IBA/32, and the release delay is IBA/8 discharging 2.6 pF. The preamplifier reads vo1 against vcmq; the resistor ratio that sets its gain stays. When en rises, switches in the core hold vo1 and vo2 on vcm for about 3.5 cycles while the vcm buffer drives C1 and C2 in a hold mode of its own. At the release a 26 fF capacitor puts a defined start charge on vo1, and the resonator grows with int held at a start level and two of the eight floor units of IBC off. When the reading passes 80 % of the tap difference, or about ten cycles after the release at the latest, the loop is armed: the floor steps to eight units and the integrator is freed. Until then a copy of the OTA's second stage holds its Miller node at the operating level, so int leaves the start level without a step. At ff, 70 C the arming comparator does not hold the loop off, and it is armed as the hold falls (listed in signoff/pending with the design review's SR4). Every enable-gated device takes ena, the release block's filtered enable.

The plan's targets for the rebuilt loop, on the extracted core with the other blocks as schematics (`signoff run signoff/cirquad.toml` in the clean-clone CI run of 2026-12-26, unless named):

| target | plan | result | run |
|---|---|---|---|
| envelope peak after en over the settled amplitude (from the release; vo1 sits on vcm before it) | at most 1.3 | 1.09 to 1.56 at the nominal points and over the drift points, up to 1.73 over the samples; not met at ss_cold and at tt, 70 C, 1.08 V (1.31) | rows start_peak, start_peak_points, start_peak_samples |
| within 10 % of the settled amplitude after en | at most 50 cycles (1.0 ms) | 0.16 to 0.93 ms at the nominal points and over the drift points, up to 1.12 ms over the samples; not met on two ss_cold samples | rows start_settle, start_settle_points, start_settle_samples |
| restarts after en low for 20 ns, 80 ns, 1 us, 5 us, 1 ms and inside a hold | the same | peak 1.00 to 1.51, settling at most 0.88 ms; the peak is not met after 1 us, 5 us, 1 ms and inside a hold at ss_cold | restart bench rows |
| loop overshoot after the aref step | at most 15 % | 0.4 to 20.0 % (23.0 % at ff, 70 C, 1.08 V, 27.0 % on an ff_hot sample, 27.4 % at ff_passives_wcs, 1.08 V); not met | row loop_overshoot, the drift points and samples; `make crossings` |
| amplitude per volt of supply | at most 5 %/V | -20 to -28 %/V at 0 and 70 C; not met | the drift row's points (make supply-sweep not rerun) |
| supply current at tt | at most 5.4 uA | 5.84 uA; not met (limit 6 uA) | row supply_current |
| the loop's rhigh body | at most 20,000 um2 | 17,524 um2 (was 50,227 um2) | `python3 layout/area.py build/gds/core.gds` |
| vcm buffer's margin with C1 and C2 on it | at least 45 degrees | 62.3, 89.8 and 59.2 degrees at tt, ss_cold and ff_hot (extracted core); the restart bench reads vcm 1.9, -10.0 and 12.6 mV from vcmq at the release | vcm bench, pm_hold_deg |

The ring of the old start is gone (its envelope peaked at 5.1 times at tt on the same measure), but the start level is a compromise. The damping replica predicts the IBC that the resonator needs only within 11 to 16 of its units over the corners, so a start level that grows the envelope at one corner overshoots at another once the loop is armed, and one above the need at tt, 70 C, 1.08 V left the resonator decaying until the timeout was added. Three start levels were tried and recorded (doc/failures.rst, 'Start level from vr'); the best is the self-biased inverter used now. The rows that miss are listed in signoff/pending with their best figures.

## Margins

The specification's limits hold with room over every supply and temperature point, not just at the three corners. The plan sets design targets inside them; each is reported here with the run that made it, on the extracted core with the other blocks as schematics.

| target | plan | result | run |
|---|---|---|---|
| drift at every corner's four points (0 and 70 C, 1.08 and 1.32 V), no mismatch | within 3 % | -2.72 to +1.32 % (worst at ff, 70 C, 1.08 V) | the drift row's points in `signoff run signoff/cirquad.toml`, 2026-12-26 |
| amplitude at the same points and the nominal ones | 30 mV within 10 % | 27.8 to 32.0 mV | the same run |
| frequency per volt of supply, 0, 27 and 70 C at each corner | at most 5 %/V | 6.0 to 9.6 %/V with the previous loop, not met (from 15.5 to 20.3 %/V); 6.1 to 9.3 %/V from the drift row's points of the rebuilt loop | `make supply-sweep` of 2026-12-25; the drift points of 2026-12-26 |
| amplitude sigma over 30 seeds at each corner's worst point (previous loop) | at most 5 % | 1.21 mV (4.1 %) at tt, 1.35 mV (4.6 %) at ss_cold, 1.51 mV (4.7 %) at ff_hot | `make records-mismatch` |
| every seed inside the limits, mean inside them by three sigma | | met at every corner: amplitude 26.8 to 36.9 mV, drift +0.62 to +2.00 % (ss_cold, 0 C, 1.32 V) and -3.81 to -1.61 % (ff_hot, 70 C, 1.08 V); the datasheet has the table and doc/mismatch_record.png | `make records-mismatch` |

The mismatch record and the supply sweep above were run on the previous loop, with RF, RM, RZ and the rhigh release delay, and have not been rerun on the rebuilt one; their targets are listed in signoff/pending as not re-measured.

The supply bench (benches/supply_sweep.py) runs the macro at a fixed code at 1.08, 1.2 and 1.32 V and prints IBA, IBB, the FCS tails, IBC, vcmq and the frequency per volt, so that the block that moves first is named before anything is resized. It found the bias source's 100 Mohm acting on a pin at a fixed level, the vcmq stack and the preamplifier's reference following vdd through DIBL, and the DAC's weights; the pin is now held a fixed drop below vdd and those branches are cascoded (doc/failures.rst, 'Frequency followed the supply at 18 %/V'). What is left, mostly FCS-B's short PMOS copies, FCS-A's output mirror and the amplitude's own supply slope, keeps the supply sensitivity above its 5 %/V target after three recorded steps; it is listed in signoff/pending. A PTAT part in the loop's tap difference centres the amplitude over temperature, and a degenerated DAC line gives the frequency the small positive slope that the weak-inversion pairs lack.

The trim procedure, the supply current by block, the area, the plots of the sign-off run and the design figures of the block benches (`make blocks`, not bound by the limits) are in the cirquad datasheet (doc/datasheet.rst). The crossings of the specification's ranges that the three corners leave out are recorded in doc/crossings.rst, from `make -j8 crossings` of 2026-12-26 on the rebuilt loop, misses included. signoff/crossings.toml runs the vcm and OTA margins, the preamplifier's start-up and the restart at the eight crossings in CI, and the osc bench's start-up, ripple and overshoot rows at ff_passives_wcs at 1.08 and 1.32 V.

## Using the project

Tools: ngspice 45 with the IHP SG13G2 PDK under $PDK_ROOT (PDK=ihp-sg13g2), OpenVAF for the model, Python 3.11, KLayout, Magic and Netgen for the core's checks, GNU make, and `signoff`, the sign-off command that judges every limit. The Python packages that the project imports (numpy, gdstk, klayout, matplotlib, pytest) are pinned in requirements.txt; `make deps` installs them, and every target that runs Python depends on it, so on a fresh machine with the kit and the EDA tools the two commands below do all the set-up. Both were run from a clone in a new Python 3.11 venv with an empty HOME (2026-12-25). Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Simulate the oscillator at typical and write its plots. This is the main job: one osc run at the nominal point of tt (27 C, 1.2 V, no mismatch sample), on the extracted core with the other blocks as schematics, and plots of vo1 and vo2, of the spectrum of vo1 and of the start-up envelope in build/sim:

    make sim

Run the tests:

    make test

Draw the core, compile the model, run the tests and run the sign-off of every configuration (this is what CI runs, after installing its Python packages and rebuilding the gm/ID tables):

    make check

Other targets: `make model` compiles model/cirquad.va into build/model/cirquad.osdi, `make records` runs the long records on the model (the trim over 200 mismatch samples a corner, frequency against every code, a 2000-cycle spectrum and amplitude against aref) and writes their tables into doc/model_records.rst and their plots into doc/, `make layout` draws the core into build/gds/core.gds and its picture, `make plots` writes the datasheet's plots into doc/ from the osc runs of the last sign-off of signoff/cirquad.toml, `make gmid` rewrites the gm/ID tables in cirquad/gmid/ from ngspice sweeps at the three corners, `make blocks` runs each block bench at each corner, and `make -j8 crossings` runs the shortest bench of each block and the oscillator at the eight crossings, one crossing a job, and writes doc/crossings.rst. `make supply-sweep` runs the supply bench at 0, 27 and 70 C at each corner into build/supply_sweep. `make records-mismatch` runs the osc bench on transistors (extracted core, other blocks schematic) over 30 fixed mismatch seeds (`--seed 1001`) at each corner's worst point for amplitude and drift (tt 27 C 1.2 V, ss_cold 0 C 1.32 V, ff_hot 70 C 1.08 V) and writes the statistics into the datasheet with doc/mismatch_record.png; MISMATCH_CORNERS and MISMATCH_SEEDS narrow it.

CPU: `make sim` took 1 min 53 s of wall time (107 s of CPU) from a fresh clone in a new Python venv with an empty HOME, the pip install and the PCells of the layout included (2026-12-25, previous loop; not rerun). The rebuilt loop has about 300 MOS devices against 95, and one osc point (the trim's runs at 27 C and 1.2 V, then the run from the enable edge with the aref step) took 214 s of CPU at tt, signoff's core extraction included, while another run shared the machine (`/usr/bin/time signoff sim signoff/cirquad.toml osc --corner tt --samples 0 --at temp=27 --at vdd=1.2 -j 1`, 2026-12-26; 61 s with the previous loop). The model bench's block runs took 17, 23 and 17 s of CPU at tt, ss_cold and ff_hot, 0.38 to 0.40 of the same 3 ms run on transistors (CI run). The whole of .ci/run took 27 min 21 s of wall time and 165 CPU-min on 8 cores in a clean clone with an empty HOME and CI=true, on an otherwise idle machine (2026-12-26), within the 30 min aim; it builds the gm/ID tables, the layout and the model and runs the tests and the three sign-offs. The run before the OTA's Miller node was held until arming took 36 min 23 s and 226 CPU-min, and with the previous loop it took 8 min 30 s and 9 min 39 s (2026-12-25).

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit a file: fcs_a, fcs_bc, core (with the drawn core's device list), trim_dac, preamp, pi_ota, replica, release, amp_loop, cirquad |
| layout/ | core.py (the drawn core, kit PCells placed and wired with gdstk), pcell.py (one PCell a KLayout run), plot.py (the picture), rules.py (LU.b and wide-metal spacing measured on the GDS), area.py (area estimate of the blocks not drawn yet) |
| model/ | cirquad.va, the Verilog-A model of the macro |
| benches/ | osc, start, restart, clamp, load, trim_range, vcm, supply_sweep, model and trim_model (command benches); codes, spectrum and aref_sweep (the model's records); resonator, ota, fcs, dac, detector, preamp_ref, vcmq, release, loop_bias (decks); supply (supply current by block) and release_stall (the release's stall count over moved enable edges), run outside the configurations |
| cirquad/ | trim procedure, measurements, the model's block runs and fits, loop-gain and netlist helpers, gm/ID sweep, results table, the osc plots, the records' tables and plots, and the mismatch record's statistics (mismatch.py) |
| requirements.txt | the pinned Python packages |
| tests/ | pytest tests, with their own inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations (cirquad.toml, the oscillator; core.toml, the drawn core; crossings.toml, the crossings of the ranges), the copies of the locked limits, and the pending list |
| doc/ | datasheet, model records, design review table, design failures, crossings, plots |
