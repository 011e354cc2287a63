Records outside CI
==================

These runs use ``records/funask_records.toml``, which adds the crossing corners and the block
benches to the receiver's configuration. CI never runs it. Every figure is from the schematic,
with the drawn detector's extracted netlist where the receiver is simulated.

Crossings
---------

``make crossings`` runs the pattern at 2 and 200 mV and the amplitude at 20 mV at six crossings:
slow and cold (ss, 1.08 V, 0 C), fast and hot at the lowest supply (ff, 1.08 V, 85 C), sf and fs at
1.2 V and 27 C, and slow and fast process with the opposite resistor and capacitor corners. The
figures below come from one ``make crossings JOBS=8`` on the circuits of commit b59fe55 (the DDA
with its proportional band, the extracted core, the pattern at a 3 ns largest step and the
amplitude run pre-charged). The margin is the smallest ENV-against-VTH decision margin of the
pattern. The run before the band (commit 6460707) read the same margins within 0.2 mV and the
amplitudes +1.84, -1.41, +0.51, -0.07, +0.33 and -0.50 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pattern at 2 mV
     - Pattern at 200 mV
     - Amplitude at 20 mV
   * - slow_1p08V_0C
     - 0 bit errors, 67.3 mV
     - 0 bit errors, 71.9 mV
     - +1.91 dB (fails 1.5 dB)
   * - fast_1p08V_85C
     - 0 bit errors, 40.2 mV
     - 0 bit errors, 42.0 mV
     - -1.40 dB
   * - sf_1p20V_27C
     - 0 bit errors, 61.6 mV
     - 0 bit errors, 65.3 mV
     - +0.53 dB
   * - fs_1p20V_27C
     - 0 bit errors, 57.5 mV
     - 0 bit errors, 60.4 mV
     - -0.03 dB
   * - slow_passive_fast_1p08V_85C
     - 0 bit errors, 54.5 mV
     - 0 bit errors, 57.2 mV
     - +0.37 dB
   * - fast_passive_slow_1p32V_0C
     - 0 bit errors, 53.6 mV
     - 0 bit errors, 56.3 mV
     - -0.38 dB

Every pattern decodes. The amplitude at slow and cold sits 49 mV above target, the one crossing
outside the 1.5 dB of the specification, and fast at 1.08 V and 85 C comes within 0.1 dB of it
(-30 mV). Both follow the held level's spread with temperature (failure notes, "Amplitude at the
slow and cold crossing"), and the slow and cold case stands in the pending list.

VGA gain law
------------

``signoff sim records/funask_records.toml vga_law --corner CORNER`` on the landed VGA (unchanged
since commit 7f4aa0f) sweeps VC with the fixed-gain stage as its load and fits a straight line to
the gain in dB from +28 to -12 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Law error (dB)
     - Mean slope (dB/V)
     - Local slope, max over mean and mean over min
     - Gain range (dB)
     - Bandwidth at maximum gain (MHz)
   * - typ_1p20V_27C
     - 3.26
     - 114
     - 1.71, 2.69
     - 37.5 to -29.2
     - 95
   * - slow_1p08V_85C
     - 4.85
     - 100
     - 2.09, 1.95
     - 36.5 to -19.5
     - 84
   * - fast_1p32V_0C
     - 3.47
     - 117
     - 1.74, 3.02
     - 35.6 to -36.8
     - 114
   * - fast_1p32V_85C
     - 1.79
     - 65
     - 1.21, 1.51
     - 34.6 to -21.2
     - 98
   * - slow_1p08V_0C
     - 3.78
     - 141
     - 2.04, 2.86
     - 38.6 to -27.6
     - 92

The plan asks for 1.5 dB and a factor 1.5, so the law is open (the failure notes record four
attempts).

Rectifier test point
--------------------

``signoff sim records/funask_records.toml rectifier_levels`` on the rectifier committed in b6f0d39
(run from a working copy with the same circuit file before that commit). The TP gain is TP with
the carrier on less TP with it off, over the amplitude at the rectifier's pins, at 200 mV (and at
150 and 250 mV where given).

