Model records
=============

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

Made by ``test`` on 2026-12-25, on the model with its parameters from block runs of the extracted core and the schematic blocks (transistor figures on the same netlists).

.. list-table::
   :header-rows: 1

   * - corner
     - figure
     - model
     - transistors
   * - tt
     - frequency (kHz)
     - 47.496
     - 47.286
   * - tt
     - amplitude (mV)
     - 29.43
     - 29.74
   * - tt
     - phase (deg)
     - 89.83
     - 90.00
   * - tt
     - t90 (ms)
     - 0.037
     - 0.572
   * - tt
     - CPU of the run (s)
     - 0.13
     - 43.81
   * - tt
     - frequency error (%)
     - +0.45
     - 
   * - ss_cold
     - frequency (kHz)
     - 41.961
     - 41.799
   * - ss_cold
     - amplitude (mV)
     - 31.46
     - 30.89
   * - ss_cold
     - phase (deg)
     - 89.96
     - 89.93
   * - ss_cold
     - t90 (ms)
     - 0.051
     - 0.748
   * - ss_cold
     - CPU of the run (s)
     - 0.13
     - 40.75
   * - ss_cold
     - frequency error (%)
     - +0.39
     - 
   * - ff_hot
     - frequency (kHz)
     - 52.399
     - 51.935
   * - ff_hot
     - amplitude (mV)
     - 30.29
     - 33.33
   * - ff_hot
     - phase (deg)
     - 89.61
     - 89.93
   * - ff_hot
     - t90 (ms)
     - 0.396
     - 0.338
   * - ff_hot
     - CPU of the run (s)
     - 0.13
     - 41.58
   * - ff_hot
     - frequency error (%)
     - +0.89
     - 

CPU of the block runs that give the parameters: tt 44 s, ss_cold 58 s, ff_hot 39 s.

Corners whose run gave no figure: none.

.. end agreement

Parameters
----------

The parameters that the same block runs gave at each corner (SI units;
currents of the DAC per ampere into ibias, tails per ampere of their bias
line). The loop values tf, tm, ch, rz, cp, cint, ito and hold_sink are taken
from the schematics, because the block runs cannot reach them.

.. begin parameters

