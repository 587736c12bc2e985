cirquad datasheet
=================

cirquad is a 50 kHz quadrature sine oscillator hard macro for IHP SG13G2, for
bioimpedance excitation and I/Q demodulation in a wearable chip. It gives two
voltage outputs and two current outputs in quadrature from a 1.2 V supply,
with a 6-bit frequency trim and an amplitude loop.

Every figure below comes from ngspice with the kit's models. Figures of the
oscillator come from ``signoff run signoff/cirquad.toml`` of 2026-12-25, on
the extracted core (the VDGA with R1, C1 and C2, drawn) with the other blocks
as schematics; figures of the block benches come from ``make blocks`` of the
same day, on schematics except the vcm bench, which runs on the extracted
core.

Operation
---------

The oscillator is one VDGA with grounded passives: FCS-A drives C1 and R1 at
vo1, FCS-B drives C2 at vo2, and FCS-C loads the w node so that the loop gain
around the resonator just cancels the loss in R1.

- f0 = sqrt(gmA gmB / (C1 C2)) / 2 pi, with C1 = C2 = 10 pF plus the loads
- the FCS pairs run from the trim DAC, IBA = IBB = Iu (64 + code), on the
  PTAT reference, so f0 is proportional to the DAC scale and flat over
  temperature to first order