.. list-table::
   :header-rows: 1

   * - Run
     - TP gain (V/V)
     - ENV pole (MHz)
     - VTH over carrier-on ENV
     - Idle ENV over VTH
   * - tt, 1.2 V, 27 C
     - 1.2333 (1.168 at 150 mV, 1.272 at 250 mV)
     -
     -
     -
   * - ss, 1.2 V, 27 C
     - 1.2234
     -
     -
     -
   * - ff, 1.2 V, 27 C
     - 1.2365
     -
     -
     -
   * - typ_1p20V_27C
     - 1.233
     - 3.54
     - 0.517
     - 0.28
   * - slow_1p08V_85C
     - 1.109
     - 2.49
     - 0.508
     - 0.29
   * - fast_1p32V_0C
     - 1.290
     - 4.78
     - 0.511
     - 0.34
   * - fast_1p32V_85C
     - 1.168
     - 3.71
     - 0.473
     - 0.53
   * - typ_1p20V_27C, 20 samples
     - mean 1.159, sigma 0.066 (5.7%)
     -
     - sigma 0.074
     - mean 0.34, sigma 0.16

The process spread meets the plan's 1% at 1.2 V, 27 C; the mismatch sigma and the ENV pole at slow
are open. The pattern with this rectifier and the earlier detector decoded with 0 bit errors at 2
and 200 mV at the four corners.

TP as the tester meets it
-------------------------

The tester sees the loop amplitude only through TP, as TP with the tone on less TP with it off.
From 150 to 250 mV of output amplitude A that difference is a straight line,
TP on - TP off = S (A - A0), so the chord gain (the difference over A) grows with amplitude
because of the intercept A0 and not because the line bends. ``rectifier_levels`` now prints the
slope S between its 150 and 250 mV steps (``tp_slope``) and the amplitude at which that line meets
TP off (``tp_intercept_mv``). The runs below are ``signoff sim records/funask_records.toml
rectifier_levels`` on the tree of commit 293c9f4, at the two new corners slow_1p20V_27C and
fast_1p20V_27C (the slow and fast process with their resistor and capacitor corners, at 1.2 V and
27 C) and at typical, and the stretch row ``tp_intercept_sigma`` for 20 mismatch samples at typical.

.. list-table::
   :header-rows: 1

   * - Run
     - Chord gain at 200 mV (V/V)
     - Slope S (V/V)
     - Intercept A0 (mV)
   * - tt, 1.2 V, 27 C
     - 1.2336
     - 1.4302
     - 27.6
   * - ss, 1.2 V, 27 C
     - 1.2234 (-0.83%)
     - 1.4306 (+0.03%)
     - 29.6
   * - ff, 1.2 V, 27 C
     - 1.2371 (+0.28%)
     - 1.4253 (-0.34%)
     - 26.0
   * - tt, 20 samples
     - mean 1.160, sigma 5.67%
     - mean 1.418, sigma 1.89%
     - mean 36.6, sigma 8.16 (25.8 to 59.2)

Over process the chord gain and the slope hold the plan's 1%. Over mismatch the slope varies by 1.89% and the
intercept by 8.16 mV, which is 4.1% of the 200 mV target against the plan's 0.5% (1 mV). The
intercept is the part that a procedure reading the slope on each die from two codes is left
with, and it is eight times its budget. The failure notes trace TP's mismatch to the random
current left in each rectifying node, which sets TP off (sigma 24 mV over the 20 samples) but
reaches TP with the tone on only in part. A straight-line fit of TP on against TP off over the samples leaves
8.2 mV of amplitude, so no fixed weighting of the off reading recovers it. The mismatch also
moves the mean intercept from 27.6 to 36.6 mV, probably because each rectifying node takes the
magnitude of its random current. The procedure's constant is that mean.

Trim bench
----------

