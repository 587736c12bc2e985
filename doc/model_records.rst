Model records
=============

These records were made on the release before the margins work: its
circuits, its model parameters and its block runs. They have not been made
again since the bias, the loop and the block runs changed; ``make records``
makes them anew.

These records are too long for CI, so they run on the Verilog-A model
(model/cirquad.va) with its parameters taken, at each corner and for each
mismatch sample, from block runs of the macro made by the same bench. The
block runs instantiate the whole macro in the oscillator's order, so a
sample's mismatch draws land on the same devices as in the oscillator runs of
the same seed. We checked this once on sample 1 at tt: the operating point of
the block-run deck and of the oscillator deck gave the same IBA and IBB diode
voltages (234.0266 and 234.340 mV) and vcmq within 0.4 uV, where sample 2 moves
them by 1.5 to 22 mV (build/drawcheck, decks written by hand from the osc
bench's and the model bench's builders).

Model against transistors
-------------------------

The ``model`` bench of the sign-off runs the block runs, the model and the
transistor oscillator at code 32 from the enable edge at each corner, and its
frequency error is the model_agreement row. The other figures are printed
beside it and bind nothing.

.. begin agreement

Made by ``signoff run signoff/cirquad.toml`` on 2026-12-25, on the model with its parameters from block runs of the extracted core and the schematic blocks (transistor figures on the same netlists).

.. list-table::
   :header-rows: 1

   * - corner
     - figure
     - model
     - transistors
   * - tt
     - frequency (kHz)
     - 47.322
     - 47.286
   * - tt
     - amplitude (mV)
     - 29.41
     - 29.74
   * - tt
     - phase (deg)
     - 89.82
     - 90.00
   * - tt
     - t90 (ms)
     - 0.037
     - 0.572
   * - tt
     - CPU of the run (s)
     - 0.25
     - 58.43
   * - tt
     - frequency error (%)
     - +0.08
     - 
   * - ss_cold
     - frequency (kHz)
     - 41.779
     - 41.799
   * - ss_cold
     - amplitude (mV)
     - 31.51
     - 30.89
   * - ss_cold
     - phase (deg)
     - 89.95
     - 89.93
   * - ss_cold
     - t90 (ms)
     - 0.051
     - 0.748
   * - ss_cold
     - CPU of the run (s)
     - 0.15
     - 59.38
   * - ss_cold
     - frequency error (%)
     - -0.05
     - 
   * - ff_hot
     - frequency (kHz)
     - 52.120
     - 51.935
   * - ff_hot
     - amplitude (mV)
     - 30.30
     - 33.33
   * - ff_hot
     - phase (deg)
     - 89.60
     - 89.93
   * - ff_hot
     - t90 (ms)
     - 0.410
     - 0.338
   * - ff_hot
     - CPU of the run (s)
     - 0.21
     - 50.14
   * - ff_hot
     - frequency error (%)
     - +0.36
     - 

CPU of the block runs that give the parameters: tt 97 s, ss_cold 95 s, ff_hot 92 s.

Corners whose run gave no figure: none.

.. end agreement

Parameters
----------

The parameters that the same block runs gave at each corner (SI units;
currents of the DAC per ampere into ibias, tails per ampere of their bias
line). The loop values tf, tm, ch, rz, cp, cint, ito and hold_sink are taken
from the schematics, because the block runs cannot reach them.

.. begin parameters