- the amplitude loop amplifies vo1 in a preamplifier whose gain is a ratio of
  rhigh resistors, compares the difference of two followers (on the
  preamplifier's output and on its low-passed mean) with a tap difference of
  an rhigh string on aref, and a PI integrator steers IBC within a window set
  by a damping replica of R1 and FCS-B
- a start sequence holds the loop for about 80 us after en rises (44 to
  126 us over the corners), so that nothing winds up while the resonator
  starts

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - type
     - description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - en
     - digital in
     - high runs the macro; low gates every bias and parks the resonator
   * - ibias
     - current in
     - 100 nA PTAT (at 27 C), sunk by the macro
   * - aref
     - analog in
     - 0.6 V for 30 mV peak on vo1; 0.864 V gives 1.28 to 1.29 times that
       (osc bench, aref step at 3 ms)
   * - t0..t5
     - digital in
     - trim code, t0 the LSB
   * - vo1, vo2
     - analog out
     - quadrature voltages around vcmq (0.38 to 0.58 V over the corners),
       vo2 lags vo1 by 90 degrees; load 0.5 pF (a CMOS gate)
   * - io1, io2
     - current out
     - quadrature currents, io1 leads io2 by 90 degrees, class A, into a node
       held near 0.6 V

Conditions of use
-----------------

- Supply 1.08 to 1.32 V, temperature 0 to 70 C.
- Service loads: 0.5 pF on each of vo1 and vo2, io1 and io2 into a node held
  near 0.6 V. The trim is done with these loads connected.
- After trim, the load on vo1 may grow by at most 60 fF, or on each voltage
  output by at most 30 fF. This keeps the shift within 0.3 %, the part of the
  frequency limit left after the trim residual and the measurement. The
  ``load`` bench gives -0.29 % (tt), -0.27 % (ss_cold) and -0.32 % (ff_hot)
  for +64 fF on vo1.

Trim procedure
--------------

Production trim runs at 27 C and 1.2 V with the service loads connected.

1. Set code 32 and measure the frequency f32.
2. Predict the code from f proportional to Iu (64 + code):
   code1 = round(96 x 50 kHz / f32 - 64).
3. Set code1 and measure f1.
4. Correct once with the slope between the two measurements,
   (f1 - f32) / (code1 - 32), by at most 8 codes.

A missing, unreadable or out-of-range measurement, or a predicted code
outside 0..63, stops the procedure with an error (cirquad/trim.py). One code
is at most 0.85 % of f0 (0.43 kHz at ff_hot, ``trim_range`` bench), so the
residual after the corrective step is about half of that where the slope holds.

Electrical characteristics
--------------------------

The sign-off table in README.md gives every limit of the specification with
its value at each corner. The main figures at tt (1.2 V, 27 C) are:

.. list-table::
   :header-rows: 1

   * - parameter
     - value at tt
     - source
   * - frequency after trim
     - 49.85 kHz (code 39)
     - ``signoff run``, extracted core
   * - untrimmed frequency at code 32
     - 47.29 kHz
     - ``signoff run``, extracted core
   * - vo1 amplitude
     - 29.8 mV peak (28.1 to 31.6 over five mismatch samples)
     - ``signoff run``, extracted core
   * - THD of vo1
     - 0.37 %
     - ``signoff run``, extracted core
   * - phase vo1 to vo2, io1 to io2
     - 90.01, 89.46 degrees
     - ``signoff run``, extracted core
   * - start-up to 90 %
     - 0.60 ms
     - ``signoff run``, extracted core
   * - restart after 5 us of en low
     - 0.050 ms
     - ``signoff run``, extracted core
   * - supply current (with the 100 nA bias)
     - 5.47 uA
     - ``signoff run``, extracted core

Untrimmed frequency and trim range
----------------------------------

Reported, not bound. The untrimmed frequency is the osc bench's first trim
measurement (code 32, 27 C, 1.2 V, service loads) over the nominal run and
five mismatch samples a corner (``signoff run``, extracted core):

.. list-table::
   :header-rows: 1

   * - corner
     - nominal (kHz)
     - over five samples (kHz)
     - trimmed code, nominal and samples
   * - tt
     - 47.29
     - 45.54 to 49.49
     - 39; 33 to 45
   * - ss_cold
     - 42.42
     - 40.87 to 44.36
     - 56; 49 to 61
   * - ff_hot
     - 52.90
     - 50.95 to 55.43
     - 25; 20 to 30

Over the three corners and their samples the untrimmed frequency spans 40.9 to
55.4 kHz, -18 % to +11 % about 50 kHz. The trim range (``trim_range``
bench, ``make blocks``, 27 C and 1.2 V, extracted core) is:

.. list-table::
   :header-rows: 1

   * - corner
     - code 0 (kHz)
     - code 63 (kHz)
     - range (kHz)
     - mean step (kHz a code)
   * - tt
     - 34.39
     - 58.09
     - 23.70
     - 0.376
   * - ss_cold
     - 30.89
     - 52.10
     - 21.21
     - 0.337
   * - ff_hot
     - 38.29
     - 65.11
     - 26.82
     - 0.426

At ss_cold the lowest sample (40.87 kHz untrimmed) needed code 61 of 63; that
corner has the least room.

Block figures
-------------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - gmA at code 32 (uS)
     - 2.88
     - 3.08
     - 2.54
   * - FCS-A gm at 30 mV over small-signal gm
     - 0.96
     - 0.96
     - 0.97
   * - vcm - vcmq (mV), extracted core
     - 3.7
     - -2.7
     - 9.7
   * - vcm impedance at 50 kHz (kohm), extracted core
     - 11.5
     - 12.3
     - 11.8
   * - vcm buffer phase margin (deg), extracted core
     - 71.8
     - 66.4
     - 70.8
   * - vcmq move after the aref step (mV)
     - 1.02
     - 0.85
     - 1.17
   * - OTA phase margin in its PI feedback (deg)
     - 104.4
     - 105.6
     - 107.6
   * - DAC worst DNL (LSB)
     - -0.01
     - -0.01
     - 0.03
   * - frequency shift for +64 fF on vo1 after trim (%)
     - -0.28
     - -0.26
     - -0.31
   * - preamplifier reference after start-up (mV, nUT ln 8)
     - 70.6
     - 61.9
     - 84.0

Detector
--------

The reading is h1 - h2 with the loop open (``detector`` bench, ``make
blocks``, schematic), a sine on vo1 about the resonator's DC level:

.. list-table::
   :header-rows: 1

   * - vo1 amplitude (mV)
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - 0.07
     - -0.49
     - 0.09
   * - 10
     - 5.8
     - 4.5
     - 4.6
   * - 20
     - 20.1
     - 17.1
     - 16.7
   * - 30
     - 38.2
     - 32.9
     - 33.2
   * - 40
     - 57.1
     - 49.1
     - 51.4
   * - 50
     - 75.4
     - 64.3
     - 69.9

The tap difference is 36.7 mV at every corner. With a behavioural resonator
in place of the core, the loop balances at 29.7 mV (tt), 32.9 (ss_cold) and
32.4 (ff_hot). Over 20 fixed mismatch seeds at tt (``signoff sim
signoff/cirquad.toml detector --corner tt --samples 20``) the balance point
spans 28.5 to 31.6 mV with a mean of 30.0 mV and a sigma of 0.98 mV, 3.3 % of
30 mV (the plan's target is at most 5 %). This is the detector and OTA offset
referred to the vo1 amplitude; it binds no row.

Waveform
--------

.. image:: vo1_vo2_tt.png

vo1 and vo2 at tt from the enable edge, with the aref step at 3 ms
(``make sim``, or ``signoff run``; extracted core, other blocks schematic).

Not yet available
-----------------

The Verilog-A model, the trim on the model across mismatch, and the
datasheet's final curves are not built yet; signoff/pending lists them.