``signoff sim signoff/funask.toml trim --corner CORNER --samples 2`` at the four corners, on the
tree of commit 44220bc (``funask/trim.py`` with the design's TP level, ``benches/trim``). For each
mismatch sample the bench rewrites the corner's header to 1.2 V and 27 C with the same process and
seed, reads TP at codes 1000 and 1100 and with the tone off on transistors, runs the code search
on a straight line through the two readings, and checks the chosen code on transistors at 1.2 V,
27 C and then at the corner. The two fast corners share their die at 1.2 V and 27 C, so they pick
the same codes.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Code
     - Residual at the corner (mV)
     - At 1.2 V, 27 C (mV)
     - Drift (mV)
     - TP error at code 1000 (mV)
     - Before trim at 1.2 V, 27 C (mV)
     - Code step (mV)
     - CPU s (read, check, corner)
   * - typ_1p20V_27C, 1
     - 1011
     - +0.12
     - +0.12
     - 0
     - +1.74
     - +11.37
     - 3.876
     - 187, 40
   * - typ_1p20V_27C, 2
     - 1100
     - -3.68
     - -3.68
     - 0
     - +5.09
     - +11.26
     - 3.744
     - 235, 40
   * - slow_1p08V_85C, 1
     - 1111
     - -20.52
     - -1.60
     - -18.92
     - -1.29
     - +28.69
     - 4.143
     - 220, 31, 82
   * - slow_1p08V_85C, 2
     - needs 16, fails
     -
     -
     -
     - +2.5
     - +27.90
     - 3.855
     - 151
   * - fast_1p32V_0C, 1
     - 1001
     - +0.32
     - -4.35
     - +4.67
     - +3.42
     - -0.51
     - 3.741
     - 110, 41, 128
   * - fast_1p32V_0C, 2
     - 1010
     - -3.12
     - -7.03
     - +3.92
     - +6.58
     - +0.34
     - 3.677
     - 94, 30, 120
   * - fast_1p32V_85C, 1
     - 1001
     - -31.77
     - -4.35
     - -27.42
     - +3.42
     - -0.51
     - 3.741
     - 106, 36, 67
   * - fast_1p32V_85C, 2
     - 1010
     - -34.56
     - -7.03
     - -27.53
     - +6.58
     - +0.34
     - 3.677
     - 92, 33, 54

The TP error is the amplitude that the design's TP line reads at code 1000 less the amplitude on
transistors. The residual at 1.2 V and 27 C is the quantisation and the TP error together, and
the drift is the residual at the corner less that one. The row's 3 mV holds for two of the
seven dies that picked a code, and the misses have three causes:

* TP reads -1.3 to +6.6 mV off at code 1000. On the receiver TP's intercept reads 34.8 to 36.9 mV
  at typical and slow and 29.6 to 30.8 mV at fast against the design's 36.6 mV, and its slope
  1.40 to 1.46 V/V against 1.43 V/V. A TP error beyond half a code (1.9 mV) moves the code, so typical
  sample 2 took 1100 where 1011 reads +0.03 mV.
* Before trim the loop sits 28 mV high at slow, 11 mV at typical and within 0.6 mV at fast, at
  1.2 V and 27 C. Code 1000 can't centre all three, and slow sample 2 needs code 16.
* From 1.2 V and 27 C the held level drifts by -27.5 mV to fast hot, -18.9 mV to slow and +3.9 to +4.7 mV
  to fast cold. That is the held-level spread of the amplitude row, and no trim at 27 C removes
  it. The plan budgets 0.4 mV for it.

The same bench at typical with eight samples (``--samples 8``, on the tree of commit 43119a2,
which differs from 44220bc only in a comment) repeats samples 1 and 2 exactly:

.. list-table::
   :header-rows: 1

   * - Sample
     - Code
     - Residual (mV)
     - TP error at code 1000 (mV)
     - Before trim (mV)
     - Code step (mV)
     - TP slope (V/V)
     - TP intercept (mV)
   * - 1
     - 1011
     - +0.12
     - +1.74
     - +11.37
     - 3.876
     - 1.447
     - 36.9
   * - 2
     - 1100
     - -3.68
     - +5.09
     - +11.26
     - 3.744
     - 1.456
     - 34.8
   * - 3
     - 1100
     - -10.95
     - +11.06
     - +3.89
     - 3.721
     - 1.465
     - 29.8
   * - 4
     - 1011
     - -1.19
     - +2.22
     - +10.45
     - 3.716
     - 1.402
     - 30.8
   * - 5
     - 1010
     - -6.22
     - +5.10
     - +0.67
     - 3.546
     - 1.469
     - 35.9
   * - 6
     - 1011
     - -7.73
     - +9.37
     - +3.31
     - 3.617
     - 1.485
     - 33.8
   * - 7
     - 1010
     - +1.90
     - -0.20
     - +9.47
     - 3.788
     - 1.424
     - 36.1
   * - 8
     - 1011
     - -5.55
     - +6.36
     - +5.07
     - 3.588
     - 1.420
     - 29.0

Three of the eight residuals lie within 3 mV. TP's error at code 1000 has a mean of +5.1 mV and a
sigma of 3.8 mV. On the receiver its intercept reads 33.4 mV mean and 3.1 mV sigma and its slope
1.446 V/V mean and 2.0% sigma, against the design's 36.6 mV and 1.43 V/V from the rectifier
alone, and the code step reads 3.70 mV mean and 0.11 mV sigma. Moving the constants to these
means would centre the error, but its 3.8 mV sigma alone is above the 3 mV that the row allows.

Each die cost 2.0 to 4.6 CPU minutes, most of it the reading run, in which the loop takes 12 to
30 us to settle at code 1000 from its pre-charged VC (read 92 to 235 CPU s, check at 1.2 V and
27 C 29 to 41 CPU s, check at the corner 54 to 128 CPU s). The two samples at four corners took
31.8 CPU minutes and the eight at typical 27.6, so the row's 32 dies would take about 127
against the 60 minutes planned.

These runs printed the signed residual as ``residual_mv``, listed in the bench's ``as_printed``
because a residual of a few tenths of a mV is real. The row's lone max then passed the typical
run with -10.95 mV in it, so ``residual_mv`` is now the magnitude and ``residual_signed_mv``
carries the sign. Rerun that way at typical with two samples (tree of commit 69debeb), the bench
read 0.12 and 3.68 mV, and the row missed at sample 2 as it should.

Off-state leakage
-----------------

``signoff sim records/funask_records.toml leak`` reads the drain current of one 0.5 um wide device
with its gate at its source and its drain at the far rail, in nA:

.. list-table::
   :header-rows: 1

   * - Corner
     - PMOS L 0.13 / 0.5 / 2 um
     - NMOS L 0.13 / 0.5 / 2 um
   * - typ_1p20V_27C
     - 0.026 / 0.0028 / 0.0012
     - 0.011 / 0.110 / 0.115
   * - fast_1p32V_0C
     - 0.10 / 0.0051 / 0.0026
     - 0.025 / 0.19 / 0.17
   * - fast_1p32V_85C
     - 2.48 / 0.205 / 0.066
     - 0.86 / 7.33 / 5.07
   * - slow_1p08V_85C
     - 0.028 / 0.013 / 0.0059
     - 0.011 / 0.25 / 0.30

At fast, 85 C a single short PMOS leaks a tenth of the 25 nA bleed, which is why the charge
arrays on the holds moved to L = 0.5 um.

The whole row then ran in the clean-clone CI run of ``.ci/run`` at commit 405b7e1, with 8
mismatch samples a corner. Residuals are signed, at the corner's supply and temperature with the
code chosen at 1.2 V and 27 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes chosen
     - Residual (mV)
     - At 1.2 V, 27 C (mV)
     - Drift (mV)
   * - typ_1p20V_27C
     - 1010 to 1100
     - -10.95 to +1.90 (3 of 8 within 3 mV)
     - the same
     - 0
   * - slow_1p08V_85C
     - 1101 to 1111 on 5 dies
     - -19.13 to -25.32
     - -0.39 to -9.21
     - -15.6 to -18.9
   * - fast_1p32V_0C
     - 0111 to 1010
     - -6.66 to +2.51 (4 of 8 within 3 mV)
     - -0.57 to -10.58
     - +3.1 to +4.7
   * - fast_1p32V_85C
     - 0111 to 1010
     - -28.49 to -40.40
     - -0.57 to -10.58
     - -27.4 to -31.6

At slow, samples 2 and 3 need code 16 (230.4 and 228.5 mV at code 1000), which the bench reports
and fails, and sample 7's reading run had not settled at 30 us (VC moving 0.90 mV over its last
2 us). The bench's ngspice runs took 120.5 CPU minutes in all.