Made by ``signoff run signoff/cirquad.toml`` on 2026-12-25, on the model with its parameters from block runs of the extracted core and the schematic blocks (transistor figures on the same netlists).

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
   * - a0
     - 0.02485
     - 0.02478
     - 0.0247
   * - a1
     - 0.04971
     - 0.04955
     - 0.04972
   * - a2
     - 0.09942
     - 0.09909
     - 0.09977
   * - a3
     - 0.1988
     - 0.1982
     - 0.1999
   * - a4
     - 0.3977
     - 0.3963
     - 0.4001
   * - a5
     - 0.7953
     - 0.7924
     - 0.8008
   * - a64
     - 1.592
     - 1.588
     - 1.602
   * - b0
     - 0.02485
     - 0.02478
     - 0.0247
   * - b1
     - 0.04971
     - 0.04955
     - 0.04972
   * - b2
     - 0.09942
     - 0.09909
     - 0.09977
   * - b3
     - 0.1988
     - 0.1982
     - 0.1999
   * - b4
     - 0.3977
     - 0.3963
     - 0.4001
   * - b5
     - 0.7953
     - 0.7924
     - 0.8008
   * - b64
     - 1.592
     - 1.588
     - 1.602
   * - c1
     - 1.104e-11
     - 1.204e-11
     - 1.008e-11
   * - c2
     - 1.028e-11
     - 1.129e-11
     - 9.286e-12
   * - ch
     - 3.01e-12
     - 3.01e-12
     - 3.01e-12
   * - cint
     - 1e-11
     - 1e-11
     - 1e-11
   * - cp
     - 5e-13
     - 5e-13
     - 5e-13
   * - g2
     - 8.559e-08
     - 7.682e-08
     - 1.002e-07
   * - gpre
     - 3.185
     - 3.04
     - 3.232
   * - hold_sink
     - 20
     - 20
     - 20
   * - iab0
     - 6.622e-14
     - 5.267e-14
     - 8.974e-14
   * - iba0
     - 2.573e-07
     - 2.295e-07
     - 2.996e-07
   * - ibb0
     - 2.573e-07
     - 2.295e-07
     - 2.996e-07
   * - ibcfl
     - 2.608e-07
     - 2.735e-07
     - 2.295e-07
   * - ibcst
     - 4.49e-07
     - 4.205e-07
     - 4.261e-07
   * - idd0
     - 3.796e-06
     - 3.28e-06
     - 4.625e-06
   * - isf
     - 6.342e-09
     - 8.117e-09
     - 1.045e-08
   * - ito
     - 1.7e-08
     - 1.7e-08
     - 1.7e-08
   * - ka
     - 1.107
     - 1.073
     - 1.11
   * - kb
     - 1.201
     - 1.177
     - 1.209
   * - kbw
     - 1
     - 1
     - 1
   * - kc
     - 2.841
     - 3.052
     - 2.584
   * - kio1
     - -0.9982
     - -1.009
     - -1.019
   * - kio2
     - -1.024
     - -1.005
     - -1.043
   * - kla
     - -0.006985
     - -0.01503
     - 0.004436
   * - klb
     - -0.04103
     - -0.04681
     - -0.02235
   * - ktap
     - 0.06132
     - 0.06132
     - 0.06133
   * - na
     - 1.658
     - 1.619
     - 1.686
   * - nb
     - 1.668
     - 1.643
     - 1.713
   * - nc
     - 1.86
     - 2.07
     - 1.61
   * - nf
     - 1.186
     - 1.235
     - 1.254
   * - ng
     - 1.35
     - 1.404
     - 1.404
   * - nla
     - 0.3483
     - 0.3044
     - 0.3751
   * - nlb
     - 0.3483
     - 0.3179
     - 0.3904
   * - npre
     - 1.6
     - 1.5
     - 1.7
   * - offa
     - -0.009
     - -0.004
     - -0.014
   * - offb
     - 0.004
     - 0.003
     - 0.004
   * - offc
     - 0.008
     - -0.002
     - 0.014
   * - offio1
     - -0.007
     - -0.003
     - -0.01
   * - opre
     - 0.7687
     - 0.7008
     - 0.8089
   * - r1
     - 1.015e+06
     - 1.308e+06
     - 7.042e+05
   * - rin
     - 3.925e+06
     - 5.598e+06
     - 2.286e+06
   * - rz
     - 3e+07
     - 3e+07
     - 3e+07
   * - taux
     - 8.111e-08
     - 9.231e-08
     - 7.585e-08
   * - tf
     - 2e-05
     - 2e-05
     - 2e-05
   * - tm
     - 6e-05
     - 6e-05
     - 6e-05
   * - trel
     - 7.716e-05
     - 0.0001257
     - 4.446e-05
   * - vcmoff
     - 0.003719
     - -0.002646
     - 0.009695
   * - vcmq0
     - 0.486
     - 0.5742
     - 0.3813
   * - vgs1
     - 0.1567
     - 0.2059
     - 0.1099
   * - vgs2
     - 0.1566
     - 0.2058
     - 0.1099
   * - vih
     - 1.167
     - 1.039
     - 1.286
   * - vmid
     - 0.7315
     - 0.5432
     - 0.9606
   * - voff
     - -6.27e-07
     - 5.112e-05
     - -0.0006676
   * - vst
     - 0.5318
     - 0.3199
     - 0.7881
   * - vw
     - 0.1547
     - 0.1792
     - 0.1134