Made by ``test`` on 2026-12-25, on the model with its parameters from block runs of the extracted core and the schematic blocks (transistor figures on the same netlists).

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
   * - a0
     - 0.02485
     - 0.02477
     - 0.0247
   * - a1
     - 0.04971
     - 0.04954
     - 0.0497
   * - a2
     - 0.09941
     - 0.09907
     - 0.09975
   * - a3
     - 0.1988
     - 0.1981
     - 0.1998
   * - a4
     - 0.3976
     - 0.3962
     - 0.4
   * - a5
     - 0.7951
     - 0.7922
     - 0.8006
   * - a64
     - 1.592
     - 1.588
     - 1.601
   * - b0
     - 0.02485
     - 0.02477
     - 0.0247
   * - b1
     - 0.04971
     - 0.04954
     - 0.0497
   * - b2
     - 0.09941
     - 0.09907
     - 0.09975
   * - b3
     - 0.1988
     - 0.1981
     - 0.1998
   * - b4
     - 0.3976
     - 0.3962
     - 0.4
   * - b5
     - 0.7951
     - 0.7922
     - 0.8006
   * - b64
     - 1.592
     - 1.588
     - 1.601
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
     - 8.556e-08
     - 7.679e-08
     - 1.001e-07
   * - gpre
     - 3.185
     - 3.039
     - 3.231
   * - hold_sink
     - 20
     - 20
     - 20
   * - iab0
     - 6.618e-14
     - 5.265e-14
     - 8.968e-14
   * - ibcfl
     - 2.607e-07
     - 2.734e-07
     - 2.293e-07
   * - ibcst
     - 4.489e-07
     - 4.204e-07
     - 4.259e-07
   * - idd0
     - 3.795e-06
     - 3.28e-06
     - 4.623e-06
   * - isf
     - 6.339e-09
     - 8.115e-09
     - 1.045e-08
   * - ito
     - 1.7e-08
     - 1.7e-08
     - 1.7e-08
   * - ka
     - 1.107
     - 1.072
     - 1.106
   * - kb
     - 1.2
     - 1.174
     - 1.207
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
     - -1.024
   * - kio2
     - -1.024
     - -1.005
     - -1.043
   * - ktap
     - 0.06132
     - 0.06132
     - 0.06133
   * - na
     - 1.65
     - 1.61
     - 1.67
   * - nb
     - 1.66
     - 1.63
     - 1.7
   * - nc
     - 1.86
     - 2.07
     - 1.61
   * - nf
     - 1.185
     - 1.236
     - 1.254
   * - ng
     - 1.35
     - 1.404
     - 1.404
   * - npre
     - 1.59
     - 1.51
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
     - 0.7009
     - 0.8089
   * - r1
     - 1.015e+06
     - 1.309e+06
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
     - 8.112e-08
     - 9.232e-08
     - 7.586e-08
   * - tf
     - 2e-05
     - 2e-05
     - 2e-05
   * - tm
     - 6e-05
     - 6e-05
     - 6e-05
   * - trel
     - 7.715e-05
     - 0.0001257
     - 4.445e-05
   * - vcmoff
     - 0.003717
     - -0.002646
     - 0.009693
   * - vcmq0
     - 0.486
     - 0.5742
     - 0.3813
   * - vgs1
     - 0.1568
     - 0.2059
     - 0.1099
   * - vgs2
     - 0.1568
     - 0.2059
     - 0.1098
   * - vih
     - 1.167
     - 1.039
     - 1.286
   * - vmid
     - 0.7317
     - 0.5433
     - 0.9607
   * - voff
     - -2.21e-06
     - 4.622e-05
     - -0.0006753
   * - vst
     - 0.5318
     - 0.3197
     - 0.7881
   * - vw
     - 0.1544
     - 0.1791
     - 0.1128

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

.. begin trim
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
     - 31.664
     - 34.390
     - -7.93
   * - tt
     - 21
     - 42.083
     - 43.079
     - -2.31
   * - tt
     - 42
     - 52.395
     - 50.926
     - +2.88
   * - tt
     - 63
     - 62.582
     - 58.086
     - +7.74
   * - tt
     - 0 to 63
     - 31.66 to 62.58
     - 
     - steps 482 to 499 Hz
   * - ss_cold
     - 0
     - 27.841
     - 30.216
     - -7.86
   * - ss_cold
     - 21
     - 37.122
     - 38.033
     - -2.40
   * - ss_cold
     - 42
     - 46.298
     - 45.096
     - +2.67
   * - ss_cold
     - 63
     - 55.377
     - 51.503
     - +7.52
   * - ss_cold
     - 0 to 63
     - 27.84 to 55.38
     - 
     - steps 430 to 447 Hz
   * - ff_hot
     - 0
     - 34.872
     - 37.560
     - -7.16
   * - ff_hot
     - 21
     - 46.401
     - 47.268
     - -1.83
   * - ff_hot
     - 42
     - 57.784
     - 55.952
     - +3.28
   * - ff_hot
     - 63
     - 68.980
     - 63.829
     - +8.07
   * - ff_hot
     - 0 to 63
     - 34.87 to 68.98
     - 
     - steps 524 to 576 Hz

Corners whose run gave no figure: none.

.. image:: model_codes.png

.. end codes

Long spectrum of vo1
--------------------

After the trim on the model, vo1 is run for 45 ms at each corner and its
spectrum is taken over 2000 cycles with a Hann window (``spectrum``).

.. begin spectrum
.. end spectrum

Amplitude against aref
----------------------

The settled vo1 amplitude at code 32 for aref from 0.3 to 0.9 V
(``aref_sweep``).

.. begin aref
.. end aref