Model records
-------------

The Verilog-A model ``models/funask_rx.va`` is the receiver written as its equations, for runs
that are too long for the transistors. The VGA's gain in dB is a straight-line law between 23
points of VC, flat beyond them, and is followed by the fixed-gain stage with a soft limit. Ideal
peak and valley holds charge within a few nanoseconds, bleed at a constant rate, release fast
while the DDA error is beyond its fast threshold, and stop charging at their clamps. The DDA
error is the sum of the two holds less twice the target amplitude, and VC moves with it: in
proportion near balance, limited at the slow gain-up and gain-down rates, with the fast gain-down
added beyond the threshold. The target is the amplitude at which the detector's loop turns at
code 1000, moved by one string unit of the trim DAC (400 mV over 114 units) a code, plus a die's
loop offset. The rectifier feeds an envelope pole and the TP filter, TP follows a straight line
with a dead zone near zero amplitude, and the comparator's decision is a state whose own value
moves its trip point by 10% of the carrier-on envelope step. No event function is used.
``make model`` compiles it with OpenVAF into ``build/model/``.

``funask/model.py`` gives the model its parameters from block runs of the transistor blocks at
the corner, through the header and netlist that signoff hands a command bench. The decks are in
``benches/model/``.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
   * - VGA law at 23 points from VC = 0 to 1.1 V, fixed-gain stage gain, both output common modes
     - ``vga_law.sp``: the VGA loaded by the fixed-gain stage, AC at 20 MHz at each point, and an
       operating point at VC = 0.5 V
   * - Gain-up, slow gain-down and fast gain-down rates, the proportional gain and the fast
       threshold
     - ``detector.sp``: the drawn detector with VC held at 0.5 V, its current on an amplitude
       ramp from 140 to 300 mV, over the loop capacitance read by an AC run
   * - Hold bleed (slope over the last 0.5 us), fast release (steepest fall) and clamps
     - ``detector.sp``: 400 mV against the clamps, then no carrier
   * - Target amplitude at code 1000
     - ``detector_loop.sp``: the fixed-gain stage and the drawn detector with the trim DAC at code
       1000, the amplitude following VC at 80 dB/V, settled as the amplitude bench demands
   * - TP off level, slope and dead zone, ENV off level and slope, VTH
     - ``rectifier.sp``: bias, rectifier and comparator from a supply ramp, no carrier, then 150,
       200 and 250 mV