Corners with no parameters: none.

.. end parameters

Each record below is a make target. Its table and plot below are written by
cirquad/records.py from the target's own run, and name the command and the day
of that run. A run that gave no figure is listed as such.

Trim over mismatch samples
--------------------------

The production trim of cirquad/trim.py runs on the model at 27 C and 1.2 V
with the parameters of each mismatch sample (the ``trim_model`` bench at 200
fixed seeds a corner). The residual is the trimmed frequency against 50 kHz.
The tt samples and the first 50 or so at ss_cold made their block runs before
the vo1 and vo2 sweeps were split in two halves and the 1e12 ohm shunts were
added (design failures, "Model block runs stalled on operating points"); the
two versions gave the same parameters at tt within 0.2 %. The five ss_cold
samples whose block runs failed all ran the earlier version. The ff_hot
samples ran the final version, and one of them (seed 83) still failed in its
block runs, so an operating point of the macro can still defeat ngspice about
once in 200 samples.

One ss_cold sample (seed 168) misses: its untrimmed frequency is 38.86 kHz,
the trim runs out at code 63, and it ends at 48.65 kHz (-2.7 %). The trim
range, not the procedure, sets this miss, so at ss about one part in 200
cannot be trimmed into 50 kHz +-1.5 % at 27 C and 1.2 V.

.. begin trim

Made by ``make records-trim`` on 2026-12-25, on the model with its parameters from block runs of the extracted core and the schematic blocks (transistor figures on the same netlists).

.. list-table::
   :header-rows: 1

   * - corner
     - samples trimmed
     - mean (%)
     - sigma (%)
     - lowest (%)
     - highest (%)
     - inside 50 kHz +-1.5 %
   * - tt
     - 200
     - +0.012
     - 0.216
     - -0.416
     - +0.478
     - 200 (100.0 %)
   * - ss_cold
     - 195
     - -0.131
     - 0.295
     - -2.698
     - +0.329
     - 194 (99.5 %)
   * - ff_hot
     - 199
     - -0.029
     - 0.263
     - -0.555
     - +0.485
     - 199 (100.0 %)

The worst residual is -2.698 % (ss_cold).

Samples whose run gave no figure:

- ss_cold_temp_27_vdd_1.2_sample_14: trim_model: ngspice failed in (run folder) see (run folder) and (run folder)
- ss_cold_temp_27_vdd_1.2_sample_18: trim_model: ngspice failed in (run folder) see (run folder) and (run folder)
- ss_cold_temp_27_vdd_1.2_sample_22: trim_model: ngspice failed in (run folder) see (run folder) and (run folder)
- ss_cold_temp_27_vdd_1.2_sample_26: command.log is empty: the run stopped before it printed anything
- ss_cold_temp_27_vdd_1.2_sample_44: trim_model: ngspice failed in (run folder) see (run folder) and (run folder)
- ff_hot_temp_27_vdd_1.2_sample_83: trim_model: ngspice failed in (run folder) see (run folder) and (run folder)

.. image:: model_trim_residual.png

.. end trim

Frequency against code
----------------------

The model runs every code at each corner's own temperature and supply, and the
transistors run four of them (codes 0, 21, 42 and 63) on the same bench
(``codes``), with the trim's 2 ms run and window.

.. begin codes