The attack (3e9 per second), the limit of the fixed-gain stage (0.67 V, 5% compression at 300 mV),
the ENV pole (3.5 MHz), the TP time constant (0.6 us, the 60 kohm TP resistor on 10 pF) and the
comparator's time constant (10 ns) are taken from the plan's budgets and the circuits, not from
block runs.

The block runs give these parameters (model bench at each corner on the tree of commit fd3e669).
Rates are VC's rates, the current over the loop capacitance, and the proportional gain is VC's
rate per volt of DDA error.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical
     - Slow
     - Fast cold
     - Fast hot
   * - Target at code 1000 (mV)
     - 203.2
     - 200.0
     - 196.4
     - 163.6
   * - Turn on the rising ramp (mV)
     - 217.6
     - 216.1
     - 209.6
     - 181.3
   * - Gain-up / slow gain-down / fast gain-down (mV/us)
     - -1.06 / 4.9 / 59
     - -0.65 / 3.8 / 47
     - -2.20 / 6.5 / 78
     - -2.60 / 6.1 / 79
   * - Proportional gain (1/us), fast threshold (mV of DDA error)
     - 0.37, 85
     - 0.25, 107
     - 0.52, 63
     - 0.43, 97
   * - Peak / valley bleed (mV/us)
     - 19 / 27
     - 12 / 19
     - 35 / 47
     - 29 / 45
   * - Peak / valley release (mV/us)
     - 238 / 209
     - 177 / 155
     - 340 / 298
     - 395 / 317
   * - Peak / valley clamp (mV)
     - 161 / 122
     - 117 / 157
     - 184 / 123
     - 189 / 185
   * - Loop capacitance (pF)
     - 9.92
     - 10.89
     - 8.94
     - 8.95
   * - Fixed-gain stage (dB), output common mode (V)
     - 12.29, 0.666
     - 12.56, 0.674
     - 11.80, 0.682
     - 11.71, 0.739
   * - TP slope (V/V), dead zone (mV), TP off (V)
     - 1.437, 25.7, 0.120
     - 1.408, 35.9, 0.124
     - 1.462, 22.2, 0.126
     - 1.423, 34.0, 0.172

The fast threshold and the turn on the ramp read late, because the ramp moves faster than the DDA
follows, so the turn of the settled loop is the model's target and the ramp only starts that run.

Model bench
~~~~~~~~~~~

``signoff sim signoff/funask.toml model --corner CORNER --samples 0`` on the tree of commit
fd3e669 runs the block runs, then the model and the receiver (extracted detector core) at 2, 20
and 200 mV. Each receiver run starts from the supply ramp with VC pre-charged 3 dB on the high-gain
side of the model's law and stops once VC has settled, as in the amplitude bench. agree_db is the
worst of the three gaps, and the gain range is the model's law with the fixed-gain stage. CPU time
is the whole ``signoff sim`` process with its children, 23.3 minutes for the four corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (mV)
     - Transistors at 2 / 20 / 200 mV (mV)
     - agree_db
     - Gain range (dB)
     - CPU (s)
   * - typ_1p20V_27C
     - 205.4
     - 204.2 / 204.8 / 204.4
     - 0.051
     - 49.8 to -16.9
     - 370
   * - slow_1p08V_85C
     - 201.9 to 202.2
     - 200.1 / 202.0 / 200.4
     - 0.077
     - 49.1 to -7.0
     - 370
   * - fast_1p32V_0C
     - 198.8 to 198.9
     - 197.5 / 198.4 / 197.7
     - 0.056
     - 47.4 to -25.0
     - 303
   * - fast_1p32V_85C
     - 165.3 to 165.4
     - 164.1 / 164.5 / 164.1
     - 0.070
     - 46.3 to -9.5
     - 359

The model sits 1 to 2 mV above its target, from the fixed-gain stage's soft limit (the fundamental
of a slightly flattened sine) and the holds' small recharge deficit, and the receiver sits within
2 mV of the target at every corner.

Records on the model
~~~~~~~~~~~~~~~~~~~~

``make model-records`` runs ``python3 -m funask.model records`` through ``signoff sim
records/funask_records.toml model_records --corner typ_1p20V_27C``, which makes the block runs
and then runs the model alone. The figures below are from that run on the tree of commit 410d998
(3.0 CPU minutes), and the command writes them to ``model_records.txt`` in its run folder.

After a 20 dB downward step the loop is 20 dB short of gain and only the slow gain-up restores
it. DATA is counted correct again from the moment it goes high for the last time.

.. list-table::
   :header-rows: 1

   * - Step
     - DATA correct again (us)
     - Within 1 dB of the level before the step (us)
   * - 200 to 20 mV
     - 134.4
     - 169.0
   * - 20 to 2 mV
     - 106.2
     - 183.7

The code search applies a 20 mV tone with a loop offset added to the target, reads TP with the
carrier on and off at all sixteen codes, and takes the code whose difference is nearest the TP
level for target. That level, 250.3 mV, is TP's slope times 200 mV less its dead zone, from the
rectifier block run.

.. list-table::
   :header-rows: 1

   * - Loop offset (mV)
     - Code picked
     - Amplitude left (mV)
   * - -30
     - 0001
     - 199.81
   * - -20
     - 0100
     - 199.36
   * - -10
     - 0111
     - 198.81
   * - 0
     - 1010
     - 198.26
   * - +10
     - 1101
     - 197.74
   * - +20
     - 1111
     - 200.71
   * - +30
     - 1111
     - 210.95

Every offset up to +20 mV is trimmed to within 2.3 mV. At +30 mV the search runs out of codes and
leaves 11 mV, because the untrimmed model already sits 3.2 mV above 200 mV at typical and the
trim can take off only 24.5 mV. The residuals lean low by about 1 mV. We have not yet traced
this, and the model's TP (its filtered rectified output through the straight line of the block
run) is the first place to look.

From 1 to 300 mV (1, 2, 5, 10, 20, 50, 100, 200 and 300 mV) the model settles at code 1000 to
205.4 mV within 0.3 mV, +0.23 dB, with VC from 0.086 to 0.679 V. No record failed in this run.