Made by ``make records-codes`` on 2026-12-25, on the model with its parameters from block runs of the extracted core and the schematic blocks (transistor figures on the same netlists).

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - model (kHz)
     - transistors (kHz)
     - model error (%)
   * - tt
     - 0
     - 34.537
     - 34.390
     - +0.43
   * - tt
     - 21
     - 43.045
     - 43.079
     - -0.08
   * - tt
     - 42
     - 51.115
     - 50.926
     - +0.37
   * - tt
     - 63
     - 58.835
     - 58.086
     - +1.29
   * - tt
     - 0 to 63
     - 34.54 to 58.84
     - 
     - steps 361 to 418 Hz
   * - ss_cold
     - 0
     - 30.134
     - 30.216
     - -0.27
   * - ss_cold
     - 21
     - 37.880
     - 38.033
     - -0.40
   * - ss_cold
     - 42
     - 45.212
     - 45.096
     - +0.26
   * - ss_cold
     - 63
     - 52.233
     - 51.503
     - +1.42
   * - ss_cold
     - 0 to 63
     - 30.13 to 52.23
     - 
     - steps 329 to 382 Hz
   * - ff_hot
     - 0
     - 38.099
     - 37.560
     - +1.44
   * - ff_hot
     - 21
     - 47.424
     - 47.268
     - +0.33
   * - ff_hot
     - 42
     - 56.263
     - 55.952
     - +0.56
   * - ff_hot
     - 63
     - 64.700
     - 63.829
     - +1.37
   * - ff_hot
     - 0 to 63
     - 38.10 to 64.70
     - 
     - steps 390 to 460 Hz

Corners whose run gave no figure: none.

.. image:: model_codes.png

.. end codes

Long spectrum of vo1
--------------------

After the trim on the model, vo1 is run for 50 ms at each corner and its
spectrum is taken over 2000 cycles with a Hann window (``spectrum``).

.. begin spectrum

Made by ``make records-spectrum`` on 2026-12-25, on the model with its parameters from block runs of the extracted core and the schematic blocks (transistor figures on the same netlists).

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - cycles
     - amplitude (mV)
     - THD (%)
     - HD2 (dBc)
     - HD3 (dBc)
     - HD4 (dBc)
     - HD5 (dBc)
   * - tt
     - 39
     - 2000
     - 29.31
     - 0.359
     - -53.6
     - -50.7
     - -89.3
     - -97.0
   * - ss_cold
     - 55
     - 2000
     - 30.96
     - 0.410
     - -54.8
     - -48.7
     - -89.3
     - -92.3
   * - ff_hot
     - 25
     - 2000
     - 30.44
     - 0.786
     - -42.9
     - -49.9
     - -81.6
     - -96.0

Corners whose run gave no figure: none.

.. image:: model_spectrum.png

.. end spectrum

Amplitude against aref
----------------------

The settled vo1 amplitude at code 32 for aref from 0.3 to 0.9 V
(``aref_sweep``).

.. begin aref

Made by ``make records-aref`` on 2026-12-25, on the model with its parameters from block runs of the extracted core and the schematic blocks (transistor figures on the same netlists).

.. list-table::
   :header-rows: 1

   * - aref (V)
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - 0.30
     - 19.16
     - 20.32
     - 19.92
   * - 0.35
     - 20.98
     - 22.28
     - 21.79
   * - 0.40
     - 22.73
     - 24.18
     - 23.59
   * - 0.45
     - 24.44
     - 26.04
     - 25.32
   * - 0.50
     - 26.12
     - 27.88
     - 27.02
   * - 0.55
     - 27.77
     - 29.70
     - 28.67
   * - 0.60
     - 29.41
     - 31.51
     - 30.30
   * - 0.65
     - 31.03
     - 33.33
     - 31.90
   * - 0.70
     - 32.65
     - 35.15
     - 33.49
   * - 0.75
     - 34.27
     - 36.99
     - 35.07
   * - 0.80
     - 35.89
     - 38.85
     - 36.64
   * - 0.85
     - 37.51
     - 40.73
     - 38.20
   * - 0.90
     - 39.15
     - 42.64
     - 39.76

Corners whose run gave no figure: none.

.. image:: model_aref.png

.. end aref
